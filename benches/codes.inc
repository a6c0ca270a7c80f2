* ---------------------------------------------------------------
* codes.inc  ladder code sources, code set by .param code
* ---------------------------------------------------------------
* Each bit leaves a 1 kOhm source, as from a logic output.
VCODE9  code9_src 0 dc {vdd*(floor(code/512)-2*floor(code/1024))}
VCODE8  code8_src 0 dc {vdd*(floor(code/256)-2*floor(code/512))}
VCODE7  code7_src 0 dc {vdd*(floor(code/128)-2*floor(code/256))}
VCODE6  code6_src 0 dc {vdd*(floor(code/64)-2*floor(code/128))}
VCODE5  code5_src 0 dc {vdd*(floor(code/32)-2*floor(code/64))}
VCODE4  code4_src 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
VCODE3  code3_src 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
VCODE2  code2_src 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
VCODE1  code1_src 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
VCODE0  code0_src 0 dc {vdd*(code-2*floor(code/2))}
RCODE9  code9_src code9 1k
RCODE8  code8_src code8 1k
RCODE7  code7_src code7 1k
RCODE6  code6_src code6 1k
RCODE5  code5_src code5 1k
RCODE4  code4_src code4 1k
RCODE3  code3_src code3 1k
RCODE2  code2_src code2 1k
RCODE1  code1_src code1 1k
RCODE0  code0_src code0 1k

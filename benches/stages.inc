* ---------------------------------------------------------------
* stages.inc  kit buffers around the macro on transistor benches
* ---------------------------------------------------------------
* The clock reaches the macro through a buffer, and CLK_OUT and CMP each
* drive one buffer input, as on the chip.
XBCLK   clk      clk_src  vddl vss sg13g2_buf_1
XBOUT   clk_buf  clk_out  vddl vss sg13g2_buf_1
XBCMP   cmp_buf  cmp      vddl vss sg13g2_buf_1

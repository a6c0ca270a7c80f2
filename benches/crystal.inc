* ---------------------------------------------------------------
* crystal.inc  16 MHz crystal between XI and XO
* ---------------------------------------------------------------
* The including deck sets .param kick. IKICK holds that current in LM
* at the operating point and lets go within 1 ns, so the motional arm
* starts at it.
CSHUNT  xi   xo   3p
VARM    xi   xa   dc 0
RM      xa   xm1  80
LM      xm1  xm2  9.9m
CM      xm2  xo   10f
IKICK   xm2  xm1  pwl(0 {kick} 1n 0)

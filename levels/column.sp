* ---------------------------------------------------------------------------
* column.sp    16 pixels, sink, sampling stage and OTA
* ---------------------------------------------------------------------------

.subckt column
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ RDR0 RDR1 RDR2 RDR3 RDR4 RDR5 RDR6 RDR7 RDR8 RDR9 RDR10 RDR11 RDR12 RDR13 RDR14 RDR15
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15
+ PHINI PHIRI PHICI PHIKI PHIAI PHIXI LINI COL OUT VCM VCML IBLOAD IBOTA VDDD VDD VSS

* pixels
xpixel0   RST0   RDR0   SEL0   COL  SN0   VDD VSS  pixel
xpixel1   RST1   RDR1   SEL1   COL  SN1   VDD VSS  pixel
xpixel2   RST2   RDR2   SEL2   COL  SN2   VDD VSS  pixel
xpixel3   RST3   RDR3   SEL3   COL  SN3   VDD VSS  pixel
xpixel4   RST4   RDR4   SEL4   COL  SN4   VDD VSS  pixel
xpixel5   RST5   RDR5   SEL5   COL  SN5   VDD VSS  pixel
xpixel6   RST6   RDR6   SEL6   COL  SN6   VDD VSS  pixel
xpixel7   RST7   RDR7   SEL7   COL  SN7   VDD VSS  pixel
xpixel8   RST8   RDR8   SEL8   COL  SN8   VDD VSS  pixel
xpixel9   RST9   RDR9   SEL9   COL  SN9   VDD VSS  pixel
xpixel10  RST10  RDR10  SEL10  COL  SN10  VDD VSS  pixel
xpixel11  RST11  RDR11  SEL11  COL  SN11  VDD VSS  pixel
xpixel12  RST12  RDR12  SEL12  COL  SN12  VDD VSS  pixel
xpixel13  RST13  RDR13  SEL13  COL  SN13  VDD VSS  pixel
xpixel14  RST14  RDR14  SEL14  COL  SN14  VDD VSS  pixel
xpixel15  RST15  RDR15  SEL15  COL  SN15  VDD VSS  pixel

* sink
xload     COL IBLOAD VSS  colload

* sampling stage and OTA
xsample   COL x OUT VCM VCML lin linb phin phinb phir phirb phic phicb phik phikb phia phiab phix phixb VDD VSS  dssample
xota      VCM x OUT IBOTA VDD VSS  dsota

* phase level shifters
xshiftn   PHINI phin phinb VDDD VDD VSS  lvlshift
xshiftr   PHIRI phir phirb VDDD VDD VSS  lvlshift
xshiftc   PHICI phic phicb VDDD VDD VSS  lvlshift
xshiftk   PHIKI phik phikb VDDD VDD VSS  lvlshift
xshifta   PHIAI phia phiab VDDD VDD VSS  lvlshift
xshiftx   PHIXI phix phixb VDDD VDD VSS  lvlshift
xshiftl   LINI  lin  linb  VDDD VDD VSS  lvlshift

.ends column

* pixel.sp
.subckt pixel RST RDR SEL COL SN VDD VSS
xm1 RDR RST SN VSS sg13_hv_nmos w=4u l=2.5u
xm2 mid SN COL VSS sg13_hv_nmos w=2u l=0.5u
xm3 VDD SEL mid VSS sg13_hv_nmos w=2u l=0.45u
.ends

* ---------------------------------------------------------------------------
* pixel.sp    3T lin-log pixel, reset drain driven per row
* ---------------------------------------------------------------------------
* The select switch sits between the follower's source and COL. In M2's
* drain it left an unselected follower's channel on to COL, which coupled the
* pseudo-flash swing of the row above into this sense node (35 mV at 1 nA).

.subckt pixel RST RDR SEL COL SN VDD VSS

xm1  RDR  RST  SN   VSS  sg13_hv_nmos  w=4.5u l=4.5u  $ 20 um2, its Vth and slope spread is the FPN left after CDS
xm2  VDD  SN   src  VSS  sg13_hv_nmos  w=1u l=0.45u   $ small channel charge, its select kick leaves 4 mV at S1 (100 pA, typ)
xm3  src  SEL  COL  VSS  sg13_hv_nmos  w=12u l=0.45u  $ wide, so its drop moves little between the two samples

.ends pixel

* ---------------------------------------------------------------------------
* rdrsw.sp    reset-drain switch, VDD, FLASH or REFBUS
* ---------------------------------------------------------------------------
* The gates come straight from the row's level shifters. The sequencer opens
* one switch a clock before it closes the next, so the switches need no
* interlock of their own. OFF, REF and FLASH all low (the power-up state)
* leave RDR on VDD.

.subckt rdrsw REFBUS RDR OFF REF REFB FLASH VDD VSS

xmswv  RDR  OFF   VDD     VDD  sg13_hv_pmos  w=8u l=0.4u  ng=2  $ 0 V to VDD on 4 pF well inside 4 us
xmswg  RDR  FLASH VSS     VSS  sg13_hv_nmos  w=4u l=0.45u ng=2  $ VDD to 0 V on 4 pF well inside 0.4 us
xmswrn RDR  REF   REFBUS  VSS  sg13_hv_nmos  w=4u l=0.45u ng=2  $ carries 1.4 V, body effect weakens it above
xmswrp RDR  REFB  REFBUS  VDD  sg13_hv_pmos  w=8u l=0.4u  ng=2  $ carries 2.05 V, where the nMOS is off

.ends rdrsw

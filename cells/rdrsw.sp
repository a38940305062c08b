* ---------------------------------------------------------------------------
* rdrsw.sp    reset-drain switch, VDD, GND or REFBUS
* ---------------------------------------------------------------------------
* The gates come straight from the row's level shifters. The sequencer opens
* one switch a step (100 ns) before it closes the next, so the switches need
* no interlock of their own in normal operation. Each switch is a series stack
* gated by the other enables as well, so that a flip-flop state before reset
* (REF and FLASH both high, or OFF low with either) never closes two of them.
* OFF, REF and FLASH all low (the power-up state) leave RDR on VDD. The VDD
* and ground stacks each hold one long device on purpose: the shifters turn
* them on within a nanosecond, and a 4 pF line slewed that fast stalled the
* solver. The ground stack's long device takes FLASH, because with VDDD at
* 0 V an unpowered shifter lets FLASH drift to 0.7 V at ff and -40 C, and a
* short device there pulled RDR 0.15 V under VDD.

.subckt rdrsw REFBUS RDR OFF REF REFB FLASH FLASHB VDD VSS

* VDD, only with OFF, REF and FLASH all low
xmsv1  sv1  OFF     VDD     VDD  sg13_hv_pmos  w=1u l=2u          $ long, holds the line's slew near 20 V/us
xmsv2  sv2  REF     sv1     VDD  sg13_hv_pmos  w=2u l=0.4u        $ stack of three
xmsv3  RDR  FLASH   sv2     VDD  sg13_hv_pmos  w=2u l=0.4u        $ stack of three

* ground, only with FLASH high and REF low
xmsg1  RDR  FLASH   sg1     VSS  sg13_hv_nmos  w=1u l=1.5u        $ long, holds the line's slew near 60 V/us
xmsg2  sg1  REFB    VSS     VSS  sg13_hv_nmos  w=1u l=0.45u       $ stack of two

* REFBUS, only with REF high and FLASH low
xmsrn1 RDR  REF     srn     VSS  sg13_hv_nmos  w=4u l=0.45u ng=2  $ carries 1.4 V, body effect weakens it above
xmsrn2 srn  FLASHB  REFBUS  VSS  sg13_hv_nmos  w=4u l=0.45u ng=2  $ stack of two
xmsrp1 RDR  REFB    srp     VDD  sg13_hv_pmos  w=8u l=0.4u  ng=2  $ carries 2.05 V, where the nMOS is off
xmsrp2 srp  FLASH   REFBUS  VDD  sg13_hv_pmos  w=8u l=0.4u  ng=2  $ stack of two

.ends rdrsw

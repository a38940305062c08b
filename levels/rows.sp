* ---------------------------------------------------------------------------
* rows.sp    row drivers and reset-drain buffer of 16 rows
* ---------------------------------------------------------------------------

.subckt rows
+ RSTI0 RSTI1 RSTI2 RSTI3 RSTI4 RSTI5 RSTI6 RSTI7 RSTI8 RSTI9 RSTI10 RSTI11 RSTI12 RSTI13 RSTI14 RSTI15
+ LOWI0 LOWI1 LOWI2 LOWI3 LOWI4 LOWI5 LOWI6 LOWI7 LOWI8 LOWI9 LOWI10 LOWI11 LOWI12 LOWI13 LOWI14 LOWI15
+ SELI0 SELI1 SELI2 SELI3 SELI4 SELI5 SELI6 SELI7 SELI8 SELI9 SELI10 SELI11 SELI12 SELI13 SELI14 SELI15
+ OFFI0 OFFI1 OFFI2 OFFI3 OFFI4 OFFI5 OFFI6 OFFI7 OFFI8 OFFI9 OFFI10 OFFI11 OFFI12 OFFI13 OFFI14 OFFI15
+ REFI0 REFI1 REFI2 REFI3 REFI4 REFI5 REFI6 REFI7 REFI8 REFI9 REFI10 REFI11 REFI12 REFI13 REFI14 REFI15
+ FLASHI0 FLASHI1 FLASHI2 FLASHI3 FLASHI4 FLASHI5 FLASHI6 FLASHI7 FLASHI8 FLASHI9 FLASHI10 FLASHI11 FLASHI12 FLASHI13 FLASHI14 FLASHI15
+ TSEL0I TSEL1I TENI
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ RDR0 RDR1 RDR2 RDR3 RDR4 RDR5 RDR6 RDR7 RDR8 RDR9 RDR10 RDR11 RDR12 RDR13 RDR14 RDR15
+ REFBUS VLOG VREF IBDRV VDDD VDD VSS

* ---------------------------------------------------------------------------
* Reset-drain buffer
* ---------------------------------------------------------------------------

xlstsel0 TSEL0I tsel0 tsel0b VDDD VDD VSS lvlshift
xlstsel1 TSEL1I tsel1 tsel1b VDDD VDD VSS lvlshift
xlsten   TENI   ten   tenb   VDDD VDD VSS lvlshift
xbuf     VREF tsel0 tsel1 ten REFBUS REFBUS IBDRV VDD VSS rdrbuf

* ---------------------------------------------------------------------------
* Row drivers
* ---------------------------------------------------------------------------

xdrv0  RSTI0 LOWI0  SELI0  OFFI0  REFI0  FLASHI0  RST0  SEL0  off0  ref0  refb0  flash0 flashb0  VLOG VDDD VDD VSS rowdrv
xdrv1  RSTI1 LOWI1  SELI1  OFFI1  REFI1  FLASHI1  RST1  SEL1  off1  ref1  refb1  flash1 flashb1  VLOG VDDD VDD VSS rowdrv
xdrv2  RSTI2 LOWI2  SELI2  OFFI2  REFI2  FLASHI2  RST2  SEL2  off2  ref2  refb2  flash2 flashb2  VLOG VDDD VDD VSS rowdrv
xdrv3  RSTI3 LOWI3  SELI3  OFFI3  REFI3  FLASHI3  RST3  SEL3  off3  ref3  refb3  flash3 flashb3  VLOG VDDD VDD VSS rowdrv
xdrv4  RSTI4 LOWI4  SELI4  OFFI4  REFI4  FLASHI4  RST4  SEL4  off4  ref4  refb4  flash4 flashb4  VLOG VDDD VDD VSS rowdrv
xdrv5  RSTI5 LOWI5  SELI5  OFFI5  REFI5  FLASHI5  RST5  SEL5  off5  ref5  refb5  flash5 flashb5  VLOG VDDD VDD VSS rowdrv
xdrv6  RSTI6 LOWI6  SELI6  OFFI6  REFI6  FLASHI6  RST6  SEL6  off6  ref6  refb6  flash6 flashb6  VLOG VDDD VDD VSS rowdrv
xdrv7  RSTI7 LOWI7  SELI7  OFFI7  REFI7  FLASHI7  RST7  SEL7  off7  ref7  refb7  flash7 flashb7  VLOG VDDD VDD VSS rowdrv
xdrv8  RSTI8 LOWI8  SELI8  OFFI8  REFI8  FLASHI8  RST8  SEL8  off8  ref8  refb8  flash8 flashb8  VLOG VDDD VDD VSS rowdrv
xdrv9  RSTI9 LOWI9  SELI9  OFFI9  REFI9  FLASHI9  RST9  SEL9  off9  ref9  refb9  flash9 flashb9  VLOG VDDD VDD VSS rowdrv
xdrv10 RSTI10 LOWI10 SELI10 OFFI10 REFI10 FLASHI10 RST10 SEL10 off10 ref10 refb10 flash10 flashb10 VLOG VDDD VDD VSS rowdrv
xdrv11 RSTI11 LOWI11 SELI11 OFFI11 REFI11 FLASHI11 RST11 SEL11 off11 ref11 refb11 flash11 flashb11 VLOG VDDD VDD VSS rowdrv
xdrv12 RSTI12 LOWI12 SELI12 OFFI12 REFI12 FLASHI12 RST12 SEL12 off12 ref12 refb12 flash12 flashb12 VLOG VDDD VDD VSS rowdrv
xdrv13 RSTI13 LOWI13 SELI13 OFFI13 REFI13 FLASHI13 RST13 SEL13 off13 ref13 refb13 flash13 flashb13 VLOG VDDD VDD VSS rowdrv
xdrv14 RSTI14 LOWI14 SELI14 OFFI14 REFI14 FLASHI14 RST14 SEL14 off14 ref14 refb14 flash14 flashb14 VLOG VDDD VDD VSS rowdrv
xdrv15 RSTI15 LOWI15 SELI15 OFFI15 REFI15 FLASHI15 RST15 SEL15 off15 ref15 refb15 flash15 flashb15 VLOG VDDD VDD VSS rowdrv

* ---------------------------------------------------------------------------
* Reset-drain switches
* ---------------------------------------------------------------------------

xsw0   REFBUS RDR0  off0  ref0  refb0  flash0 flashb0  VDD VSS rdrsw
xsw1   REFBUS RDR1  off1  ref1  refb1  flash1 flashb1  VDD VSS rdrsw
xsw2   REFBUS RDR2  off2  ref2  refb2  flash2 flashb2  VDD VSS rdrsw
xsw3   REFBUS RDR3  off3  ref3  refb3  flash3 flashb3  VDD VSS rdrsw
xsw4   REFBUS RDR4  off4  ref4  refb4  flash4 flashb4  VDD VSS rdrsw
xsw5   REFBUS RDR5  off5  ref5  refb5  flash5 flashb5  VDD VSS rdrsw
xsw6   REFBUS RDR6  off6  ref6  refb6  flash6 flashb6  VDD VSS rdrsw
xsw7   REFBUS RDR7  off7  ref7  refb7  flash7 flashb7  VDD VSS rdrsw
xsw8   REFBUS RDR8  off8  ref8  refb8  flash8 flashb8  VDD VSS rdrsw
xsw9   REFBUS RDR9  off9  ref9  refb9  flash9 flashb9  VDD VSS rdrsw
xsw10  REFBUS RDR10 off10 ref10 refb10 flash10 flashb10 VDD VSS rdrsw
xsw11  REFBUS RDR11 off11 ref11 refb11 flash11 flashb11 VDD VSS rdrsw
xsw12  REFBUS RDR12 off12 ref12 refb12 flash12 flashb12 VDD VSS rdrsw
xsw13  REFBUS RDR13 off13 ref13 refb13 flash13 flashb13 VDD VSS rdrsw
xsw14  REFBUS RDR14 off14 ref14 refb14 flash14 flashb14 VDD VSS rdrsw
xsw15  REFBUS RDR15 off15 ref15 refb15 flash15 flashb15 VDD VSS rdrsw

.ends rows

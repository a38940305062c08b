* ---------------------------------------------------------------------------
* rows.sp    row drivers and reset-drain buffer of 16 rows
* ---------------------------------------------------------------------------

.subckt rows
+ RSTI0 RSTI1 RSTI2 RSTI3 RSTI4 RSTI5 RSTI6 RSTI7 RSTI8 RSTI9 RSTI10 RSTI11 RSTI12 RSTI13 RSTI14 RSTI15
+ SELI0 SELI1 SELI2 SELI3 SELI4 SELI5 SELI6 SELI7 SELI8 SELI9 SELI10 SELI11 SELI12 SELI13 SELI14 SELI15
+ C0I0 C0I1 C0I2 C0I3 C0I4 C0I5 C0I6 C0I7 C0I8 C0I9 C0I10 C0I11 C0I12 C0I13 C0I14 C0I15
+ C1I0 C1I1 C1I2 C1I3 C1I4 C1I5 C1I6 C1I7 C1I8 C1I9 C1I10 C1I11 C1I12 C1I13 C1I14 C1I15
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
xbuf     VREF tsel0 tsel1 ten REFBUS IBDRV VDD VSS rdrbuf

* ---------------------------------------------------------------------------
* Row drivers
* ---------------------------------------------------------------------------

xdrv0  RSTI0  SELI0  C0I0  C1I0  RST0  SEL0  c0_0  c1_0  VLOG VDDD VDD VSS rowdrv
xdrv1  RSTI1  SELI1  C0I1  C1I1  RST1  SEL1  c0_1  c1_1  VLOG VDDD VDD VSS rowdrv
xdrv2  RSTI2  SELI2  C0I2  C1I2  RST2  SEL2  c0_2  c1_2  VLOG VDDD VDD VSS rowdrv
xdrv3  RSTI3  SELI3  C0I3  C1I3  RST3  SEL3  c0_3  c1_3  VLOG VDDD VDD VSS rowdrv
xdrv4  RSTI4  SELI4  C0I4  C1I4  RST4  SEL4  c0_4  c1_4  VLOG VDDD VDD VSS rowdrv
xdrv5  RSTI5  SELI5  C0I5  C1I5  RST5  SEL5  c0_5  c1_5  VLOG VDDD VDD VSS rowdrv
xdrv6  RSTI6  SELI6  C0I6  C1I6  RST6  SEL6  c0_6  c1_6  VLOG VDDD VDD VSS rowdrv
xdrv7  RSTI7  SELI7  C0I7  C1I7  RST7  SEL7  c0_7  c1_7  VLOG VDDD VDD VSS rowdrv
xdrv8  RSTI8  SELI8  C0I8  C1I8  RST8  SEL8  c0_8  c1_8  VLOG VDDD VDD VSS rowdrv
xdrv9  RSTI9  SELI9  C0I9  C1I9  RST9  SEL9  c0_9  c1_9  VLOG VDDD VDD VSS rowdrv
xdrv10 RSTI10 SELI10 C0I10 C1I10 RST10 SEL10 c0_10 c1_10 VLOG VDDD VDD VSS rowdrv
xdrv11 RSTI11 SELI11 C0I11 C1I11 RST11 SEL11 c0_11 c1_11 VLOG VDDD VDD VSS rowdrv
xdrv12 RSTI12 SELI12 C0I12 C1I12 RST12 SEL12 c0_12 c1_12 VLOG VDDD VDD VSS rowdrv
xdrv13 RSTI13 SELI13 C0I13 C1I13 RST13 SEL13 c0_13 c1_13 VLOG VDDD VDD VSS rowdrv
xdrv14 RSTI14 SELI14 C0I14 C1I14 RST14 SEL14 c0_14 c1_14 VLOG VDDD VDD VSS rowdrv
xdrv15 RSTI15 SELI15 C0I15 C1I15 RST15 SEL15 c0_15 c1_15 VLOG VDDD VDD VSS rowdrv

* ---------------------------------------------------------------------------
* Reset-drain switches
* ---------------------------------------------------------------------------

xsw0   REFBUS RDR0  c0_0  c1_0  VDD VSS rdrsw
xsw1   REFBUS RDR1  c0_1  c1_1  VDD VSS rdrsw
xsw2   REFBUS RDR2  c0_2  c1_2  VDD VSS rdrsw
xsw3   REFBUS RDR3  c0_3  c1_3  VDD VSS rdrsw
xsw4   REFBUS RDR4  c0_4  c1_4  VDD VSS rdrsw
xsw5   REFBUS RDR5  c0_5  c1_5  VDD VSS rdrsw
xsw6   REFBUS RDR6  c0_6  c1_6  VDD VSS rdrsw
xsw7   REFBUS RDR7  c0_7  c1_7  VDD VSS rdrsw
xsw8   REFBUS RDR8  c0_8  c1_8  VDD VSS rdrsw
xsw9   REFBUS RDR9  c0_9  c1_9  VDD VSS rdrsw
xsw10  REFBUS RDR10 c0_10 c1_10 VDD VSS rdrsw
xsw11  REFBUS RDR11 c0_11 c1_11 VDD VSS rdrsw
xsw12  REFBUS RDR12 c0_12 c1_12 VDD VSS rdrsw
xsw13  REFBUS RDR13 c0_13 c1_13 VDD VSS rdrsw
xsw14  REFBUS RDR14 c0_14 c1_14 VDD VSS rdrsw
xsw15  REFBUS RDR15 c0_15 c1_15 VDD VSS rdrsw

.ends rows

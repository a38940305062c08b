* ---------------------------------------------------------------------------
* rowdrv.sp    row reset level switch, select driver, code shifters
* ---------------------------------------------------------------------------

.subckt rowdrv RSTI SELI OFFI REFI FLASHI RST SEL OFF REF REFB FLASH FLASHB VLOG VDDD VDD VSS

* ---------------------------------------------------------------------------
* Level shifters
* ---------------------------------------------------------------------------

xlsrst RSTI rsthi rstlo VDDD VDD VSS lvlshift
xlssel SELI selhi sello VDDD VDD VSS lvlshift

* The drain shifters drive the reset-drain switch gates directly, and each
* output powers up low, which leaves RDR on VDD.
xlsoff OFFI OFF   offb  VDDD VDD VSS lvlshift
xlsref REFI REF   REFB  VDDD VDD VSS lvlshift
xlsflash FLASHI FLASH FLASHB VDDD VDD VSS lvlshift

* ---------------------------------------------------------------------------
* Reset line, VDD or VLOG
* ---------------------------------------------------------------------------
* Each switch gate follows the shifter side that moves last when it turns on,
* so the VDD and VLOG switches break before they make.

xmgvp  gvdd  rsthi VDD  VDD sg13_hv_pmos w=1u   l=0.4u  $ gate driver, few ns on the switch gate
xmgvn  gvdd  rsthi VSS  VSS sg13_hv_nmos w=0.5u l=0.45u $ gate driver
xmglp  gvlog rstlo VDD  VDD sg13_hv_pmos w=1u   l=0.4u  $ gate driver
xmgln  gvlog rstlo VSS  VSS sg13_hv_nmos w=0.5u l=0.45u $ gate driver

xmrvdd RST   gvdd  VDD  VDD sg13_hv_pmos w=4u   l=0.4u  ng=2 $ about 1 kohm, 4 pF line in tens of ns
xmrlog RST   gvlog VLOG VDD sg13_hv_pmos w=4u   l=0.4u  ng=2 $ VLOG is at least 2.5 V, so a pMOS passes it

* ---------------------------------------------------------------------------
* Select line
* ---------------------------------------------------------------------------

xmspa  selb  selhi VDD  VDD sg13_hv_pmos w=2u   l=0.4u  $ taper stage, light load on the shifter
xmsna  selb  selhi VSS  VSS sg13_hv_nmos w=1u   l=0.45u $ taper stage
xmspb  SEL   selb  VDD  VDD sg13_hv_pmos w=8u   l=0.4u  ng=2 $ 4 pF line in about 10 ns
xmsnb  SEL   selb  VSS  VSS sg13_hv_nmos w=4u   l=0.45u ng=2 $ 4 pF line in about 10 ns

.ends rowdrv

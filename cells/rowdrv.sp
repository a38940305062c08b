* ---------------------------------------------------------------------------
* rowdrv.sp    row reset level switch, select driver, code shifters
* ---------------------------------------------------------------------------

.subckt rowdrv RSTI LOWI SELI OFFI REFI FLASHI RST SEL OFF REF REFB FLASH FLASHB VLOG VDDD VDD VSS

* ---------------------------------------------------------------------------
* Level shifters
* ---------------------------------------------------------------------------

xlsrst RSTI rsthi rstlo VDDD VDD VSS lvlshift
xlslow LOWI lowhi lowlo VDDD VDD VSS lvlshift
xlssel SELI selhi sello VDDD VDD VSS lvlshift

* The drain shifters drive the reset-drain switch gates directly, and each
* output powers up low, which leaves RDR on VDD.
xlsoff OFFI OFF   offb  VDDD VDD VSS lvlshift
xlsref REFI REF   REFB  VDDD VDD VSS lvlshift
xlsflash FLASHI FLASH FLASHB VDDD VDD VSS lvlshift

* ---------------------------------------------------------------------------
* Reset line, VDD, VLOG or VSS
* ---------------------------------------------------------------------------
* Each switch gate follows the shifter side that moves last when it turns on,
* so the switches break before they make. VLOG is on only while both RSTI
* and LOWI are low, through a NAND of the two complements. A shifter's
* complement moves first on a rising input and last on a falling one, so VLOG
* is off before VDD or VSS makes and on only after either has broken. The
* sequencer never raises RSTI and LOWI together and leaves a dead step
* between them. At power-up both shifters come up low, so RST sits at VLOG.

xmgvp  gvdd  rsthi VDD  VDD sg13_hv_pmos w=1u   l=0.4u  $ gate driver, few ns on the switch gate
xmgvn  gvdd  rsthi VSS  VSS sg13_hv_nmos w=0.5u l=0.45u $ gate driver

xmglp1 gvlog rstlo VDD  VDD sg13_hv_pmos w=1u   l=0.4u  $ NAND, either input turns VLOG off
xmglp2 gvlog lowlo VDD  VDD sg13_hv_pmos w=1u   l=0.4u  $ NAND
xmgln1 gvlog rstlo glmid VSS sg13_hv_nmos w=1u  l=0.45u $ series pair at twice the width
xmgln2 glmid lowlo VSS  VSS sg13_hv_nmos w=1u   l=0.45u $ series pair at twice the width

xmgsp1 gsb   lowhi VDD  VDD sg13_hv_pmos w=1u   l=0.4u  $ keeps the shifter output lightly loaded
xmgsn1 gsb   lowhi VSS  VSS sg13_hv_nmos w=0.5u l=0.45u $ first inverter
xmgsp2 gvss  gsb   VDD  VDD sg13_hv_pmos w=2u   l=0.4u  $ second inverter drives the nMOS gate
xmgsn2 gvss  gsb   VSS  VSS sg13_hv_nmos w=1u   l=0.45u $ second inverter

xmrvdd RST   gvdd  VDD  VDD sg13_hv_pmos w=4u   l=0.4u  ng=2 $ about 1 kohm, 4 pF line in tens of ns
xmrlog RST   gvlog VLOG VDD sg13_hv_pmos w=4u   l=0.4u  ng=2 $ VLOG is at least 2.5 V, so a pMOS passes it
xmrvss RST   gvss  VSS  VSS sg13_hv_nmos w=2u   l=0.45u ng=2 $ linear mode, 4 pF to ground in tens of ns

* ---------------------------------------------------------------------------
* Select line
* ---------------------------------------------------------------------------

xmspa  selb  selhi VDD  VDD sg13_hv_pmos w=2u   l=0.4u  $ taper stage, light load on the shifter
xmsna  selb  selhi VSS  VSS sg13_hv_nmos w=1u   l=0.45u $ taper stage
xmspb  SEL   selb  VDD  VDD sg13_hv_pmos w=8u   l=0.4u  ng=2 $ 4 pF line in about 10 ns
xmsnb  SEL   selb  VSS  VSS sg13_hv_nmos w=4u   l=0.45u ng=2 $ 4 pF line in about 10 ns

.ends rowdrv

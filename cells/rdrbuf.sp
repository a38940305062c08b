* ---------------------------------------------------------------------------
* rdrbuf.sp    reset-drain reference mux and unity-gain buffer
* ---------------------------------------------------------------------------

* FB is the inverting gate, a sense pin that the level ties to REFBUS. The
* stability bench breaks the loop there.

.subckt rdrbuf VREF TSEL0 TSEL1 TEN REFBUS FB IBDRV VDD VSS

* ---------------------------------------------------------------------------
* Test-level ladder
* ---------------------------------------------------------------------------
* About 220 kohm, 15 uA at 3.3 V. The taps sit at 0.47, 0.52 and 0.57 of VDD
* and float up to VDD when TEN is low.

xrl3   VDD    tap3   VSS rppd w=0.5u l=184u  $ 0.43 of the ladder
xrl2   tap3   tap2   VSS rppd w=0.5u l=21.4u $ 0.05 of the ladder
xrl1   tap2   tap1   VSS rppd w=0.5u l=21.4u $ 0.05 of the ladder
xrl0   tap1   lbot   VSS rppd w=0.5u l=201u  $ 0.47 of the ladder
xmlen  lbot   TEN    VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 $ about 150 ohm, under 0.1 % of the ladder

* ---------------------------------------------------------------------------
* Input select
* ---------------------------------------------------------------------------

xmt0p  ts0b   TSEL0  VDD VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xmt0n  ts0b   TSEL0  VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmt1p  ts1b   TSEL1  VDD VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xmt1n  ts1b   TSEL1  VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic

* code 00, VREF
xmd0p1 d0p    TSEL0  VDD VDD sg13_hv_pmos w=2u   l=0.4u  $ two in series
xmd0p2 sel0   TSEL1  d0p VDD sg13_hv_pmos w=2u   l=0.4u  $ two in series
xmd0n1 sel0   TSEL0  VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmd0n2 sel0   TSEL1  VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic

* code 01, T1
xmd1p1 d1p    ts0b   VDD VDD sg13_hv_pmos w=2u   l=0.4u  $ two in series
xmd1p2 sel1   TSEL1  d1p VDD sg13_hv_pmos w=2u   l=0.4u  $ two in series
xmd1n1 sel1   ts0b   VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmd1n2 sel1   TSEL1  VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic

* code 10, T2
xmd2p1 d2p    TSEL0  VDD VDD sg13_hv_pmos w=2u   l=0.4u  $ two in series
xmd2p2 sel2   ts1b   d2p VDD sg13_hv_pmos w=2u   l=0.4u  $ two in series
xmd2n1 sel2   TSEL0  VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmd2n2 sel2   ts1b   VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic

* code 11, T3
xmd3p1 d3p    ts0b   VDD VDD sg13_hv_pmos w=2u   l=0.4u  $ two in series
xmd3p2 sel3   ts1b   d3p VDD sg13_hv_pmos w=2u   l=0.4u  $ two in series
xmd3n1 sel3   ts0b   VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmd3n2 sel3   ts1b   VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic

* pMOS gates
xms0p  sel0b  sel0   VDD VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xms0n  sel0b  sel0   VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xms1p  sel1b  sel1   VDD VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xms1n  sel1b  sel1   VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xms2p  sel2b  sel2   VDD VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xms2n  sel2b  sel2   VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xms3p  sel3b  sel3   VDD VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xms3n  sel3b  sel3   VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic

* transmission gates into the amplifier
xmg0n  vin    sel0   VREF VSS sg13_hv_nmos w=1u l=0.45u $ drives a gate only
xmg0p  vin    sel0b  VREF VDD sg13_hv_pmos w=1u l=0.4u  $ drives a gate only
xmg1n  vin    sel1   tap1 VSS sg13_hv_nmos w=1u l=0.45u $ drives a gate only
xmg1p  vin    sel1b  tap1 VDD sg13_hv_pmos w=1u l=0.4u  $ drives a gate only
xmg2n  vin    sel2   tap2 VSS sg13_hv_nmos w=1u l=0.45u $ drives a gate only
xmg2p  vin    sel2b  tap2 VDD sg13_hv_pmos w=1u l=0.4u  $ drives a gate only
xmg3n  vin    sel3   tap3 VSS sg13_hv_nmos w=1u l=0.45u $ drives a gate only
xmg3p  vin    sel3b  tap3 VDD sg13_hv_pmos w=1u l=0.4u  $ drives a gate only

* A ladder tap (about 55 kohm) can't hold vin against the input pair's gate
* charge, which follows the tail near the 2 MHz crossover. The capacitor holds
* vin there. Its plate is on VDD because, returned to VSS, it stopped fpn
* runs at a photodiode junction (design note 39).
xcin   vin    VDD    cap_cmim w=52u l=52u                   $ 4 pF, margin on a tap as on VREF

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* IBDRV is a diode to VDD, so the bench draws its 5 uA out of the pin.

xmbias IBDRV  IBDRV  VDD  VDD sg13_hv_pmos w=4u  l=1u          $ 5 uA unit, gm/ID about 6.5 for matching
xmtail tail   IBDRV  VDD  VDD sg13_hv_pmos w=8u  l=1u  ng=2    $ two units, 10 uA
xmload REFBUS IBDRV  VDD  VDD sg13_hv_pmos w=64u l=1u  ng=16   $ sixteen units, 80 uA pull-up

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------
* The diode side takes the feedback from FB, so REFBUS follows vin.

xminn  d1     FB     tail tail sg13_hv_pmos w=80u l=5u   ng=8  $ 400 um2, its offset reaches every pixel's S2
xminp  o1     vin    tail tail sg13_hv_pmos w=80u l=5u   ng=8  $ matches xminn
xmmd   d1     d1     VSS  VSS  sg13_hv_nmos w=14u l=14u        $ 200 um2, larger would bring its pole near the crossover
xmmo   o1     d1     VSS  VSS  sg13_hv_nmos w=14u l=14u        $ matches xmmd
xmout  REFBUS o1     VSS  VSS  sg13_hv_nmos w=64u l=1u  ng=16  $ 80 uA, short for a fast output pole

* Miller compensation
xrz    o1     cz     VSS rppd w=1u l=10u                    $ about 2.6 kohm, zero moved into the left half plane
xcc    cz     REFBUS cap_cmim w=50u l=50u                   $ 3.7 pF, 2 MHz crossover with 66 deg on VREF at fast

.ends rdrbuf

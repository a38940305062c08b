* ---------------------------------------------------------------------------
* rdrsw.sp    reset-drain switch, VDD, GND or REFBUS
* ---------------------------------------------------------------------------

.subckt rdrsw REFBUS RDR C0 C1 VDD VSS

* ---------------------------------------------------------------------------
* Code decode
* ---------------------------------------------------------------------------
* 01 selects REFBUS, 10 selects GND, 00 and 11 select VDD. Only the two
* NAND terms are decoded, so the VDD state is the default.

xmi0p  c0b    C0     VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xmi0n  c0b    C0     VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmi1p  c1b    C1     VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xmi1n  c1b    C1     VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic

* not REFBUS
xmdrp1 nref   C0     VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xmdrp2 nref   c1b    VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xmdrn1 nref   C0     drs   VSS sg13_hv_nmos w=1u   l=0.45u $ stacked pair, twice the width
xmdrn2 drs    c1b    VSS   VSS sg13_hv_nmos w=1u   l=0.45u $ stacked pair

* not GND
xmdgp1 ngnd   C1     VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xmdgp2 ngnd   c0b    VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xmdgn1 ngnd   C1     dgs   VSS sg13_hv_nmos w=1u   l=0.45u $ stacked pair
xmdgn2 dgs    c0b    VSS   VSS sg13_hv_nmos w=1u   l=0.45u $ stacked pair

* not VDD
* A change from 01 to 10 passes through 00 or 11 for the skew of the two
* shifters. The VDD decode is therefore slowed on its selecting edge only, so a
* code must stay for about 10 ns before the VDD switch sees it.
xmdvp1 nvdd   nref   VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ deselects VDD at once
xmdvp2 nvdd   ngnd   VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ deselects VDD at once
xmdvn1 nvdd   nref   dvs   VSS sg13_hv_nmos w=0.3u l=6u    $ weak, sets the filter time
xmdvn2 dvs    ngnd   VSS   VSS sg13_hv_nmos w=0.3u l=6u    $ weak, sets the filter time
xcdv   nvdd   VSS    cap_cmim w=6u l=6u                    $ 54 fF, filter time with xmdvn1 and xmdvn2

* ---------------------------------------------------------------------------
* Break-before-make interlock
* ---------------------------------------------------------------------------
* Each enable is a NOR of its own decode and the sensed gates of the other two
* switches, so a switch can turn on only after the others are seen off.

* REFBUS enable
xmerp1 erp1   nref   VDD   VDD sg13_hv_pmos w=2u   l=0.4u  $ three in series
xmerp2 erp2   sgnd   erp1  VDD sg13_hv_pmos w=2u   l=0.4u  $ three in series
xmerp3 enref  svdd   erp2  VDD sg13_hv_pmos w=2u   l=0.4u  $ three in series
xmern1 enref  nref   VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmern2 enref  sgnd   VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmern3 enref  svdd   VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic

* GND enable
xmegp1 egp1   ngnd   VDD   VDD sg13_hv_pmos w=2u   l=0.4u  $ three in series
xmegp2 egp2   sref   egp1  VDD sg13_hv_pmos w=2u   l=0.4u  $ three in series
xmegp3 engnd  svdd   egp2  VDD sg13_hv_pmos w=2u   l=0.4u  $ three in series
xmegn1 engnd  ngnd   VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmegn2 engnd  sref   VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmegn3 engnd  svdd   VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic

* VDD enable
xmevp1 evp1   nvdd   VDD   VDD sg13_hv_pmos w=2u   l=0.4u  $ three in series
xmevp2 evp2   sref   evp1  VDD sg13_hv_pmos w=2u   l=0.4u  $ three in series
xmevp3 envdd  sgnd   evp2  VDD sg13_hv_pmos w=2u   l=0.4u  $ three in series
xmevn1 envdd  nvdd   VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmevn2 envdd  sref   VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmevn3 envdd  sgnd   VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic

* ---------------------------------------------------------------------------
* Switch gates and sense
* ---------------------------------------------------------------------------
* The sense inverters are skewed so that a switch counts as on until its gate
* is within about a threshold of the off rail.

* VDD switch, gate low when on
xmgvp  gpvdd  envdd  VDD   VDD sg13_hv_pmos w=2u   l=0.4u  $ turns the switch off fast
xmgvn  gpvdd  envdd  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ weak, turns the switch on slowly
xmsvp  svdd   gpvdd  VDD   VDD sg13_hv_pmos w=4u   l=0.4u  $ strong, trips near VDD
xmsvn  svdd   gpvdd  VSS   VSS sg13_hv_nmos w=0.3u l=2u    $ weak, trips near VDD

* GND switch, gate high when on
xmggpa ggnda  engnd  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xmggna ggnda  engnd  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmggpb gngnd  ggnda  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ weak, turns the switch on slowly
xmggnb gngnd  ggnda  VSS   VSS sg13_hv_nmos w=2u   l=0.45u $ turns the switch off fast
xmsgp  sgndb  gngnd  VDD   VDD sg13_hv_pmos w=0.3u l=2u    $ weak, trips near VSS
xmsgn  sgndb  gngnd  VSS   VSS sg13_hv_nmos w=2u   l=0.45u $ strong, trips near VSS
xmsgp2 sgnd   sgndb  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xmsgn2 sgnd   sgndb  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic

* REFBUS gate, pMOS side low when on, nMOS side high when on
xmgrp  gpref  enref  VDD   VDD sg13_hv_pmos w=2u   l=0.4u  $ pMOS side off first
xmgrn  gpref  enref  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
xmgrp2 gnref  gpref  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xmgrn2 gnref  gpref  VSS   VSS sg13_hv_nmos w=1u   l=0.45u $ nMOS side off fast
xmsrp  srefb  gnref  VDD   VDD sg13_hv_pmos w=0.3u l=2u    $ weak, trips near VSS
xmsrn  srefb  gnref  VSS   VSS sg13_hv_nmos w=2u   l=0.45u $ strong, trips near VSS
xmsrp2 sref   srefb  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  $ minimum logic
xmsrn2 sref   srefb  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------

xmswv  RDR    gpvdd  VDD    VDD sg13_hv_pmos w=8u l=0.4u  ng=2 $ 0 V to VDD on 4 pF well inside 4 us
xmswg  RDR    gngnd  VSS    VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ VDD to 0 V on 4 pF well inside 0.5 us
xmswrn RDR    gnref  REFBUS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ carries 1.4 V, body effect weakens it above
xmswrp RDR    gpref  REFBUS VDD sg13_hv_pmos w=8u l=0.4u  ng=2 $ carries 2.05 V, where the nMOS is off

.ends rdrsw

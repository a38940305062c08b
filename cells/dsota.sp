* ---------------------------------------------------------------------------
* dsota.sp    folded-cascode OTA of the sampling stage
* ---------------------------------------------------------------------------
.subckt dsota INP INN OUT IBOTA VDD VSS

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xmb0   IBOTA IBOTA VSS   VSS sg13_hv_nmos w=10u l=10u ng=5  $ 5 uA diode, 2 um finger shared with the sinks
xmb1   vbp   IBOTA VSS   VSS sg13_hv_nmos w=4u  l=10u ng=2  $ 2 uA into the tail diode
xmb2   vbpc  IBOTA VSS   VSS sg13_hv_nmos w=4u  l=10u ng=2  $ 2 uA into the p-cascode diode

* tail reference
xmp0   vbp   vbp   VDD   VDD sg13_hv_pmos w=3u  l=2u        $ 2 uA, gm/id 6, 1:3 to the tail

* cascode gates
xmp1   vbnc  vbp   VDD   VDD sg13_hv_pmos w=3u  l=2u        $ 2 uA copy of the tail reference
xmn3   vbnc  vbnc  VSS   VSS sg13_hv_nmos w=0.5u l=6u       $ weak diode, sets the fold nodes near 0.5 V
xmp2   vbpc  vbpc  VDD   VDD sg13_hv_pmos w=1.6u l=4u       $ weak diode, leaves the top sources about 0.3 V

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------
* The pair is kept short. At 2.5 um its transit frequency was near 24 MHz
* (270 fF of gate at 40 uS), below the hold loop's crossover at a light OUT
* load. The stage cancels the offset that the smaller area adds.
xmt    tail  vbp   VDD   VDD  sg13_hv_pmos w=9u  l=2u ng=3   $ 6 uA tail
xm1    foldp INP   tail  tail sg13_hv_pmos w=16u l=1u ng=4   $ gm/id near 14 for noise, 42 fF gate
xm2    foldn INN   tail  tail sg13_hv_pmos w=16u l=1u ng=4   $ gm/id near 14 for noise, 42 fF gate

* ---------------------------------------------------------------------------
* Folding sinks and cascodes
* ---------------------------------------------------------------------------
xm3    foldp IBOTA VSS   VSS sg13_hv_nmos w=12u l=10u ng=6  $ 6 uA, 120 um2, gm/id 5 against the pair
xm4    foldn IBOTA VSS   VSS sg13_hv_nmos w=12u l=10u ng=6  $ 6 uA, 120 um2, gm/id 5 against the pair
xm5    mir   vbnc  foldp VSS sg13_hv_nmos w=3u  l=0.5u      $ 3 uA, gm/id 18, small source and drain
xm6    OUT   vbnc  foldn VSS sg13_hv_nmos w=3u  l=0.5u      $ 3 uA, gm/id 18, small source and drain

* ---------------------------------------------------------------------------
* Output mirror
* ---------------------------------------------------------------------------
* Half the signal passes through mir, so its pole sets the phase margin at a
* light OUT load. The devices are small for that pole and keep gm/id 6 for
* the top headroom and the noise.
xm7    srcp  mir   VDD   VDD sg13_hv_pmos w=1.4u l=0.7u    $ 3 uA, gm/id 6, 3 fF gate, mirror pole near 0.3 GHz
xm8    srcn  mir   VDD   VDD sg13_hv_pmos w=1.4u l=0.7u    $ 3 uA, gm/id 6, 3 fF gate, mirror pole near 0.3 GHz
xm9    mir   vbpc  srcp  VDD sg13_hv_pmos w=3u  l=0.5u      $ 3 uA cascode, gm/id 10, small drain on mir
xm10   OUT   vbpc  srcn  VDD sg13_hv_pmos w=3u  l=0.5u      $ 3 uA cascode, gm/id 10, small source on srcn

.ends dsota

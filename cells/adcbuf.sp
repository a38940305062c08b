* ---------------------------------------------------------------------------
* adcbuf.sp    unity-gain ADC input buffer
* ---------------------------------------------------------------------------
.subckt adcbuf BUS AIN IBADC ON VDDD VDD VSS

* ---------------------------------------------------------------------------
* Power control
* ---------------------------------------------------------------------------
* With ON low the bias line is cut from IBADC and grounded, and every other
* gate line is pulled to its rail. The class-AB and cascode gates are pulled
* too, because left floating near 1 V they held xm12n on between the two
* output gates and drew 35 uA. The IBADC diode stays on its pin, so the 5 uA
* that the bias block forces keeps its path and the pin never rises to VDD.
xls    ON    onh   onhb  VDDD VDD VSS lvlshift

xmnon  nbias onh   IBADC VSS sg13_hv_nmos w=1u   l=0.45u
xmnoff nbias onhb  VSS   VSS sg13_hv_nmos w=1u   l=0.45u
xmpoff vbp   onh   VDD   VDD sg13_hv_pmos w=1u   l=0.4u
xmaoff vabp  onh   VDD   VDD sg13_hv_pmos w=1u   l=0.4u
xmcoff vbpc  onh   VDD   VDD sg13_hv_pmos w=1u   l=0.4u
xmgoff gp    onh   VDD   VDD sg13_hv_pmos w=1u   l=0.4u
xmaofn vabn  onhb  VSS   VSS sg13_hv_nmos w=1u   l=0.45u
xmcofn vbnc  onhb  VSS   VSS sg13_hv_nmos w=1u   l=0.45u
xmgnof gn    onhb  VSS   VSS sg13_hv_nmos w=1u   l=0.45u

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xmb0   IBADC IBADC VSS   VSS sg13_hv_nmos w=5u   l=2u        $ 5 uA diode, gm/id 8.6
xmb1   vbp   nbias VSS   VSS sg13_hv_nmos w=5u   l=2u        $ 5 uA into the pMOS reference
xmb2   vabp  nbias VSS   VSS sg13_hv_nmos w=5u   l=2u        $ 5 uA, pMOS class-AB reference
xmb3   vbpc  nbias VSS   VSS sg13_hv_nmos w=5u   l=2u        $ 5 uA, pMOS cascode gate
xmb6   vsw   nbias VSS   VSS sg13_hv_nmos w=5u   l=2u        $ 5 uA, current-switch gate

xmbp   vbp   vbp   VDD   VDD sg13_hv_pmos w=4u   l=1u        $ 5 uA, gm/id 6.4
xmb4   vabn  vbp   VDD   VDD sg13_hv_pmos w=4u   l=1u        $ 5 uA, nMOS class-AB reference
xmb5   vbnc  vbp   VDD   VDD sg13_hv_pmos w=4u   l=1u        $ 5 uA, nMOS cascode gate

* cascode gates
* Both diodes run strongly inverted, so their overdrive leaves the mirror and
* the sinks about 0.1 V above saturation at every corner.
* Halving their current let the kick from the compensation nodes linger on
* the cascode gates and cost 0.2 mV of settling at fast.
xmcp   vbpc  vbpc  VDD   VDD sg13_hv_pmos w=2u   l=2u        $ gm/id 3.3, about 0.3 V across xm5 and xm6
xmcn   vbnc  vbnc  VSS   VSS sg13_hv_nmos w=1u   l=3u        $ gm/id 3.5, about 0.3 V across xm3 and xm4

* class-AB references
* Each stack copies an output device and its class-AB partner at 1/21 of
* their width, so the output stage idles near 21 times 5 uA.
xmap1  vabp1 vabp1 VDD   VDD sg13_hv_pmos w=4.6u l=0.4u      $ replica of xmop
xmap2  vabp  vabp  vabp1 VDD sg13_hv_pmos w=4u   l=0.4u      $ replica of xm12p
xman1  vabn1 vabn1 VSS   VSS sg13_hv_nmos w=1.15u l=0.45u    $ replica of xmon
xman2  vabn  vabn  vabn1 VSS sg13_hv_nmos w=1u   l=0.45u     $ replica of xm12n

* current-switch gate
* Two pMOS diodes hang vsw from VDD, so the pMOS pair hands over to the nMOS
* pair near 1.1 V at slow, 1.6 V at typical and 2.1 V at fast, where both
* still have headroom.
xmw1   vsw1  vsw1  VDD   VDD  sg13_hv_pmos w=8u  l=1u
xmw2   vsw   vsw   vsw1  vsw1 sg13_hv_pmos w=8u  l=1u

* ---------------------------------------------------------------------------
* Input pairs
* ---------------------------------------------------------------------------
* BUS drives the devices on the output side of the summing stage and AIN
* those on the mirror side, in both pairs.
xmtp   tp    vbp   VDD   VDD  sg13_hv_pmos w=20u l=1u        $ 26 uA tail
xm1p   fb1   AIN   tp    tp   sg13_hv_pmos w=24u l=1u ng=4   $ 13 uA, gm/id 9.2, 70 fF gate
xm2p   fb2   BUS   tp    tp   sg13_hv_pmos w=24u l=1u ng=4   $ 13 uA, gm/id 9.2, 70 fF gate
xmsw   swd   vsw   tp    tp   sg13_hv_pmos w=24u l=1u ng=4   $ takes the tail as tp passes vsw
xmsd   swd   swd   VSS   VSS  sg13_hv_nmos w=6u  l=1u        $ 26 uA, gm/id 6.7
xmtn   tn    swd   VSS   VSS  sg13_hv_nmos w=6u  l=1u        $ 1:1 tail of the nMOS pair
xm1n   ft1   AIN   tn    VSS  sg13_hv_nmos w=6u  l=1u        $ 13 uA, gm/id 8.9, near the pMOS pair's gm
xm2n   ft2   BUS   tn    VSS  sg13_hv_nmos w=6u  l=1u        $ 13 uA, gm/id 8.9, near the pMOS pair's gm

* ---------------------------------------------------------------------------
* Summing stage
* ---------------------------------------------------------------------------
* The mirror carries 16 uA with the pMOS pair on and 42 uA with the nMOS pair
* on. Its cascodes are 0.8 um long, because at 0.4 um the change of mir
* between the two reached ft2 and moved the offset by 0.9 mV at fast.
xm3    fb1   nbias VSS   VSS  sg13_hv_nmos w=30u l=2u ng=6   $ 29 uA sink, gm/id 8.6
xm4    fb2   nbias VSS   VSS  sg13_hv_nmos w=30u l=2u ng=6   $ 29 uA sink, gm/id 8.6
xm9    x1    vbnc  fb1   VSS  sg13_hv_nmos w=6u  l=0.45u     $ gm/id 10 to 12.5, small source
xm10   gn    vbnc  fb2   VSS  sg13_hv_nmos w=6u  l=0.45u     $ gm/id 10 to 12.5, small source
xm5    ft1   mir   VDD   VDD  sg13_hv_pmos w=16u l=0.5u ng=4 $ gm/id 6 to 9.6, 23 fF gate, mirror pole near 0.4 GHz
xm6    ft2   mir   VDD   VDD  sg13_hv_pmos w=16u l=0.5u ng=4 $ gm/id 6 to 9.6, 23 fF gate
xm7    mir   vbpc  ft1   VDD  sg13_hv_pmos w=24u l=0.8u ng=4 $ gm/id 7.3 to 9.3
xm8    gp    vbpc  ft2   VDD  sg13_hv_pmos w=24u l=0.8u ng=4 $ gm/id 7.3 to 9.3

* class-AB control
xm11p  x1    vabp  mir   VDD  sg13_hv_pmos w=8u  l=0.4u      $ matches the output branch's drop
xm11n  mir   vabn  x1    VSS  sg13_hv_nmos w=2u  l=0.45u
xm12p  gn    vabp  gp    VDD  sg13_hv_pmos w=8u  l=0.4u      $ 7 to 10 uA, twice xmap2
xm12n  gp    vabn  gn    VSS  sg13_hv_nmos w=2u  l=0.45u     $ 9 to 19 uA, twice xman2

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* The output idles at about 120 to 140 uA (gm 2.3 to 2.8 mS against the DAC's
* 2.8 pF) and can pull several mA when the DAC's plates land on AIN.
xmop   AIN   gp    VDD   VDD  sg13_hv_pmos w=96u l=0.4u ng=12 $ gm/id 9 to 10, 0.1 pF gate
xmon   AIN   gn    VSS   VSS  sg13_hv_nmos w=24u l=0.45u ng=6 $ gm/id 9 to 10.5, 25 fF gate

* compensation
* The Miller capacitors return to the folding nodes (cascode compensation),
* which raised the loaded margin by 10 to 15 deg over caps on the output
* gates. Each 3 k resistor adds a zero worth another 5 deg. At 4 k the
* slow corner settled worse.
xrzp   AIN   czp   VSS  rppd     w=0.5u l=5.4u                $ 3 k
xccp   czp   ft2   cap_cmim w=12u l=12u                       $ 0.22 pF
xrzn   AIN   czn   VSS  rppd     w=0.5u l=5.4u                $ 3 k
xccn   czn   fb2   cap_cmim w=12u l=12u                       $ 0.22 pF

.ends adcbuf

* ---------------------------------------------------------------------------
* adcdac.sp    10-bit charge-redistribution DAC
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Capacitor groups
* ---------------------------------------------------------------------------
* PLUS is the MIM top plate, so every unit hangs from TOP by it.
.subckt dacunit TOP BOT
xc     TOP  BOT  cap_cmim w=1.3u l=1.3u           $ 1.69 um2, 2.7 fF, 0.77 % sigma
.ends dacunit

.subckt dac4 TOP BOT
xu0    TOP  BOT  dacunit
xu1    TOP  BOT  dacunit
xu2    TOP  BOT  dacunit
xu3    TOP  BOT  dacunit
.ends dac4

.subckt dac16 TOP BOT
xq0    TOP  BOT  dac4
xq1    TOP  BOT  dac4
xq2    TOP  BOT  dac4
xq3    TOP  BOT  dac4
.ends dac16

.subckt dac64 TOP BOT
xq0    TOP  BOT  dac16
xq1    TOP  BOT  dac16
xq2    TOP  BOT  dac16
xq3    TOP  BOT  dac16
.ends dac64

.subckt dac256 TOP BOT
xq0    TOP  BOT  dac64
xq1    TOP  BOT  dac64
xq2    TOP  BOT  dac64
xq3    TOP  BOT  dac64
.ends dac256

* ---------------------------------------------------------------------------
* Gates at VDD
* ---------------------------------------------------------------------------

.subckt dacinv A Y VDD VSS wn=0.5u wp=1u
xmn    Y    A    VSS  VSS  sg13_hv_nmos w={wn} l=0.45u
xmp    Y    A    VDD  VDD  sg13_hv_pmos w={wp} l=0.4u
.ends dacinv

.subckt dacnand A B Y VDD VSS wn=1u wp=1u
xmna   Y    A    mid  VSS  sg13_hv_nmos w={wn} l=0.45u
xmnb   mid  B    VSS  VSS  sg13_hv_nmos w={wn} l=0.45u
xmpa   Y    A    VDD  VDD  sg13_hv_pmos w={wp} l=0.4u
xmpb   Y    B    VDD  VDD  sg13_hv_pmos w={wp} l=0.4u
.ends dacnand

.subckt dacnor A B Y VDD VSS wn=0.5u wp=2u
xmna   Y    A    VSS  VSS  sg13_hv_nmos w={wn} l=0.45u
xmnb   Y    B    VSS  VSS  sg13_hv_nmos w={wn} l=0.45u
xmpa   mid  A    VDD  VDD  sg13_hv_pmos w={wp} l=0.4u
xmpb   Y    B    mid  VDD  sg13_hv_pmos w={wp} l=0.4u
.ends dacnor

.subckt dacnor3 A B C Y VDD VSS wn=0.5u wp=3u
xmna   Y    A    VSS  VSS  sg13_hv_nmos w={wn} l=0.45u
xmnb   Y    B    VSS  VSS  sg13_hv_nmos w={wn} l=0.45u
xmnc   Y    C    VSS  VSS  sg13_hv_nmos w={wn} l=0.45u
xmpa   mida A    VDD  VDD  sg13_hv_pmos w={wp} l=0.4u
xmpb   midb B    mida VDD  sg13_hv_pmos w={wp} l=0.4u
xmpc   Y    C    midb VDD  sg13_hv_pmos w={wp} l=0.4u
.ends dacnor3

* ---------------------------------------------------------------------------
* Level shifter, VDDD to VDD, powers up low
* ---------------------------------------------------------------------------
* With VDDD at 0 V both pull-downs are off. The capacitors and the stronger
* xmpb then lift lb with VDD and hold la at VSS, so OUT powers up low.
.subckt dacshift IN OUT OUTB VDDD VDD VSS

* input buffer
xmnib  inb  IN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
xmpib  inb  IN   VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
xmnin  inp  inb  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
xmpin  inp  inb  VDDD VDDD sg13_lv_pmos w=2u   l=0.13u

* pull-downs
xmnset lb   inp  VSS  VSS  sg13_hv_nmos w=6u   l=0.45u ng=2  $ 190 uA at VDDD 1.08 V, ss, -40 C
xmnrst la   inb  VSS  VSS  sg13_hv_nmos w=6u   l=0.45u ng=2

* cross-coupled loads
xmpb   lb   la   VDD  VDD  sg13_hv_pmos w=1u   l=0.6u        $ stronger side, lb wins at power-up
xmpa   la   lb   VDD  VDD  sg13_hv_pmos w=0.5u l=0.6u

* power-up bias
xcup   VDD  lb   cap_cmim w=3u l=3u                          $ 14 fF
xcdown la   VSS  cap_cmim w=3u l=3u                          $ 14 fF

* outputs
xout   lb   OUT  VDD  VSS  dacinv wn=1u wp=2u
xoutb  la   OUTB VDD  VSS  dacinv wn=1u wp=2u
.ends dacshift

* ---------------------------------------------------------------------------
* Bottom-plate switches of one bit
* ---------------------------------------------------------------------------
* REFP and REFN interlock on the switch gates themselves, so each opens
* before the other closes. EN comes from the controller only once the AIN
* and VCMADC switches are open. wp and wn scale with the bit's capacitance
* for a settling time constant near 0.25 ns at ss, 3.0 V, -40 C.
.subckt dacbit BOT H HB EN AN AP VN AIN REFP REFN VCMADC VDD VSS
+ wp=0.5u wn=0.5u wa=0.5u wv=0.5u wd=0.6u

* interlock
xreqp  HB   ngate preqp VDD VSS dacnor
xreqn  H    pon   nreqn VDD VSS dacnor
xgatep EN   preqp pgate VDD VSS dacnand wn={2*wd} wp={wd}
xfeedp pgate pon  VDD  VSS  dacinv wn=0.5u wp=3u             $ switches high, so pon falls only near VDD
xgaten EN   nreqn nbar  VDD VSS dacnand
xdrvn  nbar ngate VDD  VSS  dacinv wn={wd} wp={2*wd}

* switches
xmsp   BOT  pgate REFP   VDD sg13_hv_pmos w={wp} l=0.4u     $ 2.4 V, 7.5 kohm um at ss, -40 C
xmsn   BOT  ngate REFN   VSS sg13_hv_nmos w={wn} l=0.45u    $ 0.8 V, 1.7 kohm um
xmsan  BOT  AN    AIN    VSS sg13_hv_nmos w={wa} l=0.45u
xmsap  BOT  AP    AIN    VDD sg13_hv_pmos w={wa} l=0.4u     $ pair near 4.9 kohm um at 1.6 V
xmsv   BOT  VN    VCMADC VSS sg13_hv_nmos w={wv} l=0.45u    $ 6.1 kohm um at 1.6 V
.ends dacbit

* ---------------------------------------------------------------------------
* DAC
* ---------------------------------------------------------------------------
.subckt adcdac AIN TOP REFP REFN VCMADC SAMP PARK B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 VDDD VDD VSS

* ---------------------------------------------------------------------------
* Capacitor array
* ---------------------------------------------------------------------------
* | bottom plate | units |
* |--------------|-------|
* | bot9         |  512  |
* | bot8         |  256  |
* | bot7         |  128  |
* | bot6         |   64  |
* | bot5         |   32  |
* | bot4         |   16  |
* | bot3         |    8  |
* | bot2         |    4  |
* | bot1         |    2  |
* | bot0         |    1  |
* | bott         |    1  |
* | total        | 1024  |
xa9a   TOP  bot9 dac256
xa9b   TOP  bot9 dac256
xa8    TOP  bot8 dac256
xa7a   TOP  bot7 dac64
xa7b   TOP  bot7 dac64
xa6    TOP  bot6 dac64
xa5a   TOP  bot5 dac16
xa5b   TOP  bot5 dac16
xa4    TOP  bot4 dac16
xa3a   TOP  bot3 dac4
xa3b   TOP  bot3 dac4
xa2    TOP  bot2 dac4
xa1a   TOP  bot1 dacunit
xa1b   TOP  bot1 dacunit
xa0    TOP  bot0 dacunit
xat    TOP  bott dacunit

* ---------------------------------------------------------------------------
* Level shifters
* ---------------------------------------------------------------------------
xshs   SAMP s    sb   VDDD VDD VSS dacshift
xshp   PARK p    pb   VDDD VDD VSS dacshift
xsh0   B0   h0   hb0  VDDD VDD VSS dacshift
xsh1   B1   h1   hb1  VDDD VDD VSS dacshift
xsh2   B2   h2   hb2  VDDD VDD VSS dacshift
xsh3   B3   h3   hb3  VDDD VDD VSS dacshift
xsh4   B4   h4   hb4  VDDD VDD VSS dacshift
xsh5   B5   h5   hb5  VDDD VDD VSS dacshift
xsh6   B6   h6   hb6  VDDD VDD VSS dacshift
xsh7   B7   h7   hb7  VDDD VDD VSS dacshift
xsh8   B8   h8   hb8  VDDD VDD VSS dacshift
xsh9   B9   h9   hb9  VDDD VDD VSS dacshift

* ---------------------------------------------------------------------------
* Top-plate switch
* ---------------------------------------------------------------------------
* Its charge injection is the same at every code, because TOP is at VCMADC
* whenever it opens.
xtopn1 s    tn1  VDD  VSS  dacinv wn=1u wp=2u
xtopn2 tn1  topn VDD  VSS  dacinv wn=4u wp=8u
xtopp1 sb   tp1  VDD  VSS  dacinv wn=1u wp=2u
xtopp2 tp1  topp VDD  VSS  dacinv wn=4u wp=8u
xmtn   TOP  topn VCMADC VSS sg13_hv_nmos w=40u l=0.45u ng=8  $ 154 ohm at 1.6 V, ss, -40 C
xmtp   TOP  topp VCMADC VDD sg13_hv_pmos w=40u l=0.4u  ng=8  $ 600 ohm, 122 ohm with xmtn

* ---------------------------------------------------------------------------
* Phase controller
* ---------------------------------------------------------------------------
* The bottom plates are on AIN, on VCMADC or on the references (en), and each
* group waits until the others are off. AIN is held until the top switch's
* nMOS gate has fallen, so the top plate opens first. The references' own
* switches open one gate after en falls, so enon, a copy of en two inverters
* late, blocks the other groups.
* The top plate floats during PARK, so that a bench can see the whole
* array's step from REFN to VCMADC. It stays between the references.

* AIN
xareq  s    topn areqb VDD VSS dacnor
xago   areqb vn   enon ago VDD VSS dacnor3
xa1    ago  a1   VDD  VSS  dacinv wn=1u wp=2u
xan    a1   an   VDD  VSS  dacinv wn=4u wp=8u
xap    an   ap   VDD  VSS  dacinv wn=4u wp=8u
xaon   ap   aon  VDD  VSS  dacinv

* VCMADC
xvreq  pb   s    vreq VDD  VSS dacnor
xvreqb vreq vreqb VDD VSS  dacinv
xvgo   vreqb aon enon vgo VDD VSS dacnor3
xv1    vgo  v1   VDD  VSS  dacinv wn=1u wp=2u
xvn    v1   vn   VDD  VSS  dacinv wn=2u wp=4u

* references
xareqi areqb areq VDD VSS  dacinv
xbusy  aon  vn   busyb VDD VSS dacnor
xbusyi busyb busy VDD VSS  dacinv
xengo  areq p    busy engo VDD VSS dacnor3
xe1    engo e1   VDD  VSS  dacinv wn=1u wp=2u
xen    e1   en   VDD  VSS  dacinv wn=3u wp=6u
xenon1 en   en1  VDD  VSS  dacinv
xenon2 en1  enon VDD  VSS  dacinv

* ---------------------------------------------------------------------------
* Bits
* ---------------------------------------------------------------------------
xb9    bot9 h9   hb9  en  an  ap  vn  AIN REFP REFN VCMADC VDD VSS dacbit
+      wp=24u  wn=6u   wa=30u  wv=10u  wd=4u
xb8    bot8 h8   hb8  en  an  ap  vn  AIN REFP REFN VCMADC VDD VSS dacbit
+      wp=12u  wn=3u   wa=15u  wv=5u   wd=2u
xb7    bot7 h7   hb7  en  an  ap  vn  AIN REFP REFN VCMADC VDD VSS dacbit
+      wp=6u   wn=1.5u wa=7.5u wv=2.5u wd=1u
xb6    bot6 h6   hb6  en  an  ap  vn  AIN REFP REFN VCMADC VDD VSS dacbit
+      wp=3u   wn=0.8u wa=4u   wv=1.2u wd=0.6u
xb5    bot5 h5   hb5  en  an  ap  vn  AIN REFP REFN VCMADC VDD VSS dacbit
+      wp=1.5u wn=0.5u wa=2u   wv=0.6u wd=0.6u
xb4    bot4 h4   hb4  en  an  ap  vn  AIN REFP REFN VCMADC VDD VSS dacbit
+      wp=0.8u wn=0.5u wa=1u   wv=0.5u wd=0.6u
xb3    bot3 h3   hb3  en  an  ap  vn  AIN REFP REFN VCMADC VDD VSS dacbit
xb2    bot2 h2   hb2  en  an  ap  vn  AIN REFP REFN VCMADC VDD VSS dacbit
xb1    bot1 h1   hb1  en  an  ap  vn  AIN REFP REFN VCMADC VDD VSS dacbit
xb0    bot0 h0   hb0  en  an  ap  vn  AIN REFP REFN VCMADC VDD VSS dacbit

* terminating unit, on REFN whenever the bits are
xmtan  bott an   AIN    VSS sg13_hv_nmos w=0.5u l=0.45u
xmtap  bott ap   AIN    VDD sg13_hv_pmos w=0.5u l=0.4u
xmtv   bott vn   VCMADC VSS sg13_hv_nmos w=0.5u l=0.45u
xmtr   bott en   REFN   VSS sg13_hv_nmos w=0.5u l=0.45u

.ends adcdac

* ---------------------------------------------------------------------------
* adccomp.sp    dynamic comparator of the ADC
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Level shifter, VDDD to VDD, powers up low
* ---------------------------------------------------------------------------
.subckt compshift IN OUT OUTB VDDD VDD VSS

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
xmno   OUT  lb   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u
xmpo   OUT  lb   VDD  VDD  sg13_hv_pmos w=2u   l=0.4u
xmnob  OUTB la   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u
xmpob  OUTB la   VDD  VDD  sg13_hv_pmos w=4u   l=0.4u
.ends compshift

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------
* EN (VDDD) powers the preamplifier, its only static current. It must be high
* at least 100 ns before the first CLKC of a conversion window, so that the
* bias has settled. CLKC low resets the latch (oa, ob at VDD) while the hold
* latch keeps the last decision. TOP above VCMADC pulls ob low, which sets Q.
.subckt adccomp TOP VCMADC CLKC EN Q VDDD VDD VSS

xshclk CLKC clk  clkb VDDD VDD VSS compshift
xshen  EN   enh  enhb VDDD VDD VSS compshift

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xmpen  rtop  enhb VDD  VDD  sg13_hv_pmos w=1u   l=0.4u
xrb    rtop  nb   VSS  rhigh w=0.5u l=60u                    $ 170 k, 12 uA at 3.0 V
xmb    nb    nb   VSS  VSS  sg13_hv_nmos w=2u   l=2u         $ reference of the tail, 1:4
xmboff nb    enhb VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u      $ holds the tail off while EN is low

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------
* A static pair keeps TOP's gate charge steady through a decision. The
* latch's kick reaches TOP only through xm1's gate-drain overlap.
xm1    pa    TOP    tail VSS sg13_hv_nmos w=8u l=2u ng=2     $ 16 um2 for 2.5 mV sigma, gm/ID near 7 at 24 uA
xm2    pb    VCMADC tail VSS sg13_hv_nmos w=8u l=2u ng=2     $ matched to xm1
xmt    tail  nb     VSS  VSS sg13_hv_nmos w=8u l=2u ng=2     $ 48 uA at ss, -40 C
xrla   VDD   pa     VSS  rppd w=0.5u l=77u                   $ 40 k, gain near 5.5
xrlb   VDD   pb     VSS  rppd w=0.5u l=77u

* ---------------------------------------------------------------------------
* Latch
* ---------------------------------------------------------------------------
xml1   xa    pa     st   VSS  sg13_hv_nmos w=4u l=0.5u       $ 2 um2, 7 mV sigma over the preamplifier's gain
xml2   xb    pb     st   VSS  sg13_hv_nmos w=4u l=0.5u
xmlt   st    clk    VSS  VSS  sg13_hv_nmos w=4u l=0.45u
xml3   oa    ob     xa   VSS  sg13_hv_nmos w=2u l=0.45u
xml4   ob    oa     xb   VSS  sg13_hv_nmos w=2u l=0.45u
xml5   oa    ob     VDD  VDD  sg13_hv_pmos w=2u l=0.4u
xml6   ob    oa     VDD  VDD  sg13_hv_pmos w=2u l=0.4u

* reset to VDD
xmr1   oa    clk    VDD  VDD  sg13_hv_pmos w=1u l=0.4u
xmr2   ob    clk    VDD  VDD  sg13_hv_pmos w=1u l=0.4u
xmr3   xa    clk    VDD  VDD  sg13_hv_pmos w=1u l=0.4u
xmr4   xb    clk    VDD  VDD  sg13_hv_pmos w=1u l=0.4u

* decisions, both low in reset
* oa and ob fall together before the latch splits them. These inverters
* switch near 1 V, so only the side that keeps falling sets the hold latch.
xmsan  sa    oa     VSS  VSS  sg13_hv_nmos w=2u   l=0.45u
xmsap  sa    oa     VDD  VDD  sg13_hv_pmos w=0.5u l=0.4u
xmsbn  sb    ob     VSS  VSS  sg13_hv_nmos w=2u   l=0.45u
xmsbp  sb    ob     VDD  VDD  sg13_hv_pmos w=0.5u l=0.4u

* ---------------------------------------------------------------------------
* Hold latch at VDDD
* ---------------------------------------------------------------------------
* The thick-oxide pull-downs take sa and sb at VDD and overpower the weak
* cross-coupled pair, which keeps the decision while both are low.
xmda   qlow  sb    VSS  VSS  sg13_hv_nmos w=1u   l=0.45u
xmdb   qhigh sa    VSS  VSS  sg13_hv_nmos w=1u   l=0.45u
xmlan  qhigh qlow  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
xmlap  qhigh qlow  VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u     $ weak
xmlbn  qlow  qhigh VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
xmlbp  qlow  qhigh VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u     $ weak

* output
xmqn   Q     qlow  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
xmqp   Q     qlow  VDDD VDDD sg13_lv_pmos w=2u   l=0.13u

.ends adccomp

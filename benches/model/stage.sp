model stage: sampling stage gain, capacitor ratio and OTA gain
* ---------------------------------------------------------------------------
* stage.sp    double sampling of two column levels, probes
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

.param vcm_level = 1.0
.param s2_level  = 0.5
.param s1_high   = 1.1
.param s1_low    = 0.8
.csparam swing_in = {s1_high - s1_low}
.csparam diff_in  = {s1_high - s2_level}
.csparam vcm_cs   = {vcm_level}

* ---------------------------------------------------------------------------
* Stage with its column line and next stage
* ---------------------------------------------------------------------------
* COL sits at S1, slews to S2 from 2.5 us over 0.4 us and holds there, with
* the phases of a readout row.

.subckt stage VDD PHIN PHINB PHIR PHIRB PHIC PHICB PHIA PHIAB s1=1.0 s2=0.5
xs     col x OUT VCM PHIN PHINB PHIR PHIRB PHIC PHICB PHIA PHIAB VDD 0 dssample
xota   VCM x OUT ibota VDD 0 dsota

vcol   col_s 0 pwl(0 {s1} 2.5u {s1} 2.9u {s2} 10u {s2})
rcol   col_s col 1k
ccol   col 0 2p

vvcm   vcm_s 0 {vcm_level}
rvcm   vcm_s VCM 100
ibias  VDD ibota 5u
rbias  VDD ibota 100meg

cout   OUT 0 1p
.ends stage

vdd    vdd 0 {vdd}

vphin  phin_s  0 pwl(0 {vdd} 4.9u {vdd} 4.903u 0)
vphinb phinb_s 0 pwl(0 0 4.9u 0 4.903u {vdd})
vphir  phir_s  0 pwl(0 {vdd} 2.4u {vdd} 2.403u 0)
vphirb phirb_s 0 pwl(0 0 2.4u 0 2.403u {vdd})
vphic  phic_s  0 pwl(0 {vdd} 2.4u {vdd} 2.403u 0)
vphicb phicb_s 0 pwl(0 0 2.4u 0 2.403u {vdd})
vphia  phia_s  0 pwl(0 0 2.45u 0 2.453u {vdd})
vphiab phiab_s 0 pwl(0 {vdd} 2.45u {vdd} 2.453u 0)

rphin  phin_s  phin  1k
rphinb phinb_s phinb 1k
rphir  phir_s  phir  1k
rphirb phirb_s phirb 1k
rphic  phic_s  phic  1k
rphicb phicb_s phicb 1k
rphia  phia_s  phia  1k
rphiab phiab_s phiab 1k

cphin  phin  0 50f
cphinb phinb 0 50f
cphir  phir  0 50f
cphirb phirb 0 50f
cphic  phic  0 50f
cphicb phicb 0 50f
cphia  phia  0 50f
cphiab phiab 0 50f

xhigh  vdd phin phinb phir phirb phic phicb phia phiab stage s1={s1_high} s2={s2_level}
xlow   vdd phin phinb phir phirb phic phicb phia phiab stage s1={s1_low}  s2={s2_level}

* ---------------------------------------------------------------------------
* Capacitor probes
* ---------------------------------------------------------------------------
* Two more stages held in the amplify state (PHIN and PHIA closed), their
* COL, X and OUT on sources. The current into X gives C1 with COL driven and
* C2 with OUT driven.

von    on  0 {vdd}
voff   off 0 0
xc1    c1col c1x c1out c1vcm on off off on off on on off vdd 0 dssample
vc1col c1col 0 dc {vcm_level} ac 1
vc1x   c1x   0 {vcm_level}
vc1out c1out 0 {vcm_level}
vc1vcm c1vcm 0 {vcm_level}
xc2    c2col c2x c2out c2vcm on off off on off on on off vdd 0 dssample
vc2col c2col 0 {vcm_level}
vc2x   c2x   0 {vcm_level}
vc2out c2out 0 dc {vcm_level} ac 1
vc2vcm c2vcm 0 {vcm_level}

* ---------------------------------------------------------------------------
* OTA open loop
* ---------------------------------------------------------------------------
* The inductor closes the loop at DC only, and the capacitor grounds INN at
* every frequency of interest.

xopen  inp_o inn_o out_o ib_o vdd 0 dsota
vinp_o inp_o 0 dc {vcm_level} ac 1
lfb_o  out_o inn_o 1g
cfb_o  inn_o 0 1
ib_o   vdd ib_o 5u
rb_o   vdd ib_o 100meg
cout_o out_o 0 1p

.control
set noaskquit
save v(xhigh.out) v(xlow.out) i(vc1x) i(vc2x) v(out_o)
ac lin 1 10 10
let c1_f = abs(imag(i(vc1x)))/(2*pi*10)
let c2_f = abs(imag(i(vc2x)))/(2*pi*10)
let open_loop_gain = abs(v(out_o))
print c1_f c2_f open_loop_gain

tran 2n 10u
meas tran out_high_v find v(xhigh.out) at=9u
meas tran out_low_v  find v(xlow.out)  at=9u
let stage_gain_sim = (out_high_v - out_low_v)/swing_in
let stage_offset_v = out_high_v - vcm_cs - stage_gain_sim*diff_in
print stage_gain_sim stage_offset_v
.endc

.end

sampling stage over one row time
* ---------------------------------------------------------------------------
* dsstage.sp    double sampling of two column levels
* ---------------------------------------------------------------------------

.param vcm_level = 1.0
.param s2_level  = 0.5
.param s1_high   = 1.6
.param s1_low    = 0.8
.csparam swing_in  = {s1_high - s1_low}
.csparam diff_in   = {s1_high - s2_level}
.csparam vcm_cs    = {vcm_level}

* ---------------------------------------------------------------------------
* Stage with its column line and next stage
* ---------------------------------------------------------------------------
* COL sits at S1, slews to S2 from 2.5 us over 0.4 us, and holds there.
.subckt stage VDD PHIN PHINB PHIR PHIRB PHIC PHICB PHIA PHIAB s1=1.0 s2=0.5
xs     col x OUT VCM PHIN PHINB PHIR PHIRB PHIC PHICB PHIA PHIAB VDD 0 dssample
xota   VCM x OUT ibota vdd_ota 0 dsota
vota   VDD vdd_ota 0

vcol   col_s 0 pwl(0 {s1} 2.5u {s1} 2.9u {s2} 10u {s2})
rcol   col_s col 1k
ccol   col 0 2p

vvcm   vcm_s 0 {vcm_level}
rvcm   vcm_s VCM 100
ibias  VDD ibota 5u
rbias  VDD ibota 100meg

cout   OUT 0 1p
.ends stage

* ---------------------------------------------------------------------------
* Supply and controls
* ---------------------------------------------------------------------------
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

* each control line drives two stages
cphin  phin  0 50f
cphinb phinb 0 50f
cphir  phir  0 50f
cphirb phirb 0 50f
cphic  phic  0 50f
cphicb phicb 0 50f
cphia  phia  0 50f
cphiab phiab 0 50f

* ---------------------------------------------------------------------------
* Two signal levels against one reference level
* ---------------------------------------------------------------------------
xhigh  vdd phin phinb phir phirb phic phicb phia phiab stage s1={s1_high} s2={s2_level}
xlow   vdd phin phinb phir phirb phic phicb phia phiab stage s1={s1_low}  s2={s2_level}

.control
save v(xhigh.out) v(xlow.out) v(xhigh.col) v(xhigh.x) i(v.xhigh.vota) i(v.xlow.vota)
tran 2n 10u

meas tran out_v        find v(xhigh.out) at=9u
meas tran out_low_v    find v(xlow.out)  at=9u
meas tran out_drift_v  find v(xhigh.out) at=5.2u
meas tran iota_avg     avg  i(v.xhigh.vota) from=0 to=10u

let gain     = (out_v - out_low_v)/swing_in
let offset   = out_v - vcm_cs - diff_in
let droop    = out_v - out_drift_v
let iota     = iota_avg*1e6
echo "gain = $&gain"
echo "out_offset_v = $&offset"
echo "hold_droop_v = $&droop"
echo "iota_ua = $&iota"
.endc
.end

sampling stage over one row time, lin-log and dual-gain linear
* ---------------------------------------------------------------------------
* dsstage.sp    double sampling in both modes
* ---------------------------------------------------------------------------

.param vcm_level   = 1.0
.param vcml_level  = 2.2
.param s2_level    = 0.5
.param s1_high     = 1.6
.param s1_low      = 0.8
.param reset_level = 1.2
.param lit_swing   = 0.2
.param flash_level = 0.05
.csparam swing_in  = {s1_high - s1_low}
.csparam diff_in   = {s1_high - s2_level}
.csparam vcm_cs    = {vcm_level}
.csparam vcml_cs   = {vcml_level}
.csparam lit_cs    = {lit_swing}

* ---------------------------------------------------------------------------
* Stage with its column line and next stage
* ---------------------------------------------------------------------------
* COL sits at S1, slews to the level dip from 2.5 us over 0.4 us, and climbs
* from 3.6 us to S2 by 4.4 us. With dip at S2 this is the lin-log row. A
* linear row flashes the pixel between its samples, so dip is near 0 V there.
.subckt stage VDD LIN LINB PHIN PHINB PHIR PHIRB PHIC PHICB PHIK PHIKB PHIA PHIAB PHIX PHIXB
+ s1=1.0 s2=0.5 dip=0.5
xs     col x OUT VCM VCML LIN LINB PHIN PHINB PHIR PHIRB PHIC PHICB PHIK PHIKB PHIA PHIAB PHIX PHIXB
+      VDD 0 dssample
xota   VCM x OUT ibota vdd_ota 0 dsota
vota   VDD vdd_ota 0

vcol   col_s 0 pwl(0 {s1} 2.5u {s1} 2.9u {dip} 3.6u {dip} 4.4u {s2} 18u {s2})
rcol   col_s col 1k
ccol   col 0 2p

vvcm   vcm_s 0 {vcm_level}
rvcm   vcm_s VCM 100
vvcml  vcml_s 0 {vcml_level}
rvcml  vcml_s VCML 100
ibias  VDD ibota 5u
rbias  VDD ibota 100meg

cout   OUT 0 1p
.ends stage

* ---------------------------------------------------------------------------
* Supply and controls
* ---------------------------------------------------------------------------
* Lin-log rows drive PHIK as PHIC and PHIX as PHIA, and take S2 at 4.9 us.
* Linear rows take S2 at 7.5 us, after the flashed column has settled, hold
* PHIK closed through the high-gain reading and swap C2X onto OUT from 12.5 us.
vdd    vdd 0 {vdd}

vphin  phin_s  0 pwl(0 {vdd} 4.9u {vdd} 4.903u 0)
vphinb phinb_s 0 pwl(0 0 4.9u 0 4.903u {vdd})
vphir  phir_s  0 pwl(0 {vdd} 2.4u {vdd} 2.403u 0)
vphirb phirb_s 0 pwl(0 0 2.4u 0 2.403u {vdd})
vphic  phic_s  0 pwl(0 {vdd} 2.4u {vdd} 2.403u 0)
vphicb phicb_s 0 pwl(0 0 2.4u 0 2.403u {vdd})
vphik  phik_s  0 pwl(0 {vdd} 2.4u {vdd} 2.403u 0)
vphikb phikb_s 0 pwl(0 0 2.4u 0 2.403u {vdd})
vphia  phia_s  0 pwl(0 0 2.45u 0 2.453u {vdd})
vphiab phiab_s 0 pwl(0 {vdd} 2.45u {vdd} 2.453u 0)
vphix  phix_s  0 pwl(0 0 2.45u 0 2.453u {vdd})
vphixb phixb_s 0 pwl(0 {vdd} 2.45u {vdd} 2.453u 0)

vlphin  lphin_s  0 pwl(0 {vdd} 7.5u {vdd} 7.503u 0)
vlphinb lphinb_s 0 pwl(0 0 7.5u 0 7.503u {vdd})
vlphik  lphik_s  0 pwl(0 {vdd} 12.5u {vdd} 12.503u 0)
vlphikb lphikb_s 0 pwl(0 0 12.5u 0 12.503u {vdd})
vlphix  lphix_s  0 pwl(0 0 12.55u 0 12.553u {vdd})
vlphixb lphixb_s 0 pwl(0 {vdd} 12.55u {vdd} 12.553u 0)

* LIN is static for a frame
vhigh  high_s  0 {vdd}
vlow   low_s   0 0

rphin  phin_s  phin  1k
rphinb phinb_s phinb 1k
rphir  phir_s  phir  1k
rphirb phirb_s phirb 1k
rphic  phic_s  phic  1k
rphicb phicb_s phicb 1k
rphik  phik_s  phik  1k
rphikb phikb_s phikb 1k
rphia  phia_s  phia  1k
rphiab phiab_s phiab 1k
rphix  phix_s  phix  1k
rphixb phixb_s phixb 1k
rlphin  lphin_s  lphin  1k
rlphinb lphinb_s lphinb 1k
rlphik  lphik_s  lphik  1k
rlphikb lphikb_s lphikb 1k
rlphix  lphix_s  lphix  1k
rlphixb lphixb_s lphixb 1k
rhigh  high_s  high  1k
rlow   low_s   low   1k

* wiring of each control line to its other columns
cphin  phin  0 50f
cphinb phinb 0 50f
cphir  phir  0 50f
cphirb phirb 0 50f
cphic  phic  0 50f
cphicb phicb 0 50f
cphik  phik  0 50f
cphikb phikb 0 50f
cphia  phia  0 50f
cphiab phiab 0 50f
cphix  phix  0 50f
cphixb phixb 0 50f
clphin  lphin  0 50f
clphinb lphinb 0 50f
clphik  lphik  0 50f
clphikb lphikb 0 50f
clphix  lphix  0 50f
clphixb lphixb 0 50f

* ---------------------------------------------------------------------------
* Lin-log mode, two signal levels against one reference level
* ---------------------------------------------------------------------------
xhigh  vdd low high phin phinb phir phirb phic phicb phik phikb phia phiab phix phixb stage
+      s1={s1_high} s2={s2_level} dip={s2_level}
xlow   vdd low high phin phinb phir phirb phic phicb phik phikb phia phiab phix phixb stage
+      s1={s1_low}  s2={s2_level} dip={s2_level}

* ---------------------------------------------------------------------------
* Linear mode, a dark and a lit pixel, and the lit one without the flash
* ---------------------------------------------------------------------------
xdark  vdd high low lphin lphinb phir phirb phic phicb lphik lphikb phia phiab lphix lphixb stage
+      s1={reset_level} s2={reset_level} dip={flash_level}
xlit   vdd high low lphin lphinb phir phirb phic phicb lphik lphikb phia phiab lphix lphixb stage
+      s1={reset_level - lit_swing} s2={reset_level} dip={flash_level}
xcalm  vdd high low lphin lphinb phir phirb phic phicb lphik lphikb phia phiab lphix lphixb stage
+      s1={reset_level - lit_swing} s2={reset_level} dip={reset_level - lit_swing}

.control
save v(xhigh.out) v(xlow.out) i(v.xhigh.vota) i(v.xlow.vota)
save v(xdark.out) v(xlit.out) v(xcalm.out) v(xdark.x) v(xlit.x) v(xlit.col)
tran 2n 17.7u

* ---------------------------------------------------------------------------
* Lin-log figures
* ---------------------------------------------------------------------------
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

* ---------------------------------------------------------------------------
* Linear figures
* ---------------------------------------------------------------------------
* HG is read at 12.4 us and LG at 17.5 us, each at the end of its hold. A
* failed meas leaves its vector as it was, so each one starts from a value
* that fails.
foreach copy dark lit calm
  let hg_{$copy} = 0
  let lg_{$copy} = 0
  meas tran hg_{$copy} find v(x{$copy}.out) at=12.4u
  meas tran lg_{$copy} find v(x{$copy}.out) at=17.5u
end
let x_low_dark = -9
let x_low_lit = -9
let x_high_lit = 9
let out_peak = 0
meas tran x_low_dark min v(xdark.x) from=2.4u to=7.5u
meas tran x_low_lit  min v(xlit.x)  from=2.4u to=7.5u
meas tran x_high_lit max v(xlit.x)  from=2.4u to=7.5u
meas tran out_peak   max v(xlit.out) from=2.4u to=7.5u

let hg_gain = (hg_dark - hg_lit)/lit_cs
let lg_gain = (lg_dark - lg_lit)/lit_cs
let gain_ratio = (hg_dark - hg_lit)/(lg_dark - lg_lit)
let hg_dark_offset = hg_dark - vcml_cs
let lg_dark_offset = lg_dark - vcml_cs
let hg_flash_error = (hg_lit - hg_calm)*1e3
let lg_flash_error = (lg_lit - lg_calm)*1e3
let x_min = x_low_dark
if x_low_lit < x_min
  let x_min = x_low_lit
end
echo "hg_gain = $&hg_gain"
echo "lg_gain = $&lg_gain"
echo "gain_ratio = $&gain_ratio"
echo "hg_dark_offset_v = $&hg_dark_offset"
echo "lg_dark_offset_v = $&lg_dark_offset"
echo "hg_flash_error_mv = $&hg_flash_error"
echo "lg_flash_error_mv = $&lg_flash_error"
echo "flash_out_peak_v = $&out_peak"
echo "flash_x_min_v = $&x_min"
echo "flash_x_max_v = $&x_high_lit"
.endc
.end

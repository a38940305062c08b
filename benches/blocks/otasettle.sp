sampling-stage OTA settling a bus in hold, and its output range
* ---------------------------------------------------------------------------
* otasettle.sp    bus settling in hold and the OUT range
* ---------------------------------------------------------------------------

.param vcm_level  = 1.0
.param vcml_level = 2.2
.param out_level  = 1.6
.param bus_step  = 0.6
.param s1_level  = 1.2
.csparam t_select = 3.0e-6
.csparam t_final  = 4.5e-6
.csparam fit_low  = 1.1
.csparam fit_high = 2.1

* ---------------------------------------------------------------------------
* Bus and its switches
* ---------------------------------------------------------------------------
* The bus is 0.15 pF of cap_cmim behind a colmux transmission gate. A second
* gate precharges it from a source and opens before the select closes.
.subckt bus OUT SEL SELB PRE PREB VDD begin=1.0
xseln  OUT     SEL  line 0   sg13_hv_nmos w=1u l=0.45u
xselp  OUT     SELB line VDD sg13_hv_pmos w=2u l=0.4u
xcbus  line    0    cap_cmim w=10u l=10u

vlevel level_s 0    {begin}
rlevel level_s level 1k
xpren  level   PRE  line 0   sg13_hv_nmos w=1u l=0.45u
xprep  level   PREB line VDD sg13_hv_pmos w=2u l=0.4u
.ends bus

* ---------------------------------------------------------------------------
* Gain 1, the stage as drawn
* ---------------------------------------------------------------------------
* COL steps from S1 to S1 - 0.6 V in amplify, so OUT holds 1.6 V once PHIN
* opens. OUT carries its own 30 fF as a plain capacitor, below the MIM area
* rule. PHIK and PHIX ride on the PHIC and PHIA lines, as in a lin-log row.
.subckt unity VDD PHIN PHINB PHIR PHIRB PHIC PHICB PHIA PHIAB SEL SELB PRE PREB begin=1.0
xs     col x out vcm vcml 0 VDD PHIN PHINB PHIR PHIRB PHIC PHICB PHIC PHICB PHIA PHIAB PHIA PHIAB
+      VDD 0 dssample
xota   vcm x out ibota VDD 0 dsota

vcol   col_s 0 pwl(0 {s1_level} 1.1u {s1_level} 1.5u {s1_level - out_level + vcm_level})
rcol   col_s col 1k
ccol   col 0 2p

vvcm   vcm_s 0 {vcm_level}
rvcm   vcm_s vcm 100
vvcml  vcml_s 0 {vcml_level}
rvcml  vcml_s vcml 100
ibias  VDD ibota 5u
rbias  VDD ibota 100meg

cown   out 0 30f
xbus   out SEL SELB PRE PREB VDD bus begin={begin}
.ends unity

* ---------------------------------------------------------------------------
* Feedback factor 0.12, the stage at high gain
* ---------------------------------------------------------------------------
* The stage is in linear mode with PHIN and PHIK held closed, so C1 and C2X
* stay on driven nodes while C2H alone feeds back. This is HG amplify, whose
* feedback factor is half that of HG hold. COL rises by 0.15 V after reset,
* so OUT holds VCML - 0.6 V = 1.6 V.
.subckt highgain VDD PHIR PHIRB PHIC PHICB PHIA PHIAB ON OFF SEL SELB PRE PREB begin=1.0
xs     col x out vcm vcml ON OFF ON OFF PHIR PHIRB PHIC PHICB ON OFF PHIA PHIAB OFF ON
+      VDD 0 dssample
xota   vcm x out ibota VDD 0 dsota

vcol   col_s 0 pwl(0 {s1_level} 1.1u {s1_level} 1.5u {s1_level + (vcml_level - out_level)/4})
rcol   col_s col 1k
ccol   col 0 2p

vvcm   vcm_s 0 {vcm_level}
rvcm   vcm_s vcm 100
vvcml  vcml_s 0 {vcml_level}
rvcml  vcml_s vcml 100
ibias  VDD ibota 5u
rbias  VDD ibota 100meg

cown   out 0 30f
xbus   out SEL SELB PRE PREB VDD bus begin={begin}
.ends highgain

* The same stage with OUT driven and the OTA's output apart, for the
* feedback factor at the OTA's own input capacitance. The inductor sets the
* DC point and is open at 10 kHz, where 1 uF holds the OTA's output still.
.subckt hgprobe VDD ON OFF
xs     col x drv vcm vcml ON OFF ON OFF OFF ON OFF ON ON OFF ON OFF OFF ON
+      VDD 0 dssample
xota   vcm x oa ibota VDD 0 dsota
lfb    oa x 1g
cac    oa 0 1u
vdrv   drv 0 dc {out_level} ac 1

vcol   col_s 0 {s1_level}
rcol   col_s col 1k
ccol   col 0 2p

vvcm   vcm_s 0 {vcm_level}
rvcm   vcm_s vcm 100
vvcml  vcml_s 0 {vcml_level}
rvcml  vcml_s vcml 100
ibias  VDD ibota 5u
rbias  VDD ibota 100meg
.ends hgprobe

* ---------------------------------------------------------------------------
* Output range, gain 1 in amplify
* ---------------------------------------------------------------------------
* OUT = VCM + S1 - COL, and COL ramps down at 0.1 V/us from 5 us. The low
* copy is reset at S1 = 2.0 V and starts COL at 2.8 V, which puts OUT below
* its range. The high copy is reset at S1 = VDD - 0.4 V and takes COL down to
* 0.1 V, which puts OUT above it.
.subckt range VDD PHIN PHINB PHIR PHIRB PHIC PHICB PHIA PHIAB s1=2.0 col_top=2.8 col_end=0.1
xs     col x out vcm vcml 0 VDD PHIN PHINB PHIR PHIRB PHIC PHICB PHIC PHICB PHIA PHIAB PHIA PHIAB
+      VDD 0 dssample
xota   vcm x out ibota VDD 0 dsota

vcol   col_s 0 pwl(0 {s1} 1.1u {s1} 1.5u {col_top} 5u {col_top} {5u + (col_top - col_end)*10u} {col_end})
rcol   col_s col 1k
ccol   col 0 2p

vvcm   vcm_s 0 {vcm_level}
rvcm   vcm_s vcm 100
vvcml  vcml_s 0 {vcml_level}
rvcml  vcml_s vcml 100
ibias  VDD ibota 5u
rbias  VDD ibota 100meg

cout   out 0 1p
.ends range

* ---------------------------------------------------------------------------
* Supply and controls
* ---------------------------------------------------------------------------
vdd    vdd 0 {vdd}

* reset to 1.0 us, amplify from 1.05 us, hold from 2.5 us
vphin  phin_s  0 pwl(0 {vdd} 2.5u {vdd} 2.503u 0)
vphinb phinb_s 0 pwl(0 0 2.5u 0 2.503u {vdd})
vphir  phir_s  0 pwl(0 {vdd} 1.0u {vdd} 1.003u 0)
vphirb phirb_s 0 pwl(0 0 1.0u 0 1.003u {vdd})
vphic  phic_s  0 pwl(0 {vdd} 1.0u {vdd} 1.003u 0)
vphicb phicb_s 0 pwl(0 0 1.0u 0 1.003u {vdd})
vphia  phia_s  0 pwl(0 0 1.05u 0 1.053u {vdd})
vphiab phiab_s 0 pwl(0 {vdd} 1.05u {vdd} 1.053u 0)

* bus precharge opens at 2.8 us, select closes at 3.0 us
vpre   pre_s   0 pwl(0 {vdd} 2.8u {vdd} 2.803u 0)
vpreb  preb_s  0 pwl(0 0 2.8u 0 2.803u {vdd})
vsel   sel_s   0 pwl(0 0 3.0u 0 3.003u {vdd})
vselb  selb_s  0 pwl(0 {vdd} 3.0u {vdd} 3.003u 0)

* PHIN of the range copy stays closed, and these levels also hold the
* high-gain copies' static switches
von    on_s    0 {vdd}
voff   off_s   0 0

rphin  phin_s  phin  1k
rphinb phinb_s phinb 1k
rphir  phir_s  phir  1k
rphirb phirb_s phirb 1k
rphic  phic_s  phic  1k
rphicb phicb_s phicb 1k
rphia  phia_s  phia  1k
rphiab phiab_s phiab 1k
rpre   pre_s   pre   1k
rpreb  preb_s  preb  1k
rsel   sel_s   sel   1k
rselb  selb_s  selb  1k
ron    on_s    phin_on  1k
roff   off_s   phinb_on 1k

* each control line drives a few stages
cphin  phin  0 50f
cphinb phinb 0 50f
cphir  phir  0 50f
cphirb phirb 0 50f
cphic  phic  0 50f
cphicb phicb 0 50f
cphia  phia  0 50f
cphiab phiab 0 50f
cpre   pre   0 50f
cpreb  preb  0 50f
csel   sel   0 50f
cselb  selb  0 50f

* ---------------------------------------------------------------------------
* Copies
* ---------------------------------------------------------------------------
xg1up  vdd phin phinb phir phirb phic phicb phia phiab sel selb pre preb unity begin={out_level + bus_step}
xg1dn  vdd phin phinb phir phirb phic phicb phia phiab sel selb pre preb unity begin={out_level - bus_step}
xhgup  vdd phir phirb phic phicb phia phiab phin_on phinb_on sel selb pre preb highgain
+      begin={out_level + bus_step}
xhgdn  vdd phir phirb phic phicb phia phiab phin_on phinb_on sel selb pre preb highgain
+      begin={out_level - bus_step}
xprobe vdd phin_on phinb_on hgprobe
xlow   vdd phin_on phinb_on phir phirb phic phicb phia phiab range s1=2.0 col_top=2.8 col_end=0.8
xhigh  vdd phin_on phinb_on phir phirb phic phicb phia phiab range s1={vdd - 0.4} col_top={vdd - 0.4} col_end=0.1

.control
save v(xg1up.out) v(xg1dn.out) v(xhgup.out) v(xhgdn.out)
save v(xg1up.xbus.line) v(xg1dn.xbus.line) v(xhgup.xbus.line) v(xhgdn.xbus.line)
save v(xlow.out) v(xlow.col) v(xhigh.out) v(xhigh.col) v(xprobe.x)

* ---------------------------------------------------------------------------
* Bus settling
* ---------------------------------------------------------------------------
* The bus settles to its own value at t_final, and the error is that value
* against OUT before the select. A failed meas leaves its vector as it was,
* so each one starts from a value that fails.
tran 1n $&t_final 0 1n

foreach copy g1up g1dn hgup hgdn
  let out_{$copy} = 0
  let final_{$copy} = 1
  let last_{$copy} = t_final
  meas tran out_{$copy} find v(x{$copy}.out) at=2.95u
  meas tran final_{$copy} find v(x{$copy}.xbus.line) at=$&t_final
  let error = abs(v(x{$copy}.xbus.line) - final_{$copy})
  meas tran last_{$copy} when error=0.6m cross=last
  let time_ns = (last_{$copy} - t_select)*1e9
  let shift_mv = (final_{$copy} - out_{$copy})*1e3
  echo "settle_{$copy}_ns = $&time_ns"
  echo "shift_{$copy}_mv = $&shift_mv"
end

* worst of the two directions
let settle_g1_ns = (last_g1up - t_select)*1e9
if last_g1dn > last_g1up
  let settle_g1_ns = (last_g1dn - t_select)*1e9
end
let settle_hg_ns = (last_hgup - t_select)*1e9
if last_hgdn > last_hgup
  let settle_hg_ns = (last_hgdn - t_select)*1e9
end
let shift_g1_mv = abs(final_g1up - out_g1up)*1e3
if abs(final_g1dn - out_g1dn)*1e3 > shift_g1_mv
  let shift_g1_mv = abs(final_g1dn - out_g1dn)*1e3
end
let shift_hg_mv = abs(final_hgup - out_hgup)*1e3
if abs(final_hgdn - out_hgdn)*1e3 > shift_hg_mv
  let shift_hg_mv = abs(final_hgdn - out_hgdn)*1e3
end
echo "out_hold_v = $&out_g1up"
echo "out_hold_hg_v = $&out_hgup"
echo "settle_g1_ns = $&settle_g1_ns"
echo "settle_hg_ns = $&settle_hg_ns"
echo "settle_g1_error_mv = $&shift_g1_mv"
echo "settle_hg_error_mv = $&shift_hg_mv"

* ---------------------------------------------------------------------------
* Output range
* ---------------------------------------------------------------------------
* Each copy fits a straight line to OUT against COL between fit_low and
* fit_high on a uniform time grid. The range ends where OUT leaves it by
* 1 mV, below the fit in the low copy and above it in the high copy.
tran 10n 36u
set ramp = $curplot

foreach copy low high
  setplot $ramp
  let fit_start = 0
  let fit_stop = 0
  meas tran fit_start when v(x{$copy}.out)=$&fit_low rise=1
  meas tran fit_stop when v(x{$copy}.out)=$&fit_high rise=1
  set start = "$&fit_start"
  set stop = "$&fit_stop"
  linearize v(x{$copy}.out) v(x{$copy}.col)
  let inside = (time ge $start) and (time le $stop)
  let weight = mean(inside)
  let col = v(x{$copy}.col)
  let out = v(x{$copy}.out)
  let col_mean = mean(col*inside)/weight
  let out_mean = mean(out*inside)/weight
  let slope = mean((col - col_mean)*(out - out_mean)*inside)/mean((col - col_mean)^2*inside)
  let deviation = abs(out - out_mean - slope*(col - col_mean))
  let middle = ($start + $stop)/2
  let below = deviation*(time lt middle)
  let above = deviation*(time gt middle)
  let edge_low = 0
  let edge_high = 0
  meas tran edge_low when below=1m fall=last
  meas tran edge_high when above=1m rise=1
  let low = 9
  let high = 0
  meas tran low find out at=$&edge_low
  meas tran high find out at=$&edge_high
  set low_{$copy} = "$&low"
  set high_{$copy} = "$&high"
  let gain = -slope
  set gain_{$copy} = "$&gain"
end
echo "range_gain = $gain_low"
echo "out_low_v = $low_low"
echo "out_high_v = $high_high"

* ---------------------------------------------------------------------------
* Feedback factor of the high-gain network
* ---------------------------------------------------------------------------
ac lin 1 10k 10k
let hg_feedback = mag(v(xprobe.x))
echo "hg_feedback = $&hg_feedback"
.endc
.end

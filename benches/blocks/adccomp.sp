ADC comparator from a DAC-like source: offset, delay, kickback and noise
* ---------------------------------------------------------------------------
* adccomp.sp    comparator offset, delay, kickback and noise
* ---------------------------------------------------------------------------

.param cm_level   = 1.6
.param dac_cap    = 2.8p
.param step       = 0.8m
.param ramp_span  = 8m
.param trip       = 0
.param gain_top   = 1
.param en_start   = 0
.csparam vddd_level = {vddd}
.csparam vdd_level  = {vdd}
.csparam t_first    = 212.5e-9
.csparam period     = 25e-9
.csparam ramp_first = 14
.csparam ramp_count = 40

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
* The supply nodes are avdd and dvdd, not vdd and vddd, because ngspice can
* lose a node named like a .param.
vavdd    avdd   0      {vdd}
vdvdd    dvdd   0      {vddd}
vvcm     vcm_s  0      {cm_level}
rvcm     vcm_s  vcm    10
cvcm     vcm    0      100p

* ---------------------------------------------------------------------------
* DAC-like source
* ---------------------------------------------------------------------------
* The array is 2.8 pF from the bottom plates (vdac) to TOP, so a kick stays
* on TOP as it does in the DAC. The top switch holds TOP at VCMADC from 20 ns
* to 185 ns and then opens for good. The bleeder gives TOP a DC path for the
* operating point of .noise and makes no noise itself.
.model swtop sw vt=0.6 vh=0.1 ron=100 roff=1e12
vtopsw   topsw  0      pwl(0 0 20n 0 21n 1.2 184n 1.2 185n 0)
stop     top    vcm    topsw  0      swtop
rbleed   top    vcm    1g     noisy=0
cdac     bottom top    {dac_cap}
rdac     vdac   bottom 10

* Decision k is taken at CLKC's rise, 212.5 ns + k 25 ns. Its level is set
* 1 ns after the previous CLKC fall, as the SAR logic moves a bit, and is
* given at TOP against VCMADC (gain_top is TOP's share of a vdac step).
* | k     | TOP - VCMADC        |
* |-------|---------------------|
* | 0     | -0.8 V              |
* | 1     | trip + 0.8 mV       |
* | 2     | +0.8 V              |
* | 3     | trip - 0.8 mV       |
* | 4, 5  | trip + and - 0.8 mV |
* | 6, 7  | trip + 0.8 mV       |
* | 8-13  | -10 mV, +10 mV, -0.1 V, +0.1 V, -0.4 V, +0.4 V |
* | 14-54 | a ramp over 8 mV    |
vseq     vdac   0      ac 1 pwl(0 0
+ 189n {0}                     190n {-0.8/gain_top}
+ 214n {-0.8/gain_top}         215n {(trip+step)/gain_top}
+ 239n {(trip+step)/gain_top}  240n {0.8/gain_top}
+ 264n {0.8/gain_top}          265n {(trip-step)/gain_top}
+ 289n {(trip-step)/gain_top}  290n {(trip+step)/gain_top}
+ 314n {(trip+step)/gain_top}  315n {(trip-step)/gain_top}
+ 339n {(trip-step)/gain_top}  340n {(trip+step)/gain_top}
+ 389n {(trip+step)/gain_top}  390n {-10m/gain_top}
+ 414n {-10m/gain_top}         415n {10m/gain_top}
+ 439n {10m/gain_top}          440n {-0.1/gain_top}
+ 464n {-0.1/gain_top}         465n {0.1/gain_top}
+ 489n {0.1/gain_top}          490n {-0.4/gain_top}
+ 514n {-0.4/gain_top}         515n {0.4/gain_top}
+ 539n {0.4/gain_top}          540n {-ramp_span/2}
+ 1564n {ramp_span/2})

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------
vclk     clk_s  0      pulse(0 {vddd} 211.5n 2n 2n 10.5n 25n)
rclk     clk_s  clkc   1k
ven      en_s   0      pwl(0 {en_start} 20n {en_start} 22n {vddd})
ren      en_s   en     1k

xcomp    top    vcm    clkc   en     q      dvdd   avdd   0      adccomp
cq       q      0      10f

.control
save v(top) v(vcm) v(q) v(vdac) i(vavdd) i(vdvdd)
let half = vddd_level/2

* ---------------------------------------------------------------------------
* Offset
* ---------------------------------------------------------------------------
* Each decision reads TOP 1 ns before CLKC's rise, ahead of the kick. The
* trip is halfway between the last low and the first high decision. A failed meas leaves
* its vector as it was, so each starts from a value that fails.
let t_ramp = t_first + ramp_first*period
let t_end = t_ramp + ramp_count*period
tran 50p $&t_end 0 0.5n
let diff = v(top) - v(vcm)
let flip = t_end
meas tran flip when v(q)=$&half rise=1 td=$&t_ramp
let index = floor((flip - t_first)/period)
let t_high = t_first + index*period - 1e-9
let t_low = t_high - period
let trip_high = 1
let trip_low = -1
meas tran trip_high find diff at=$&t_high
meas tran trip_low find diff at=$&t_low
let trip_v = (trip_high + trip_low)/2
let top_start = 0
let top_stop = 0
let t_start = t_ramp - 1e-9
let t_stop = t_end - period - 1e-9
meas tran top_start find v(top) at=$&t_start
meas tran top_stop find v(top) at=$&t_stop
meas tran dac_start find v(vdac) at=$&t_start
meas tran dac_stop find v(vdac) at=$&t_stop
let share = (top_stop - top_start)/(dac_stop - dac_start)
let offset_mv = trip_v*1e3
echo "offset_mv = $&offset_mv"
echo "top_share = $&share"
set share_text = "$&share"

* ---------------------------------------------------------------------------
* Delay, signs and kickback
* ---------------------------------------------------------------------------
* The same run around the trip
alterparam trip = $&trip_v
alterparam gain_top = $&share
reset
tran 50p 575n 0 0.5n

let delay_ns = 0
foreach k 1 4 6
  let t_clk = t_first + $k*period
  let t_q = t_clk + period
  meas tran t_q when v(q)=$&half rise=1 td=$&t_clk
  let d = (t_q - t_clk)*1e9
  echo "delay_rise_$k = $&d"
  if d > delay_ns
    let delay_ns = d
  end
end
foreach k 3 5
  let t_clk = t_first + $k*period
  let t_q = t_clk + period
  meas tran t_q when v(q)=$&half fall=1 td=$&t_clk
  let d = (t_q - t_clk)*1e9
  echo "delay_fall_$k = $&d"
  if d > delay_ns
    let delay_ns = d
  end
end
echo "delay_ns = $&delay_ns"

* Q just before the next decision, against the sign of each level
let sign_errors = 0
compose expected values 0 1 1 0 1 0 1 1 0 1 0 1 0 1
let k = 0
while k < 14
  let t_read = t_first + k*period + 24e-9
  let q_read = -1
  meas tran q_read find v(q) at=$&t_read
  if (q_read > half) ne (expected[k] > 0.5)
    let sign_errors = sign_errors + 1
  end
  let k = k + 1
end
echo "sign_errors = $&sign_errors"

* TOP after decision 6 against before it, with vdac still
let t_six = t_first + 6*period - 1e-9
let t_seven = t_six + period
let before = 0
let after = 1
meas tran before find v(top) at=$&t_six
meas tran after find v(top) at=$&t_seven
let kickback_mv = abs(after - before)*1e3
let t_six_end = t_six + 14e-9
let kick_low = 0
meas tran kick_low min v(top) from=$&t_six to=$&t_six_end
let kickback_peak_mv = abs(kick_low - before)*1e3
echo "kickback_mv = $&kickback_mv"
echo "kickback_peak_mv = $&kickback_peak_mv"

* supply power while converting
let power = -(i(vavdd)*vdd_level + i(vdvdd)*vddd_level)
let t_busy = t_first
let t_busy_end = t_first + 13*period
meas tran power_avg avg power from=$&t_busy to=$&t_busy_end
let power_uw = power_avg*1e6
echo "power_uw = $&power_uw"

* idle, EN and CLKC low
op
let idle_nw = -(i(vavdd)*vdd_level + i(vdvdd)*vddd_level)*1e9
echo "idle_nw = $&idle_nw"

* ---------------------------------------------------------------------------
* Noise
* ---------------------------------------------------------------------------
* Output noise of the preamplifier (pa - pb) with EN high and CLKC low,
* integrated over its whole band and referred to TOP by its gain at 1 MHz.
* The latch samples pa - pb, whose own bandwidth limits the noise. The
* latch's noise, divided by the preamplifier's gain, is left out.
alterparam en_start = $&vddd_level
reset
noise v(xcomp.pa, xcomp.pb) vseq dec 20 1k 100g
set noise_out = "$&onoise_total"
ac lin 1 1meg 1meg
let gain_1m = mag(v(xcomp.pa) - v(xcomp.pb))
let noise_uv = $noise_out/gain_1m*$share_text*1e6
echo "noise_uv = $&noise_uv"
.endc
.end

ADC DAC with its comparator: bit weights, settling and power-up
* ---------------------------------------------------------------------------
* adcdac.sp    DAC weights, settling and power-up
* ---------------------------------------------------------------------------

.param on       = 1
.param up_start = 1n
.param up_end   = 41n
.param dd_start = 1n
.param dd_end   = 41n
.csparam vdd_level  = {vdd}
.csparam vddd_level = {vddd}

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
* The supply nodes are avdd and dvdd, not vdd and vddd, because ngspice can
* lose a node named like a .param. Every supply starts at 0 V, because the
* operating point with VDD up failed at ss. VDD and the references ramp over
* up_start to up_end, VDDD over dd_start to dd_end. Each reference pin has an
* ammeter on the DAC side of its decoupling.
vavdd    avdd     0        pwl(0 0 {up_start} 0 {up_end} {vdd})
vdvdd    dvdd     0        pwl(0 0 {dd_start} 0 {dd_end} {vddd})

vrefp    refp_s   0        pwl(0 0 {up_start} 0 {up_end} 2.4)
rrefp    refp_s   refp     10
crefp    refp     0        100p
vmrefp   refp     refp_pin 0

vrefn    refn_s   0        pwl(0 0 {up_start} 0 {up_end} 0.8)
rrefn    refn_s   refn     10
crefn    refn     0        100p
vmrefn   refn     refn_pin 0

vvcm     vcm_s    0        pwl(0 0 {up_start} 0 {up_end} 1.6)
rvcm     vcm_s    vcm      10
cvcm     vcm      0        100p
vmvcm    vcm      vcm_pin  0

* AIN is the sum of each cycle's current into 10 ohm, and ramps to 2.0 V
* with VDD at power-up
rain     ain      0        10
iainup   0        ain      pwl(0 0 {up_start} 0 {up_end} {(1-on)*0.2})
vmain    ain      ain_pin  0

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------
* Every control is a Norton source, 1 kohm to ground, so that the cycles
* below add their pulses onto the same pins. Edges are 2 ns at VDDD.
rpark    park     0        1k
rsamp    samp     0        1k
rclkc    clkc     0        1k
rb0      b0       0        1k
rb1      b1       0        1k
rb2      b2       0        1k
rb3      b3       0        1k
rb4      b4       0        1k
rb5      b5       0        1k
rb6      b6       0        1k
rb7      b7       0        1k
rb8      b8       0        1k
rb9      b9       0        1k

* EN rises after the whole-array cycle, 88 ns before the first decision
ven      en_s     0        pwl(0 0 1190n 0 1192n {on*vddd})
ren      en_s     en       1k

* One bit alone. PARK from E-49 ns, SAMP from E-24 ns to E+1 ns with AIN at
* level, every bit at REFN from E+1 ns and BIT from E+26 ns to E+51 ns. TOP
* is read at E+12 ns and E+37 ns. A whole-array cycle takes PARK as its BIT.
* The comparator is powered down here, because its input capacitance changes
* over a large step on TOP while the SAR meets it only near VCMADC.
.subckt weigh PARK SAMP BIT AIN e=0 level=0.8
ipark    0  PARK  pulse(0 {on*vddd/1k} {e-50n} 2n 2n 23n 1)
isamp    0  SAMP  pulse(0 {on*vddd/1k} {e-25n} 2n 2n 23n 1)
ibit     0  BIT   pulse(0 {on*vddd/1k} {e+25n} 2n 2n 23n 1)
iain     0  AIN   pulse(0 {on*level/10} {e-55n} 1n 1n 98n 1)
.ends weigh

* The MSB trial with SAMP's fall at E+1 ns, and B9 back to REFN with B8 to
* REFP at E+41 ns. CLKC rises only at E+28.5 ns and falls with that edge, so
* TOP settles undisturbed for 26 ns and then for 30 ns.
.subckt trial PARK SAMP CLKC B9 B8 AIN e=0 level=0.8
ipark    0  PARK  pulse(0 {on*vddd/1k} {e-50n} 2n 2n 23n 1)
isamp    0  SAMP  pulse(0 {on*vddd/1k} {e-25n} 2n 2n 23n 1)
ib9      0  B9    pulse(0 {on*vddd/1k} {e} 2n 2n 38n 1)
ib8      0  B8    pulse(0 {on*vddd/1k} {e+40n} 2n 2n 33n 1)
iclk     0  CLKC  pulse(0 {on*vddd/1k} {e+27.5n} 2n 2n 10.5n 1)
iain     0  AIN   pulse(0 {on*level/10} {e-55n} 1n 1n 98n 1)
.ends trial

* Each bit k is sampled at 0.8 V + 0.8 V 2^k/1024, so its step takes TOP
* from half its weight below VCMADC to half above. The whole array is sampled
* at 1.2 V and stepped from REFN to VCMADC, 0.8 V, TOP again symmetric.
xw0      park samp b0   ain weigh e=150n  level={0.8+0.8*1/1024}
xw1      park samp b1   ain weigh e=250n  level={0.8+0.8*2/1024}
xw2      park samp b2   ain weigh e=350n  level={0.8+0.8*4/1024}
xw3      park samp b3   ain weigh e=450n  level={0.8+0.8*8/1024}
xw4      park samp b4   ain weigh e=550n  level={0.8+0.8*16/1024}
xw5      park samp b5   ain weigh e=650n  level={0.8+0.8*32/1024}
xw6      park samp b6   ain weigh e=750n  level={0.8+0.8*64/1024}
xw7      park samp b7   ain weigh e=850n  level={0.8+0.8*128/1024}
xw8      park samp b8   ain weigh e=950n  level={0.8+0.8*256/1024}
xw9      park samp b9   ain weigh e=1050n level={0.8+0.8*512/1024}
xwall    park samp park ain weigh e=1150n level=1.2

* the MSB trial from both ends of the input range
xtlow    park samp clkc b9 b8 ain trial e=1250n level=0.8
xthigh   park samp clkc b9 b8 ain trial e=1400n level=2.4

* ---------------------------------------------------------------------------
* DAC and comparator
* ---------------------------------------------------------------------------
xdac     ain_pin top refp_pin refn_pin vcm_pin samp park b0 b1 b2 b3 b4 b5 b6 b7 b8 b9
+        dvdd avdd 0 adcdac
xcomp    top vcm_pin clkc en q dvdd avdd 0 adccomp
cq       q        0        10f

* TOP floats whenever SAMP is low, and without a DC path the operating point
* failed even at 0 V. The bleeder moves TOP by under 0.01 LSB in a 25 ns bit.
rbleed   top      vcm_pin  1g noisy=0

.control
save v(top) v(samp) v(b8) v(b9) v(xdac.en) v(xdac.xb8.pgate) v(xdac.xb9.ngate)
save i(vavdd) i(vdvdd) i(vmrefp) i(vmrefn) i(vmvcm) i(vmain)
let half = vdd_level/2

* ---------------------------------------------------------------------------
* Weights
* ---------------------------------------------------------------------------
* w(k) is bit k's step in LSB of the whole array (its step over 512). A bit
* must weigh what the bits below it and the terminating unit weigh together,
* which the ADC needs at the bit's carry. The terminating unit weighs 1024
* less the sum of the bits. A failed meas leaves its vector as it was, so
* each starts from a value that fails.
tran 0.1n 1480n 0 0.5n

let steps = vector(11)
let k = 0
while k < 11
  let t_pre = 150e-9 + k*100e-9 + 12e-9
  let t_post = t_pre + 25e-9
  let top_pre = 0
  let top_post = 1
  meas tran top_pre find v(top) at=$&t_pre
  meas tran top_post find v(top) at=$&t_post
  let steps[k] = top_post - top_pre
  let k = k + 1
end
let lsb = steps[10]/512
let weights = steps[0,9]/lsb
let unit_term = 1024 - mean(weights)*10
let below = unit_term
let weight_error_lsb = 0
let gain_error_lsb = 0
let k = 0
while k < 10
  let carry = abs(weights[k] - below)
  let whole = abs(weights[k] - 2^k)
  let weight = weights[k]
  echo "weight_b$&k = $&weight"
  if carry > weight_error_lsb
    let weight_error_lsb = carry
  end
  if whole > gain_error_lsb
    let gain_error_lsb = whole
  end
  let below = below + weights[k]
  let k = k + 1
end
let lsb_uv = lsb*1e6
echo "lsb_top_uv = $&lsb_uv"
echo "weight_terminating = $&unit_term"
echo "weight_error_lsb = $&weight_error_lsb"
echo "weight_whole_error_lsb = $&gain_error_lsb"

* ---------------------------------------------------------------------------
* Settling and driver delay
* ---------------------------------------------------------------------------
* Each edge's final value is TOP at the end of its quiet window. The time is
* the last crossing of 0.6 mV from it, after the edge at the pins.
let settle_ns = 0
foreach edge 1251 1291 1401 1441
  let t_edge = $edge*1e-9
  let t_final = t_edge + 26e-9
  if $edge = 1291
    let t_final = t_edge + 30e-9
  end
  if $edge = 1441
    let t_final = t_edge + 30e-9
  end
  let final = 0
  meas tran final find v(top) at=$&t_final
  let error = abs(v(top) - final)
  let t_last = t_final
  meas tran t_last when error=0.6m cross=last from=$&t_edge to=$&t_final
  let settle = (t_last - t_edge)*1e9
  echo "settle_$edge = $&settle"
  if settle > settle_ns
    let settle_ns = settle
  end
end
echo "settle_ns = $&settle_ns"

* SAMP's fall to the reference switches' enable, and B8's rise to its REFP
* switch gate, at the MSB trial from 0.8 V
let t_enable = 1
let t_gate = 1
meas tran t_enable when v(xdac.en)=$&half rise=1 td=1251n
meas tran t_gate when v(xdac.xb8.pgate)=$&half fall=1 td=1291n
let samp_delay_ns = (t_enable - 1251e-9)*1e9
let driver_delay_ns = (t_gate - 1291e-9)*1e9
echo "samp_delay_ns = $&samp_delay_ns"
echo "driver_delay_ns = $&driver_delay_ns"

* supply power over the weight cycles
let power = -(i(vavdd)*vdd_level + i(vdvdd)*vddd_level)
meas tran power_avg avg power from=100n to=1200n
let power_uw = power_avg*1e6
echo "power_uw = $&power_uw"

* ---------------------------------------------------------------------------
* Power-up
* ---------------------------------------------------------------------------
* Every input low, VDD and the references up before VDDD. The largest
* current at any of REFP, REFN, VCMADC and AIN bounds the current between
* them.
alterparam on = 0
alterparam up_start = 1u
alterparam up_end = 11u
alterparam dd_start = 20u
alterparam dd_end = 30u
reset
tran 10n 32u 0 50n
let powerup_ref_ua = 0
foreach pin vmrefp vmrefn vmvcm vmain
  let peak = vecmax(abs(i($pin)))*1e6
  echo "powerup_$pin = $&peak"
  if peak > powerup_ref_ua
    let powerup_ref_ua = peak
  end
end
echo "powerup_ref_ua = $&powerup_ref_ua"
.endc
.end

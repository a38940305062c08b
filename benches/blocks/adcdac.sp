ADC DAC with its comparator: bit weights
* ---------------------------------------------------------------------------
* adcdac.sp    DAC bit weights
* ---------------------------------------------------------------------------

.csparam vdd_level  = {vdd}
.csparam vddd_level = {vddd}

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
* The supply nodes are avdd and dvdd, not vdd and vddd, because ngspice can
* lose a node named like a .param. Every supply starts at 0 V and ramps over
* 40 ns from 1 ns, because the operating point with VDD up failed at ss. Each
* reference pin has an ammeter on the DAC side of its decoupling. Settling
* is in adcdacsettle.sp and power-up in adcdacup.sp.
vavdd    avdd     0        pwl(0 0 1n 0 41n {vdd})
vdvdd    dvdd     0        pwl(0 0 1n 0 41n {vddd})

vrefp    refp_s   0        pwl(0 0 1n 0 41n 2.4)
rrefp    refp_s   refp     10
crefp    refp     0        100p
vmrefp   refp     refp_pin 0

vrefn    refn_s   0        pwl(0 0 1n 0 41n 0.8)
rrefn    refn_s   refn     10
crefn    refn     0        100p
vmrefn   refn     refn_pin 0

vvcm     vcm_s    0        pwl(0 0 1n 0 41n 1.6)
rvcm     vcm_s    vcm      10
cvcm     vcm      0        100p
vmvcm    vcm      vcm_pin  0

* AIN is the sum of each cycle's current into 10 ohm
rain     ain      0        10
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

* EN held low, comparator off
ren      en       0        1k

* One bit alone. PARK from E-49 ns, SAMP from E-24 ns to E+1 ns with AIN at
* level, every bit at REFN from E+1 ns and BIT from E+26 ns to E+51 ns. TOP
* is read at E+12 ns and E+37 ns. A whole-array cycle takes PARK as its BIT.
* The comparator is powered down here, because its input capacitance changes
* over a large step on TOP while the SAR meets it only near VCMADC.
.subckt weigh PARK SAMP BIT AIN e=0 level=0.8
ipark    0  PARK  pulse(0 {vddd/1k} {e-50n} 2n 2n 23n 1)
isamp    0  SAMP  pulse(0 {vddd/1k} {e-25n} 2n 2n 23n 1)
ibit     0  BIT   pulse(0 {vddd/1k} {e+25n} 2n 2n 23n 1)
iain     0  AIN   pulse(0 {level/10} {e-55n} 1n 1n 98n 1)
.ends weigh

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
save v(top)
save i(vavdd) i(vdvdd)

* ---------------------------------------------------------------------------
* Weights
* ---------------------------------------------------------------------------
* w(k) is bit k's step in LSB of the whole array (its step over 512). A bit
* must weigh what the bits below it and the terminating unit weigh together,
* which the ADC needs at the bit's carry. The terminating unit weighs 1024
* less the sum of the bits. A failed meas leaves its vector as it was, so
* each starts from a value that fails.
* The default charge tolerance and the 0.5 ns largest step are kept. At a
* charge tolerance of 1e-11 C the run took half as long, but the step
* collapsed at REFP on a clock edge at ss and with one unit missing.
tran 0.1n 1200n 0 0.5n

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

* supply power over the weight cycles
let power = -(i(vavdd)*vdd_level + i(vdvdd)*vddd_level)
meas tran power_avg avg power from=100n to=1200n
let power_uw = power_avg*1e6
echo "power_uw = $&power_uw"
.endc
.end

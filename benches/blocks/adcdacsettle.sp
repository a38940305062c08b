ADC DAC with its comparator: settling of the MSB trial
* ---------------------------------------------------------------------------
* adcdacsettle.sp    DAC settling and driver delays
* ---------------------------------------------------------------------------

.csparam vdd_level  = {vdd}

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
* The supply nodes are avdd and dvdd, not vdd and vddd, because ngspice can
* lose a node named like a .param. Every supply starts at 0 V and ramps over
* 40 ns from 1 ns, because the operating point with VDD up failed at ss. Each
* reference pin has an ammeter on the DAC side of its decoupling.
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

* EN rises 88 ns before the first decision
ven      en_s     0        pwl(0 0 90n 0 92n {vddd})
ren      en_s     en       1k

* The MSB trial with SAMP's fall at E+1 ns, and B9 back to REFN with B8 to
* REFP at E+41 ns. CLKC rises only at E+28.5 ns and falls with that edge, so
* TOP settles undisturbed for 26 ns and then for 30 ns.
.subckt trial PARK SAMP CLKC B9 B8 AIN e=0 level=0.8
ipark    0  PARK  pulse(0 {vddd/1k} {e-50n} 2n 2n 23n 1)
isamp    0  SAMP  pulse(0 {vddd/1k} {e-25n} 2n 2n 23n 1)
ib9      0  B9    pulse(0 {vddd/1k} {e} 2n 2n 38n 1)
ib8      0  B8    pulse(0 {vddd/1k} {e+40n} 2n 2n 33n 1)
iclk     0  CLKC  pulse(0 {vddd/1k} {e+27.5n} 2n 2n 10.5n 1)
iain     0  AIN   pulse(0 {level/10} {e-55n} 1n 1n 98n 1)
.ends trial

* the MSB trial from both ends of the input range
xtlow    park samp clkc b9 b8 ain trial e=150n level=0.8
xthigh   park samp clkc b9 b8 ain trial e=300n level=2.4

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
save v(top) v(xdac.en) v(xdac.xb8.pgate)
let half = vdd_level/2

tran 0.1n 380n 0 0.5n

* ---------------------------------------------------------------------------
* Settling and driver delay
* ---------------------------------------------------------------------------
* Each edge's final value is TOP at the end of its quiet window. The time is
* the last crossing of 0.6 mV from it, after the edge at the pins.
let settle_ns = 0
foreach edge 151 191 301 341
  let t_edge = $edge*1e-9
  let t_final = t_edge + 26e-9
  if $edge = 191
    let t_final = t_edge + 30e-9
  end
  if $edge = 341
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
meas tran t_enable when v(xdac.en)=$&half rise=1 td=151n
meas tran t_gate when v(xdac.xb8.pgate)=$&half fall=1 td=191n
let samp_delay_ns = (t_enable - 151e-9)*1e9
let driver_delay_ns = (t_gate - 191e-9)*1e9
echo "samp_delay_ns = $&samp_delay_ns"
echo "driver_delay_ns = $&driver_delay_ns"
.endc
.end

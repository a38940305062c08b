ADC DAC with its comparator: bit weights
* ---------------------------------------------------------------------------
* adcdac.sp    DAC bit weights
* ---------------------------------------------------------------------------
* The bench runs as runs side by side (dumrdr/dacbench.py), each weighing a
* share of the 11 cycles below (parameters first and cycles) and printing
* each TOP step and the supplies' energy. The command joins the steps into
* the weights. With first = 0 and cycles = 11 it is every cycle in one run.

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
* Cycle k (10 for the whole array) runs with E at 150 ns + (k - first) 100 ns
* if it is one of the run's cycles, and at 1 s, after the run, if not.
.param first  = 0
.param cycles = 11
.func edge(k) {k < first ? 1 : k >= first + cycles ? 1 : 150n + 100n*(k - first)}

xw0      park samp b0   ain weigh e={edge(0)}  level={0.8+0.8*1/1024}
xw1      park samp b1   ain weigh e={edge(1)}  level={0.8+0.8*2/1024}
xw2      park samp b2   ain weigh e={edge(2)}  level={0.8+0.8*4/1024}
xw3      park samp b3   ain weigh e={edge(3)}  level={0.8+0.8*8/1024}
xw4      park samp b4   ain weigh e={edge(4)}  level={0.8+0.8*16/1024}
xw5      park samp b5   ain weigh e={edge(5)}  level={0.8+0.8*32/1024}
xw6      park samp b6   ain weigh e={edge(6)}  level={0.8+0.8*64/1024}
xw7      park samp b7   ain weigh e={edge(7)}  level={0.8+0.8*128/1024}
xw8      park samp b8   ain weigh e={edge(8)}  level={0.8+0.8*256/1024}
xw9      park samp b9   ain weigh e={edge(9)}  level={0.8+0.8*512/1024}
xwall    park samp park ain weigh e={edge(10)} level=1.2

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

.csparam cycle_first = {first}
.csparam cycle_count = {cycles}

.control
save v(top)
save i(vavdd) i(vdvdd)
set numdgt=12

* ---------------------------------------------------------------------------
* Steps
* ---------------------------------------------------------------------------
* step_k is TOP's step in cycle k, from 12 ns after E to 25 ns later. The
* command takes w(k), bit k's weight in LSB of the whole array, as its step
* over step_10/512. A bit must weigh what the bits below it and the
* terminating unit weigh together, which the ADC needs at the bit's carry,
* and the terminating unit weighs 1024 less the sum of the bits.
* The default charge tolerance and the 0.5 ns largest step are kept. At a
* charge tolerance of 1e-11 C the run took half as long, but the step
* collapsed at REFP on a clock edge at ss and with one unit missing. KLU
* stopped with a time step too small at VCMADC's ammeter at 147 ns.
let stop = 100n*(cycle_count + 1)
tran 0.1n $&stop 0 0.5n

let k = 0
while k < cycle_count
  let cycle = cycle_first + k
  let t_pre = 150e-9 + k*100e-9 + 12e-9
  let t_post = t_pre + 25e-9
  meas tran top_pre find v(top) at=$&t_pre
  meas tran top_post find v(top) at=$&t_post
  let step_$&cycle = top_post - top_pre
  print step_$&cycle
  let k = k + 1
end

* supplies' energy over the run's cycles, each from 50 ns before its E
let power = -(i(vavdd)*vdd_level + i(vdvdd)*vddd_level)
meas tran energy integ power from=100n to=$&stop
print energy
.endc
.end

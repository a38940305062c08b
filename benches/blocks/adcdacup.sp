ADC DAC with its comparator at power-up, VDD before VDDD
* ---------------------------------------------------------------------------
* adcdacup.sp    DAC reference currents at power-up
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
* The supply nodes are avdd and dvdd, not vdd and vddd, because ngspice can
* lose a node named like a .param. VDD, the references and AIN ramp over 10 us
* from 1 us, VDDD over 10 us from 20 us. The ramps stay 10 us long, because
* the peak current scales with their slope. Each reference pin has an ammeter
* on the DAC side of its decoupling.
vavdd    avdd     0        pwl(0 0 1u 0 11u {vdd})
vdvdd    dvdd     0        pwl(0 0 20u 0 30u {vddd})

vrefp    refp_s   0        pwl(0 0 1u 0 11u 2.4)
rrefp    refp_s   refp     10
crefp    refp     0        100p
vmrefp   refp     refp_pin 0

vrefn    refn_s   0        pwl(0 0 1u 0 11u 0.8)
rrefn    refn_s   refn     10
crefn    refn     0        100p
vmrefn   refn     refn_pin 0

vvcm     vcm_s    0        pwl(0 0 1u 0 11u 1.6)
rvcm     vcm_s    vcm      10
cvcm     vcm      0        100p
vmvcm    vcm      vcm_pin  0

* AIN is a 200 mA ramp into 10 ohm, so it reaches 2.0 V with VDD
rain     ain      0        10
iainup   0        ain      pwl(0 0 1u 0 11u 0.2)
vmain    ain      ain_pin  0

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------
* Every control input and EN is held low through 1 kohm. No pulse source is
* placed, because a pulse's corners are breakpoints even at zero amplitude.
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
ren      en       0        1k

* ---------------------------------------------------------------------------
* DAC and comparator
* ---------------------------------------------------------------------------
xdac     ain_pin top refp_pin refn_pin vcm_pin samp park b0 b1 b2 b3 b4 b5 b6 b7 b8 b9
+        dvdd avdd 0 adcdac
xcomp    top vcm_pin clkc en q dvdd avdd 0 adccomp
cq       q        0        10f

* TOP has no DC path while SAMP is low, so a bleeder holds it for the
* operating point
rbleed   top      vcm_pin  1g noisy=0

.control
save i(vmrefp) i(vmrefn) i(vmvcm) i(vmain)

* ---------------------------------------------------------------------------
* Reference currents
* ---------------------------------------------------------------------------
* The largest current at any of REFP, REFN, VCMADC and AIN bounds the current
* between them.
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

model adcarray: top-plate attenuation of the ADC's capacitor array
* ---------------------------------------------------------------------------
* adcarray.sp    array step from REFN to REFP on every bit
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

.param vddd_level = 1.2

vsupply  avdd  0  pwl(0 0 1n 0 41n {vdd})
vlogic   dvdd  0  pwl(0 0 1n 0 41n {vddd_level})

* references and input, 10 ohm with 100 pF as in the adc bench. Every
* source rises from 0 V, because the operating point with VDD up failed at ss.
vrefp    refp_s  0  pwl(0 0 1n 0 41n 2.4)
rrefp    refp_s  refp  10
crefp    refp    0  100p
vrefn    refn_s  0  pwl(0 0 1n 0 41n 0.8)
rrefn    refn_s  refn  10
crefn    refn    0  100p
vcm      cm_s    0  pwl(0 0 1n 0 41n 1.6)
rcm      cm_s    cm  10
ccm      cm      0  100p
vain     ain_s   0  pwl(0 0 1n 0 41n 1.6)
rain     ain_s   ain  10

* park, sample at 1.6 V, every bit to REFN and then to REFP
vpark    park_s  0  pwl(0 0 1n 0 41n {vddd_level} 90n {vddd_level} 92n 0)
rpark    park_s  park  1k
vsamp    samp_s  0  pwl(0 0 100n 0 102n {vddd_level} 140n {vddd_level} 142n 0)
rsamp    samp_s  samp  1k
vbits    bits_s  0  pwl(0 0 240n 0 242n {vddd_level})
rbits    bits_s  bits  1k

xdac     ain top refp refn cm samp park bits bits bits bits bits bits bits bits bits bits dvdd avdd 0  adcdac
ctop     top 0 30f

* DC path of the floating top plate
rbleed   top cm 1g

.control
set noaskquit
tran 0.1n 360n 0 1n uic
meas tran top_low find v(top) at=235n
meas tran top_high find v(top) at=355n
let attenuation = (top_high - top_low)/(1.6*1023/1024)
echo "attenuation = $&attenuation"
.endc

.end

model stage: lin-log and dual-gain reads of the sampling stage
* ---------------------------------------------------------------------------
* stage.sp    double sampling of two column levels in each mode
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

.param vcm_level  = 1.0
.param vcml_level = 2.2
.param s2_level   = 0.5
.param s1_high    = 1.1
.param s1_low     = 0.8
.param s2_linear  = 1.3
.param lin_step   = 0.2
.csparam swing_in = {s1_high - s1_low}
.csparam diff_in  = {s1_high - s2_level}
.csparam vcm_cs   = {vcm_level}
.csparam step_in  = {lin_step}

* ---------------------------------------------------------------------------
* Stage with its column line and next stage
* ---------------------------------------------------------------------------
* COL sits at S1, slews to S2 from 2.5 us over 0.4 us and holds there, with
* the phases of a readout row.

.subckt stage VDD LIN LINB PHIN PHINB PHIR PHIRB PHIC PHICB PHIK PHIKB PHIA PHIAB PHIX PHIXB s1=1.0 s2=0.5
xs     col x OUT VCM VCML LIN LINB PHIN PHINB PHIR PHIRB PHIC PHICB PHIK PHIKB PHIA PHIAB PHIX PHIXB VDD 0 dssample
xota   VCM x OUT ibota VDD 0 dsota

vcol   col_s 0 pwl(0 {s1} 2.5u {s1} 2.9u {s2} 10u {s2})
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

vdd    vdd 0 {vdd}

* lin-log row: PHIK with PHIC, PHIX with PHIA
vphin  phin_s  0 pwl(0 {vdd} 4.9u {vdd} 4.903u 0)
vphinb phinb_s 0 pwl(0 0 4.9u 0 4.903u {vdd})
vphir  phir_s  0 pwl(0 {vdd} 2.4u {vdd} 2.403u 0)
vphirb phirb_s 0 pwl(0 0 2.4u 0 2.403u {vdd})
vphic  phic_s  0 pwl(0 {vdd} 2.4u {vdd} 2.403u 0)
vphicb phicb_s 0 pwl(0 0 2.4u 0 2.403u {vdd})
vphia  phia_s  0 pwl(0 0 2.45u 0 2.453u {vdd})
vphiab phiab_s 0 pwl(0 {vdd} 2.45u {vdd} 2.453u 0)

* linear row: HG read until 6.9 us, C2X moved onto OUT at 6.95 us
vphik  phik_s  0 pwl(0 {vdd} 6.9u {vdd} 6.903u 0)
vphikb phikb_s 0 pwl(0 0 6.9u 0 6.903u {vdd})
vphix  phix_s  0 pwl(0 0 6.95u 0 6.953u {vdd})
vphixb phixb_s 0 pwl(0 {vdd} 6.95u {vdd} 6.953u 0)

* LIN is static: high for the linear pair, low for the lin-log pair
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
rphik  phik_s  phik  1k
rphikb phikb_s phikb 1k
rphix  phix_s  phix  1k
rphixb phixb_s phixb 1k
rlin   on_s    lin   1k
rlinb  off_s   linb  1k
rlog   off_s   lin_off  1k
rlogb  on_s    linb_off 1k

cphin  phin  0 50f
cphinb phinb 0 50f
cphir  phir  0 50f
cphirb phirb 0 50f
cphic  phic  0 50f
cphicb phicb 0 50f
cphia  phia  0 50f
cphiab phiab 0 50f
cphik  phik  0 50f
cphikb phikb 0 50f
cphix  phix  0 50f
cphixb phixb 0 50f

* lin-log pair
xhigh  vdd lin_off linb_off phin phinb phir phirb phic phicb phic phicb phia phiab phia phiab stage s1={s1_high} s2={s2_level}
xlow   vdd lin_off linb_off phin phinb phir phirb phic phicb phic phicb phia phiab phia phiab stage s1={s1_low}  s2={s2_level}

* linear pair, S1 - S2 of 0 and -lin_step from the reset level's column
xdark  vdd lin linb phin phinb phir phirb phic phicb phik phikb phia phiab phix phixb stage s1={s2_linear} s2={s2_linear}
xlight vdd lin linb phin phinb phir phirb phic phicb phik phikb phia phiab phix phixb stage s1={s2_linear - lin_step} s2={s2_linear}

.control
set noaskquit
save v(xhigh.out) v(xlow.out) v(xdark.out) v(xlight.out)
* largest step 10 ns
tran 2n 10u 0 10n

meas tran out_high_v find v(xhigh.out) at=9u
meas tran out_low_v  find v(xlow.out)  at=9u
let stage_gain_sim = (out_high_v - out_low_v)/swing_in
let stage_offset_v = out_high_v - vcm_cs - stage_gain_sim*diff_in
print stage_gain_sim stage_offset_v

meas tran dark_hg_v  find v(xdark.out)  at=6.8u
meas tran light_hg_v find v(xlight.out) at=6.8u
meas tran dark_lg_v  find v(xdark.out)  at=9.5u
meas tran light_lg_v find v(xlight.out) at=9.5u
let stage_gain_hg_sim = (dark_hg_v - light_hg_v)/step_in
let stage_gain_lg_sim = (dark_lg_v - light_lg_v)/step_in
print dark_hg_v dark_lg_v stage_gain_hg_sim stage_gain_lg_sim
.endc

.end

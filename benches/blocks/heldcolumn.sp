Held column OTA against its Thevenin equivalent on one readout path
* ---------------------------------------------------------------------------
* heldcolumn.sp    held column OTA against its Thevenin equivalent
* ---------------------------------------------------------------------------

.include ../../cells/colmux.sp

.param vcm       = 1.0
.param t_connect = 1.5u
.param t_sample  = {t_connect + 562.5n}
.param t_pair    = {t_sample - 262.5n}
.param t_samp    = {t_sample - 25n}
.param level_low  = 0.851
.param level_high = 2.3615
.csparam t_connect_cs = {t_connect}
.csparam t_sample_cs  = {t_sample}

* ---------------------------------------------------------------------------
* Held column and its equivalent
* ---------------------------------------------------------------------------
* held is the sampling-stage OTA in its lin-log hold state: C2 from OUT to
* X and C1 from X to the column side, 1 pF each. X is reset to VCM until
* 0.8 us, and the column side then steps down by the level's distance from
* VCM, so OUT rises to the level. heldsource must stay a copy of the one in
* benches/adc.sp.

.subckt held OUT VDD VSS params: level=1.5
xota    vcm x OUT ibota VDD VSS  dsota
c1      x col 1p
c2      x OUT 1p
cwire   OUT VSS 100f

xreset  x hold OUT VSS  sg13_hv_nmos w=1u l=0.45u
vhold   hold 0 pwl(0 0 0.1u 0 0.5u {vdd} 0.8u {vdd} 0.802u 0)
vcol    col_s 0 pwl(0 {vcm} 0.9u {vcm} 1.0u {2*vcm - level})
rcol    col_s col 1k

vvcm    vcm_s 0 pwl(0 0 0.5u {vcm})
rvcm    vcm_s vcm 100
ibias   VDD ibota pwl(0 0 0.5u 5u)
rbias   VDD ibota 100meg
.ends held

.subckt heldsource OUT params: level=1.5
vlevel  source 0 pwl(0 0 0.1u 0 0.4u {level})
rout    source OUT 49.2k
cout    OUT 0 0.6p
.ends heldsource

* ---------------------------------------------------------------------------
* One readout path
* ---------------------------------------------------------------------------
* The column connects to a bus left at the far end of the range, the bus
* pair then hands it a buffer input left there too, and 25 ns before the
* sample ends the array's 2.8 pF, parked at the same far level, lands on
* the buffer's output.

.subckt path OUT SEL EVEN SAMP ON IBADC VDDD VDD VSS params: far=1.6
xcolumn OUT  bus  SEL  VDDD VDD VSS colmux_switch
cbus    bus  VSS  75f
xpair   bus  BUS  EVEN VDDD VDD VSS colmux_switch
cinput  BUS  VSS  75f
xbuf    BUS  AIN  IBADC ON VDDD VDD VSS adcbuf

vfar    far_s 0 pwl(0 0 0.5u {far})
sbus    far_s bus  free 0 switch
sinput  far_s BUS  free 0 switch
vfree   free 0 pwl(0 1 {t_connect - 5n} 1 {t_connect - 4n} 0)

spark   far_s plate VSS SAMP parked
cplate  plate VSS 2.8p
sarray  plate AIN SAMP VSS switch
.model switch sw (vt=0.6  vh=0.1 ron=100 roff=1e12)
.model parked sw (vt=-0.6 vh=0.1 ron=100 roff=1e12)
.ends path

* ---------------------------------------------------------------------------
* Supplies, bias and controls
* ---------------------------------------------------------------------------
vdd     vdd     0  pwl(0 0 0.5u {vdd})
vddd    vddd    0  pwl(0 0 0.5u 0 0.7u {vddd})
vsel    sel_s   0  pwl(0 0 {t_connect} 0 {t_connect + 1n} {vddd})
rsel    sel_s   sel  1k
veven   even_s  0  pwl(0 0 {t_pair} 0 {t_pair + 1n} {vddd})
reven   even_s  even  1k
von     on_s    0  pwl(0 0 1.0u 0 1.001u {vddd})
ron     on_s    on  1k
vsamp   samp    0  pwl(0 0 {t_samp} 0 {t_samp + 1n} 1.2 {t_sample} 1.2 {t_sample + 1n} 0)

ibadc1  vdd  ibadc1  pwl(0 0 0.5u 5u)
ibadc2  vdd  ibadc2  pwl(0 0 0.5u 5u)
ibadc3  vdd  ibadc3  pwl(0 0 0.5u 5u)
ibadc4  vdd  ibadc4  pwl(0 0 0.5u 5u)

* low level on a high bus, high level on a low bus
xheldlow    outlow    vdd 0  held        level={level_low}
xsourcelow  eqlow            heldsource  level={level_low}
xheldhigh   outhigh   vdd 0  held        level={level_high}
xsourcehigh eqhigh           heldsource  level={level_high}

xpath1  outlow   sel even samp on ibadc1 vddd vdd 0  path far=2.4
xpath2  eqlow    sel even samp on ibadc2 vddd vdd 0  path far=2.4
xpath3  outhigh  sel even samp on ibadc3 vddd vdd 0  path far=0.8
xpath4  eqhigh   sel even samp on ibadc4 vddd vdd 0  path far=0.8

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* Each OUT and AIN is compared with its own level just before the select
* rises, so the columns' static error cancels and only the response to the
* path's charge is left.

.control
set noaskquit
save v(outlow) v(eqlow) v(outhigh) v(eqhigh)
+ v(xpath1.ain) v(xpath2.ain) v(xpath3.ain) v(xpath4.ain)
tran 0.1n 2.1u 0 1n uic

let before = t_connect_cs - 1n
let after  = t_sample_cs

meas tran out1_before find v(outlow)  at=$&before
meas tran out2_before find v(eqlow)   at=$&before
meas tran out3_before find v(outhigh) at=$&before
meas tran out4_before find v(eqhigh)  at=$&before
meas tran out1_after  find v(outlow)  at=$&after
meas tran out2_after  find v(eqlow)   at=$&after
meas tran out3_after  find v(outhigh) at=$&after
meas tran out4_after  find v(eqhigh)  at=$&after
meas tran ain1_after  find v(xpath1.ain) at=$&after
meas tran ain2_after  find v(xpath2.ain) at=$&after
meas tran ain3_after  find v(xpath3.ain) at=$&after
meas tran ain4_after  find v(xpath4.ain) at=$&after

let settle_low      = 1e6 * (out1_after - out1_before)
let settle_high     = 1e6 * (out3_after - out3_before)
let out_error_low   = 1e6 * abs((out1_after - out1_before) - (out2_after - out2_before))
let out_error_high  = 1e6 * abs((out3_after - out3_before) - (out4_after - out4_before))
let ain_error_low   = 1e6 * abs((ain1_after - out1_before) - (ain2_after - out2_before))
let ain_error_high  = 1e6 * abs((ain3_after - out3_before) - (ain4_after - out4_before))
let out_error = out_error_low
if out_error_high > out_error
  let out_error = out_error_high
end
let ain_error = ain_error_low
if ain_error_high > ain_error
  let ain_error = ain_error_high
end

echo "held_settle_low_uv = $&settle_low"
echo "held_settle_high_uv = $&settle_high"
echo "out_error_low_uv = $&out_error_low"
echo "out_error_high_uv = $&out_error_high"
echo "ain_error_low_uv = $&ain_error_low"
echo "ain_error_high_uv = $&ain_error_high"
echo "out_error_uv = $&out_error"
echo "ain_error_uv = $&ain_error"
.endc

.end

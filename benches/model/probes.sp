model probes: stage capacitors, OTA gain and output range
* ---------------------------------------------------------------------------
* probes.sp    small-signal and DC probes of the sampling stage
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

.param vcm_level  = 1.0
.param vcml_level = 2.2

vdd    vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Capacitor probes
* ---------------------------------------------------------------------------
* Stages held in amplify, their COL, X, OUT and references on sources. The
* current into X gives C1 with COL driven, and C2, C2H or C2X with OUT
* driven, as the plates that PHIA and PHIX put on OUT.

.subckt probe COL OUT LIN PHIC PHIK PHIA PHIX VDD
xs     COL x OUT vcm vcml LIN lin_b on off off on PHIC phic_b PHIK phik_b PHIA phia_b PHIX phix_b VDD 0 dssample
vx     x      0 {vcm_level}
vvcm   vcm    0 {vcm_level}
vvcml  vcml   0 {vcml_level}
von    on     0 {vdd}
voff   off    0 0
elinb  lin_b  0 VDD LIN 1
ephicb phic_b 0 VDD PHIC 1
ephikb phik_b 0 VDD PHIK 1
ephiab phia_b 0 VDD PHIA 1
ephixb phix_b 0 VDD PHIX 1
.ends probe

vpon   pon   0 {vdd}
vpoff  poff  0 0
vpcol  pcol  0 {vcm_level}
vc1col c1col 0 dc {vcm_level} ac 1
vc2out c2out 0 dc {vcm_level} ac 1
vc2hou c2hout 0 dc {vcml_level} ac 1
vc2xou c2xout 0 dc {vcml_level} ac 1
xc1    c1col pcol   poff poff poff pon  pon  vdd probe
xc2    pcol  c2out  poff poff poff pon  pon  vdd probe
xc2h   pcol  c2hout pon  poff pon  pon  poff vdd probe
xc2x   pcol  c2xout pon  pon  poff poff pon  vdd probe

* The high-gain network on its OTA, X driven through 1 uF, for the load that
* the OTA's input and X's own parasitics add to C1 + C2H + C2X. The inductor
* sets X at DC and reads as -0.25 fF at 10 Hz.
xsin   pcol  x_in out_in vcm_in vcml_in pon poff pon poff poff pon poff pon pon poff pon poff poff pon vdd 0 dssample
xotain vcm_in x_in out_in ib_in vdd 0 dsota
vvcmin vcm_in 0 {vcm_level}
vvclin vcml_in 0 {vcml_level}
voutin out_in 0 {vcm_level}
lxin   x_in vcm_in 1t
cdrvin drv_in x_in 1u
vdrvin drv_in 0 dc 0 ac 1
ib_in  vdd ib_in 5u
rb_in  vdd ib_in 100meg

* ---------------------------------------------------------------------------
* OTA open loop
* ---------------------------------------------------------------------------
* The inductor closes the loop at DC only, and the capacitor grounds INN at
* every frequency of interest.

xopen  inp_o inn_o out_o ib_o vdd 0 dsota
vinp_o inp_o 0 dc {vcm_level} ac 1
lfb_o  out_o inn_o 1g
cfb_o  inn_o 0 1
ib_o   vdd ib_o 5u
rb_o   vdd ib_o 100meg
cout_o out_o 0 1p

* ---------------------------------------------------------------------------
* Output range, low end
* ---------------------------------------------------------------------------
* Two equal resistors make OUT = 2 VCM - vin, the stage at gain 1. They are
* far above the OTA's output resistance, so they leave its gain alone. The
* range ends where OUT leaves that line by 1 mV, counted from OUT at VCM.

xrange vcm_r inn_r out_r ib_r vdd 0 dsota
vvcm_r vcm_r 0 {vcm_level}
vin_r  in_r  0 {vcm_level}
rin_r  in_r  inn_r 1t
rfb_r  out_r inn_r 1t
ib_r   vdd ib_r 5u
rb_r   vdd ib_r 100meg
cout_r out_r 0 1p

.control
set noaskquit
save v(out_o) v(out_r) v(in_r)
save i(v.xc1.vx) i(v.xc2.vx) i(v.xc2h.vx) i(v.xc2x.vx) i(vdrvin)
ac lin 1 10 10
let c1_f  = abs(imag(i(v.xc1.vx)))/(2*pi*10)
let c2_f  = abs(imag(i(v.xc2.vx)))/(2*pi*10)
let c2h_f = abs(imag(i(v.xc2h.vx)))/(2*pi*10)
let c2x_f = abs(imag(i(v.xc2x.vx)))/(2*pi*10)
let x_total_f = abs(imag(i(vdrvin)))/(2*pi*10)
let input_cap_f = x_total_f - c1_f - c2h_f - c2x_f
let open_loop_gain = abs(v(out_o))
print c1_f c2_f c2h_f c2x_f input_cap_f open_loop_gain

dc vin_r 1.0 1.9 5m
let deviation = abs(v(out_r) + v(in_r) - v(out_r)[0] - v(in_r)[0])
let range_low_v = 0
meas dc range_low_v find v(out_r) when deviation=1m rise=1
print range_low_v
.endc

.end

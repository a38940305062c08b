column multiplexer and ADC input buffer over one conversion window
* ---------------------------------------------------------------------------
* adcfront.sp    sixteen columns through colmux and adcbuf
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* VDD ramps from 0.1 us to 1.1 us with VDDD at 0 V, VDDD follows at 1.3 us,
* and ON rises at 2.0 us. Sample k ends at t_first + k t_conv. Its column
* connects t_connect before that (the first column t_conv - t_release
* before), and every select falls t_release after its sample.
.param t_ramp    = 0.1u
.param t_vdd     = 1.1u
.param t_vddd    = 1.3u
.param t_on      = 2.0u
.param t_first   = {t_on + 337.5n}
.param t_conv    = 300n
.param t_edge    = 2n
.param t_connect = 562.5n
.param t_release = 12.5n
.param t_pair    = 262.5n
.param t_sample  = 25n
.param t_park    = 250n
.param r_ota     = 28k
.param c_wire    = 75f

.csparam t_first_cs = {t_first}
.csparam t_conv_cs  = {t_conv}
.csparam t_vddd_cs  = {t_vddd}
.csparam t_on_cs    = {t_on}
.csparam vdd_cs     = {vdd}
.csparam vddd_cs    = {vddd}
.csparam t_window_cs = {t_first - t_conv + t_release}
.csparam t_done_cs   = {t_first + 15*t_conv}
.csparam t_idle_cs   = {t_first + 15*t_conv + 200n}
.csparam t_stop_cs   = {t_first + 15*t_conv + 450n}

* column levels, 1.6 V / 15 apart, taken low and high in turn so that the
* buffer's input swings widely between the two buses
.param level0   = {0.8 + 1.6*0/15}
.param level1   = {0.8 + 1.6*15/15}
.param level2   = {0.8 + 1.6*1/15}
.param level3   = {0.8 + 1.6*14/15}
.param level4   = {0.8 + 1.6*2/15}
.param level5   = {0.8 + 1.6*13/15}
.param level6   = {0.8 + 1.6*3/15}
.param level7   = {0.8 + 1.6*12/15}
.param level8   = {0.8 + 1.6*4/15}
.param level9   = {0.8 + 1.6*11/15}
.param level10  = {0.8 + 1.6*5/15}
.param level11  = {0.8 + 1.6*10/15}
.param level12  = {0.8 + 1.6*6/15}
.param level13  = {0.8 + 1.6*9/15}
.param level14  = {0.8 + 1.6*7/15}
.param level15  = {0.8 + 1.6*8/15}
.csparam level0_cs = {level0}
.csparam level1_cs = {level1}
.csparam level2_cs = {level2}
.csparam level3_cs = {level3}
.csparam level4_cs = {level4}
.csparam level5_cs = {level5}
.csparam level6_cs = {level6}
.csparam level7_cs = {level7}
.csparam level8_cs = {level8}
.csparam level9_cs = {level9}
.csparam level10_cs = {level10}
.csparam level11_cs = {level11}
.csparam level12_cs = {level12}
.csparam level13_cs = {level13}
.csparam level14_cs = {level14}
.csparam level15_cs = {level15}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* The supply nodes are avdd and dvdd, not vdd and vddd, which are .params.
* adcbuf draws its supply through vbuf, and IBADC comes from avdd beside it.
vavdd  avdd   0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {vdd})
vdvdd  dvdd   0 dc 0 pwl(0 0 {t_vddd} 0 {t_vddd + 0.2u} {vddd})
vbuf   avdd   bufvdd 0
ibadc  avdd   ibadc dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} 5u)
rbadc  avdd   ibadc 100meg

* ---------------------------------------------------------------------------
* Column outputs
* ---------------------------------------------------------------------------
* Each OUT is a Thevenin source. The stage's closed-loop output impedance in
* hold is flat at 22 k (slow) to 28 k (fast) up to 10 MHz, so 28 k is used,
* with OUT's 0.5 pF. The sources ramp with VDD, as the OTAs would.
vcol0   col0_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level0})
vcol1   col1_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level1})
vcol2   col2_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level2})
vcol3   col3_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level3})
vcol4   col4_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level4})
vcol5   col5_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level5})
vcol6   col6_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level6})
vcol7   col7_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level7})
vcol8   col8_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level8})
vcol9   col9_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level9})
vcol10  col10_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level10})
vcol11  col11_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level11})
vcol12  col12_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level12})
vcol13  col13_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level13})
vcol14  col14_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level14})
vcol15  col15_s 0 dc 0 pwl(0 0 {t_ramp} 0 {t_vdd} {level15})

vsweep col0_t col0_s 0
rcol0   col0_t out0 {r_ota}
rcol1   col1_s out1 {r_ota}
rcol2   col2_s out2 {r_ota}
rcol3   col3_s out3 {r_ota}
rcol4   col4_s out4 {r_ota}
rcol5   col5_s out5 {r_ota}
rcol6   col6_s out6 {r_ota}
rcol7   col7_s out7 {r_ota}
rcol8   col8_s out8 {r_ota}
rcol9   col9_s out9 {r_ota}
rcol10  col10_s out10 {r_ota}
rcol11  col11_s out11 {r_ota}
rcol12  col12_s out12 {r_ota}
rcol13  col13_s out13 {r_ota}
rcol14  col14_s out14 {r_ota}
rcol15  col15_s out15 {r_ota}

cout0   out0 0 0.5p
cout1   out1 0 0.5p
cout2   out2 0 0.5p
cout3   out3 0 0.5p
cout4   out4 0 0.5p
cout5   out5 0 0.5p
cout6   out6 0 0.5p
cout7   out7 0 0.5p
cout8   out8 0 0.5p
cout9   out9 0 0.5p
cout10  out10 0 0.5p
cout11  out11 0 0.5p
cout12  out12 0 0.5p
cout13  out13 0 0.5p
cout14  out14 0 0.5p
cout15  out15 0 0.5p

* ---------------------------------------------------------------------------
* Selects
* ---------------------------------------------------------------------------
* Logic drives at VDDD through 1 k with 2 ns edges. A column is released one
* clock before the next column on its bus connects.
vsel0   sel0_s 0 dc 0 pwl(0 0 {t_first - t_conv + t_release} 0 {t_first - t_conv + t_release + t_edge} {vddd} {t_first + t_release} {vddd} {t_first + t_release + t_edge} 0)
vsel1   sel1_s 0 dc 0 pwl(0 0 {t_first + 1*t_conv - t_connect} 0 {t_first + 1*t_conv - t_connect + t_edge} {vddd} {t_first + 1*t_conv + t_release} {vddd} {t_first + 1*t_conv + t_release + t_edge} 0)
vsel2   sel2_s 0 dc 0 pwl(0 0 {t_first + 2*t_conv - t_connect} 0 {t_first + 2*t_conv - t_connect + t_edge} {vddd} {t_first + 2*t_conv + t_release} {vddd} {t_first + 2*t_conv + t_release + t_edge} 0)
vsel3   sel3_s 0 dc 0 pwl(0 0 {t_first + 3*t_conv - t_connect} 0 {t_first + 3*t_conv - t_connect + t_edge} {vddd} {t_first + 3*t_conv + t_release} {vddd} {t_first + 3*t_conv + t_release + t_edge} 0)
vsel4   sel4_s 0 dc 0 pwl(0 0 {t_first + 4*t_conv - t_connect} 0 {t_first + 4*t_conv - t_connect + t_edge} {vddd} {t_first + 4*t_conv + t_release} {vddd} {t_first + 4*t_conv + t_release + t_edge} 0)
vsel5   sel5_s 0 dc 0 pwl(0 0 {t_first + 5*t_conv - t_connect} 0 {t_first + 5*t_conv - t_connect + t_edge} {vddd} {t_first + 5*t_conv + t_release} {vddd} {t_first + 5*t_conv + t_release + t_edge} 0)
vsel6   sel6_s 0 dc 0 pwl(0 0 {t_first + 6*t_conv - t_connect} 0 {t_first + 6*t_conv - t_connect + t_edge} {vddd} {t_first + 6*t_conv + t_release} {vddd} {t_first + 6*t_conv + t_release + t_edge} 0)
vsel7   sel7_s 0 dc 0 pwl(0 0 {t_first + 7*t_conv - t_connect} 0 {t_first + 7*t_conv - t_connect + t_edge} {vddd} {t_first + 7*t_conv + t_release} {vddd} {t_first + 7*t_conv + t_release + t_edge} 0)
vsel8   sel8_s 0 dc 0 pwl(0 0 {t_first + 8*t_conv - t_connect} 0 {t_first + 8*t_conv - t_connect + t_edge} {vddd} {t_first + 8*t_conv + t_release} {vddd} {t_first + 8*t_conv + t_release + t_edge} 0)
vsel9   sel9_s 0 dc 0 pwl(0 0 {t_first + 9*t_conv - t_connect} 0 {t_first + 9*t_conv - t_connect + t_edge} {vddd} {t_first + 9*t_conv + t_release} {vddd} {t_first + 9*t_conv + t_release + t_edge} 0)
vsel10  sel10_s 0 dc 0 pwl(0 0 {t_first + 10*t_conv - t_connect} 0 {t_first + 10*t_conv - t_connect + t_edge} {vddd} {t_first + 10*t_conv + t_release} {vddd} {t_first + 10*t_conv + t_release + t_edge} 0)
vsel11  sel11_s 0 dc 0 pwl(0 0 {t_first + 11*t_conv - t_connect} 0 {t_first + 11*t_conv - t_connect + t_edge} {vddd} {t_first + 11*t_conv + t_release} {vddd} {t_first + 11*t_conv + t_release + t_edge} 0)
vsel12  sel12_s 0 dc 0 pwl(0 0 {t_first + 12*t_conv - t_connect} 0 {t_first + 12*t_conv - t_connect + t_edge} {vddd} {t_first + 12*t_conv + t_release} {vddd} {t_first + 12*t_conv + t_release + t_edge} 0)
vsel13  sel13_s 0 dc 0 pwl(0 0 {t_first + 13*t_conv - t_connect} 0 {t_first + 13*t_conv - t_connect + t_edge} {vddd} {t_first + 13*t_conv + t_release} {vddd} {t_first + 13*t_conv + t_release + t_edge} 0)
vsel14  sel14_s 0 dc 0 pwl(0 0 {t_first + 14*t_conv - t_connect} 0 {t_first + 14*t_conv - t_connect + t_edge} {vddd} {t_first + 14*t_conv + t_release} {vddd} {t_first + 14*t_conv + t_release + t_edge} 0)
vsel15  sel15_s 0 dc 0 pwl(0 0 {t_first + 15*t_conv - t_connect} 0 {t_first + 15*t_conv - t_connect + t_edge} {vddd} {t_first + 15*t_conv + t_release} {vddd} {t_first + 15*t_conv + t_release + t_edge} 0)
veven   even_s 0 dc 0 pwl(0 0
+ {t_first - t_conv + t_release} 0 {t_first - t_conv + t_release + t_edge} {vddd} {t_first + t_release} {vddd} {t_first + t_release + t_edge} 0
+ {t_first + 2*t_conv - t_pair} 0 {t_first + 2*t_conv - t_pair + t_edge} {vddd} {t_first + 2*t_conv + t_release} {vddd} {t_first + 2*t_conv + t_release + t_edge} 0
+ {t_first + 4*t_conv - t_pair} 0 {t_first + 4*t_conv - t_pair + t_edge} {vddd} {t_first + 4*t_conv + t_release} {vddd} {t_first + 4*t_conv + t_release + t_edge} 0
+ {t_first + 6*t_conv - t_pair} 0 {t_first + 6*t_conv - t_pair + t_edge} {vddd} {t_first + 6*t_conv + t_release} {vddd} {t_first + 6*t_conv + t_release + t_edge} 0
+ {t_first + 8*t_conv - t_pair} 0 {t_first + 8*t_conv - t_pair + t_edge} {vddd} {t_first + 8*t_conv + t_release} {vddd} {t_first + 8*t_conv + t_release + t_edge} 0
+ {t_first + 10*t_conv - t_pair} 0 {t_first + 10*t_conv - t_pair + t_edge} {vddd} {t_first + 10*t_conv + t_release} {vddd} {t_first + 10*t_conv + t_release + t_edge} 0
+ {t_first + 12*t_conv - t_pair} 0 {t_first + 12*t_conv - t_pair + t_edge} {vddd} {t_first + 12*t_conv + t_release} {vddd} {t_first + 12*t_conv + t_release + t_edge} 0
+ {t_first + 14*t_conv - t_pair} 0 {t_first + 14*t_conv - t_pair + t_edge} {vddd} {t_first + 14*t_conv + t_release} {vddd} {t_first + 14*t_conv + t_release + t_edge} 0)
vodd    odd_s 0 dc 0 pwl(0 0
+ {t_first + 1*t_conv - t_pair} 0 {t_first + 1*t_conv - t_pair + t_edge} {vddd} {t_first + 1*t_conv + t_release} {vddd} {t_first + 1*t_conv + t_release + t_edge} 0
+ {t_first + 3*t_conv - t_pair} 0 {t_first + 3*t_conv - t_pair + t_edge} {vddd} {t_first + 3*t_conv + t_release} {vddd} {t_first + 3*t_conv + t_release + t_edge} 0
+ {t_first + 5*t_conv - t_pair} 0 {t_first + 5*t_conv - t_pair + t_edge} {vddd} {t_first + 5*t_conv + t_release} {vddd} {t_first + 5*t_conv + t_release + t_edge} 0
+ {t_first + 7*t_conv - t_pair} 0 {t_first + 7*t_conv - t_pair + t_edge} {vddd} {t_first + 7*t_conv + t_release} {vddd} {t_first + 7*t_conv + t_release + t_edge} 0
+ {t_first + 9*t_conv - t_pair} 0 {t_first + 9*t_conv - t_pair + t_edge} {vddd} {t_first + 9*t_conv + t_release} {vddd} {t_first + 9*t_conv + t_release + t_edge} 0
+ {t_first + 11*t_conv - t_pair} 0 {t_first + 11*t_conv - t_pair + t_edge} {vddd} {t_first + 11*t_conv + t_release} {vddd} {t_first + 11*t_conv + t_release + t_edge} 0
+ {t_first + 13*t_conv - t_pair} 0 {t_first + 13*t_conv - t_pair + t_edge} {vddd} {t_first + 13*t_conv + t_release} {vddd} {t_first + 13*t_conv + t_release + t_edge} 0
+ {t_first + 15*t_conv - t_pair} 0 {t_first + 15*t_conv - t_pair + t_edge} {vddd} {t_first + 15*t_conv + t_release} {vddd} {t_first + 15*t_conv + t_release + t_edge} 0)
von    on_s   0 dc 0 pwl(0 0 {t_on} 0 {t_on + t_edge} {vddd} {t_first + 15*t_conv + t_sample} {vddd}
+ {t_first + 15*t_conv + t_sample + t_edge} 0)

rsel0   sel0_s sel0 1k
rsel1   sel1_s sel1 1k
rsel2   sel2_s sel2 1k
rsel3   sel3_s sel3 1k
rsel4   sel4_s sel4 1k
rsel5   sel5_s sel5 1k
rsel6   sel6_s sel6 1k
rsel7   sel7_s sel7 1k
rsel8   sel8_s sel8 1k
rsel9   sel9_s sel9 1k
rsel10  sel10_s sel10 1k
rsel11  sel11_s sel11 1k
rsel12  sel12_s sel12 1k
rsel13  sel13_s sel13 1k
rsel14  sel14_s sel14 1k
rsel15  sel15_s sel15 1k
reven  even_s even 1k
rodd   odd_s  odd  1k
ron    on_s   on   1k

* ---------------------------------------------------------------------------
* Multiplexer, buses and buffer
* ---------------------------------------------------------------------------
xmux   out0 out1 out2 out3 out4 out5 out6 out7
+      out8 out9 out10 out11 out12 out13 out14 out15
+      buse buso bus sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+      sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 even odd dvdd avdd 0 colmux
* The gates' junctions, the pair switch and adcbuf's input add up to 31 fF
* to 75 fF over 0.8 V to 2.4 V, so the wire takes the other 75 fF of a bus.
cbuse  buse 0 {c_wire}
cbuso  buso 0 {c_wire}

xbuf   bus ain ibadc on dvdd bufvdd 0 adcbuf
cain   ain 0 50f

* ---------------------------------------------------------------------------
* DAC bottom plates
* ---------------------------------------------------------------------------
* 2.8 pF of cap_cmim (3.1 pF at wcs) behind a 100 ohm switch that closes
* over 1 ns at SAMP. Between samples the plates are parked on VCMADC.
vsamp  samp 0 pwl(0 0
+ {t_first - t_sample} 0 {t_first - t_sample + 1n} 1 {t_first} 1 {t_first + 1n} 0
+ {t_first + 1*t_conv - t_sample} 0 {t_first + 1*t_conv - t_sample + 1n} 1 {t_first + 1*t_conv} 1 {t_first + 1*t_conv + 1n} 0
+ {t_first + 2*t_conv - t_sample} 0 {t_first + 2*t_conv - t_sample + 1n} 1 {t_first + 2*t_conv} 1 {t_first + 2*t_conv + 1n} 0
+ {t_first + 3*t_conv - t_sample} 0 {t_first + 3*t_conv - t_sample + 1n} 1 {t_first + 3*t_conv} 1 {t_first + 3*t_conv + 1n} 0
+ {t_first + 4*t_conv - t_sample} 0 {t_first + 4*t_conv - t_sample + 1n} 1 {t_first + 4*t_conv} 1 {t_first + 4*t_conv + 1n} 0
+ {t_first + 5*t_conv - t_sample} 0 {t_first + 5*t_conv - t_sample + 1n} 1 {t_first + 5*t_conv} 1 {t_first + 5*t_conv + 1n} 0
+ {t_first + 6*t_conv - t_sample} 0 {t_first + 6*t_conv - t_sample + 1n} 1 {t_first + 6*t_conv} 1 {t_first + 6*t_conv + 1n} 0
+ {t_first + 7*t_conv - t_sample} 0 {t_first + 7*t_conv - t_sample + 1n} 1 {t_first + 7*t_conv} 1 {t_first + 7*t_conv + 1n} 0
+ {t_first + 8*t_conv - t_sample} 0 {t_first + 8*t_conv - t_sample + 1n} 1 {t_first + 8*t_conv} 1 {t_first + 8*t_conv + 1n} 0
+ {t_first + 9*t_conv - t_sample} 0 {t_first + 9*t_conv - t_sample + 1n} 1 {t_first + 9*t_conv} 1 {t_first + 9*t_conv + 1n} 0
+ {t_first + 10*t_conv - t_sample} 0 {t_first + 10*t_conv - t_sample + 1n} 1 {t_first + 10*t_conv} 1 {t_first + 10*t_conv + 1n} 0
+ {t_first + 11*t_conv - t_sample} 0 {t_first + 11*t_conv - t_sample + 1n} 1 {t_first + 11*t_conv} 1 {t_first + 11*t_conv + 1n} 0
+ {t_first + 12*t_conv - t_sample} 0 {t_first + 12*t_conv - t_sample + 1n} 1 {t_first + 12*t_conv} 1 {t_first + 12*t_conv + 1n} 0
+ {t_first + 13*t_conv - t_sample} 0 {t_first + 13*t_conv - t_sample + 1n} 1 {t_first + 13*t_conv} 1 {t_first + 13*t_conv + 1n} 0
+ {t_first + 14*t_conv - t_sample} 0 {t_first + 14*t_conv - t_sample + 1n} 1 {t_first + 14*t_conv} 1 {t_first + 14*t_conv + 1n} 0
+ {t_first + 15*t_conv - t_sample} 0 {t_first + 15*t_conv - t_sample + 1n} 1 {t_first + 15*t_conv} 1 {t_first + 15*t_conv + 1n} 0)
vpark  park 0 pwl(0 1
+ {t_first - t_sample - 2n} 1 {t_first - t_sample - 1n} 0 {t_first + t_park} 0 {t_first + t_park + 1n} 1
+ {t_first + 1*t_conv - t_sample - 2n} 1 {t_first + 1*t_conv - t_sample - 1n} 0 {t_first + 1*t_conv + t_park} 0 {t_first + 1*t_conv + t_park + 1n} 1
+ {t_first + 2*t_conv - t_sample - 2n} 1 {t_first + 2*t_conv - t_sample - 1n} 0 {t_first + 2*t_conv + t_park} 0 {t_first + 2*t_conv + t_park + 1n} 1
+ {t_first + 3*t_conv - t_sample - 2n} 1 {t_first + 3*t_conv - t_sample - 1n} 0 {t_first + 3*t_conv + t_park} 0 {t_first + 3*t_conv + t_park + 1n} 1
+ {t_first + 4*t_conv - t_sample - 2n} 1 {t_first + 4*t_conv - t_sample - 1n} 0 {t_first + 4*t_conv + t_park} 0 {t_first + 4*t_conv + t_park + 1n} 1
+ {t_first + 5*t_conv - t_sample - 2n} 1 {t_first + 5*t_conv - t_sample - 1n} 0 {t_first + 5*t_conv + t_park} 0 {t_first + 5*t_conv + t_park + 1n} 1
+ {t_first + 6*t_conv - t_sample - 2n} 1 {t_first + 6*t_conv - t_sample - 1n} 0 {t_first + 6*t_conv + t_park} 0 {t_first + 6*t_conv + t_park + 1n} 1
+ {t_first + 7*t_conv - t_sample - 2n} 1 {t_first + 7*t_conv - t_sample - 1n} 0 {t_first + 7*t_conv + t_park} 0 {t_first + 7*t_conv + t_park + 1n} 1
+ {t_first + 8*t_conv - t_sample - 2n} 1 {t_first + 8*t_conv - t_sample - 1n} 0 {t_first + 8*t_conv + t_park} 0 {t_first + 8*t_conv + t_park + 1n} 1
+ {t_first + 9*t_conv - t_sample - 2n} 1 {t_first + 9*t_conv - t_sample - 1n} 0 {t_first + 9*t_conv + t_park} 0 {t_first + 9*t_conv + t_park + 1n} 1
+ {t_first + 10*t_conv - t_sample - 2n} 1 {t_first + 10*t_conv - t_sample - 1n} 0 {t_first + 10*t_conv + t_park} 0 {t_first + 10*t_conv + t_park + 1n} 1
+ {t_first + 11*t_conv - t_sample - 2n} 1 {t_first + 11*t_conv - t_sample - 1n} 0 {t_first + 11*t_conv + t_park} 0 {t_first + 11*t_conv + t_park + 1n} 1
+ {t_first + 12*t_conv - t_sample - 2n} 1 {t_first + 12*t_conv - t_sample - 1n} 0 {t_first + 12*t_conv + t_park} 0 {t_first + 12*t_conv + t_park + 1n} 1
+ {t_first + 13*t_conv - t_sample - 2n} 1 {t_first + 13*t_conv - t_sample - 1n} 0 {t_first + 13*t_conv + t_park} 0 {t_first + 13*t_conv + t_park + 1n} 1
+ {t_first + 14*t_conv - t_sample - 2n} 1 {t_first + 14*t_conv - t_sample - 1n} 0 {t_first + 14*t_conv + t_park} 0 {t_first + 14*t_conv + t_park + 1n} 1
+ {t_first + 15*t_conv - t_sample - 2n} 1 {t_first + 15*t_conv - t_sample - 1n} 0 {t_first + 15*t_conv + t_park} 0 {t_first + 15*t_conv + t_park + 1n} 1)
bsamp  ain   plate i = v(ain, plate)*v(samp)/100
xcdac  plate 0 cap_cmim w=43.2u l=43.2u

* Each corner of a PWL is a breakpoint, so this grid holds the step at 0.5 ns
* through every sample while the rest runs at 5 ns. A 5 ns step everywhere
* doubled the settling error, and 0.2 ns everywhere took three times as long.
vgrid  grid 0 pwl(0n 0 0.5n 0 1n 0 1.5n 0 2n 0 2.5n 0 3n 0 3.5n 0 4n 0 4.5n 0
+ 5n 0 5.5n 0 6n 0 6.5n 0 7n 0 7.5n 0 8n 0 8.5n 0 9n 0 9.5n 0
+ 10n 0 10.5n 0 11n 0 11.5n 0 12n 0 12.5n 0 13n 0 13.5n 0 14n 0 14.5n 0
+ 15n 0 15.5n 0 16n 0 16.5n 0 17n 0 17.5n 0 18n 0 18.5n 0 19n 0 19.5n 0
+ 20n 0 20.5n 0 21n 0 21.5n 0 22n 0 22.5n 0 23n 0 23.5n 0 24n 0 24.5n 0
+ 25n 0 25.5n 0 26n 0 26.5n 0 27n 0 27.5n 0 28n 0
+ 300n 0) r=0 td={t_first - t_sample - 2n}
rgrid  grid 0 1meg

vcmadc cmadc 0 1.6
bpark  plate cmadc i = v(plate, cmadc)*v(park)/100

.control
save v(bus) v(ain) v(plate) v(avdd) i(vbuf)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 e o
  save v(xmux.xs{$k}.gn) v(xmux.xs{$k}.gp)
end

* ---------------------------------------------------------------------------
* Static transfer
* ---------------------------------------------------------------------------
* ngspice starts a transient from the DC values of its sources, so every
* source idles at 0 V there and the sweep sets its own levels. Column 0,
* EVEN and ON are high, and vsweep in series with column 0 gives AIN against
* BUS. Sweeping or altering a PWL source itself drops its waveform.
alter vavdd dc = $&vdd_cs
alter vdvdd dc = $&vddd_cs
alter ibadc dc = 5u
alter vsel0 dc = $&vddd_cs
alter veven dc = $&vddd_cs
alter von dc = $&vddd_cs
dc vsweep 0.78 2.42 0.02
set transfer = $curplot
let x = v(bus)
let y = v(ain)
let inside = (x ge 0.7999) and (x le 2.4001)
let weight = mean(inside)
let x_mean = mean(x*inside)/weight
let y_mean = mean(y*inside)/weight
let slope = mean((x - x_mean)*(y - y_mean)*inside)/mean((x - x_mean)^2*inside)
let deviation = abs(y - y_mean - slope*(x - x_mean))*inside
let linearity_mv = vecmax(deviation)*1e3
let gain_error_pct = (slope - 1)*100
let offset_mv = (y_mean - x_mean)*1e3

* AIN that each column's level should give
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let expect{$k} = 0
  let level = level{$k}_cs
  meas dc expect{$k} find v(ain) at=$&level
end

alter vavdd dc = 0
alter vdvdd dc = 0
alter ibadc dc = 0
alter vsel0 dc = 0
alter veven dc = 0
alter von dc = 0
alter vsweep dc = 0

* ---------------------------------------------------------------------------
* Conversion window
* ---------------------------------------------------------------------------
* The plates are read 1 ns after each sample ends, when the DAC's switch is
* open. A failed meas leaves its vector as it was, so each starts failing.
tran 1n $&t_stop_cs 0 5n

let settle_mv = 0
let settle_column = -1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let held = 0
  let t_held = t_first_cs + $k*t_conv_cs + 1n
  meas tran held find v(plate) at=$&t_held
  let error_mv = abs(held - {$transfer}.expect{$k})*1e3
  if error_mv > settle_mv
    let settle_mv = error_mv
    let settle_column = $k
  end
end

* A gate counts as on once it has moved 0.3 V off its idle rail, well before
* it conducts.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 e o
  let on{$k} = (v(xmux.xs{$k}.gn) gt 0.3) or (v(xmux.xs{$k}.gp) lt v(avdd) - 0.3)
end
let even = on0 + on2 + on4 + on6 + on8 + on10 + on12 + on14
let odd = on1 + on3 + on5 + on7 + on9 + on11 + on13 + on15
let running = time gt t_vddd_cs + 0.3u
let clash = ((even gt 1) or (odd gt 1) or (one + ono gt 1))*running
let points = length(clash)
let last = points - 1
let second_last = points - 2
let before = clash[0,$&second_last]
let after = clash[1,$&last]
let overlap = mean(after gt before)*(points - 1)

* VDD up, VDDD still at 0 V
let rising = (time lt t_vddd_cs)*(v(avdd) gt 1)
let powerup_on = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 e o
  let powerup_on = powerup_on + vecmax(on{$k}*rising)
end

* supply of adcbuf over the window and once ON has fallen
let supply_on = 0
let supply_off = 1
meas tran supply_on avg i(vbuf) from=$&t_window_cs to=$&t_done_cs
meas tran supply_off avg i(vbuf) from=$&t_idle_cs to=$&t_stop_cs
let power_on_ua = supply_on*1e6
let power_off_ua = supply_off*1e6

echo "settle_mv = $&settle_mv"
echo "settle_column = $&settle_column"
let linearity_mv = {$transfer}.linearity_mv
let offset_mv = {$transfer}.offset_mv
let gain_error_pct = {$transfer}.gain_error_pct
echo "linearity_mv = $&linearity_mv"
echo "offset_mv = $&offset_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "overlap = $&overlap"
echo "powerup_on = $&powerup_on"
echo "power_on_ua = $&power_on_ua"
echo "power_off_ua = $&power_off_ua"
.endc
.end

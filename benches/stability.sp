stability of the column amplifiers and the reset-drain buffer
* ---------------------------------------------------------------------------
* stability.sp    loop gain of the column amplifiers
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Sampling-stage OTA
* ---------------------------------------------------------------------------
* The loop is broken at the OTA output by Middlebrook's double injection. Each
* feedback state is built twice, once with the series voltage injection and
* once with the shunt current injection, and the two are combined below.
* Switches are transistors set by DC levels on their gates through 1 k.

.param vcm_level  = 1.0
.param vcml_level = 2.2
.param col_level  = 1.0

.subckt otaloop VDD phin=1 phir=0 phic=0 phik=0 phia=1 phix=1 lin=0 cload=1p vout=1.0 acv=0 aci=0
xota   VCM X oa ibota VDD 0 dsota
xs     col X out VCM VCML lin_g linb_g phin_g phinb_g phir_g phirb_g phic_g phicb_g phik_g phikb_g
+      phia_g phiab_g phix_g phixb_g VDD 0 dssample

* injection
vinj   out oa dc 0 ac {acv}
iinj   0 out dc 0 ac {aci}

* bias and reference, own per copy so that the copies never couple
vvcm   vcm_s 0 {vcm_level}
rvcm   vcm_s VCM 100
vvcml  vcml_s 0 {vcml_level}
rvcml  vcml_s VCML 100
ibias  VDD ibota 5u
rbias  VDD ibota 100meg

* switch levels
vlin   lin_s   0 {lin*vdd}
vlinb  linb_s  0 {(1-lin)*vdd}
vphin  phin_s  0 {phin*vdd}
vphinb phinb_s 0 {(1-phin)*vdd}
vphir  phir_s  0 {phir*vdd}
vphirb phirb_s 0 {(1-phir)*vdd}
vphic  phic_s  0 {phic*vdd}
vphicb phicb_s 0 {(1-phic)*vdd}
vphik  phik_s  0 {phik*vdd}
vphikb phikb_s 0 {(1-phik)*vdd}
vphia  phia_s  0 {phia*vdd}
vphiab phiab_s 0 {(1-phia)*vdd}
vphix  phix_s  0 {phix*vdd}
vphixb phixb_s 0 {(1-phix)*vdd}
rlin   lin_s   lin_g   1k
rlinb  linb_s  linb_g  1k
rphin  phin_s  phin_g  1k
rphinb phinb_s phinb_g 1k
rphir  phir_s  phir_g  1k
rphirb phirb_s phirb_g 1k
rphic  phic_s  phic_g  1k
rphicb phicb_s phicb_g 1k
rphik  phik_s  phik_g  1k
rphikb phikb_s phikb_g 1k
rphia  phia_s  phia_g  1k
rphiab phiab_s phiab_g 1k
rphix  phix_s  phix_g  1k
rphixb phixb_s phixb_g 1k

* column line and next stage
vcol   col_s 0 {col_level}
rcol   col_s col 1k
ccol   col 0 2p
cout   out 0 {cload}

* X has no DC path while PHIR is open. A 1 GH inductor from OUT, shifted by
* the wanted output level, stands in for the charge that the sequence leaves
* on X, and is an open circuit at the loop's crossover.
vshift out shifted dc {vout-vcm_level}
lhold  shifted X 1g
.ends otaloop

* C1's column plate floats in hold, and the off switch alone leaves the
* operating point singular. A 1 T shunt on every node removes that and is far
* below any impedance of the loop.
.options rshunt=1e12

* supply
vdd    vdd    0 {vdd}

* one amplifier at a time
* The three amplifiers' loops are built one at a time (block, set by
* alterparam and reset below). Every operating point here needs gmin
* stepping. With all three in one netlist it ran for as many iterations as
* the ADC buffer's copies need (3558), each over the 96 OTA copies, which
* alone converge in 1119.
.param block = 1

* both injections of one state and load
.subckt otapair VDD phin=1 phir=0 phic=0 phik=0 phia=1 phix=1 lin=0 cload=1p vout=1.0
xv     VDD otaloop phin={phin} phir={phir} phic={phic} phik={phik} phia={phia} phix={phix} lin={lin}
+      cload={cload} vout={vout} acv=1
xi     VDD otaloop phin={phin} phir={phir} phic={phic} phik={phik} phia={phia} phix={phix} lin={lin}
+      cload={cload} vout={vout} aci=1
.ends otapair

* OUT loads: 30 fF is OUT's own wiring with the multiplexer off, 0.15 pF a
* selected bus, 0.5 pF and 1 pF the next stage. All four are plain bench
* capacitors, since 30 fF is below the MIM area rule.

.if (block == 1)

* reset: unity feedback through PHIR
xres_f30     vdd otapair phin=1 phir=1 phic=1 phik=1 phia=0 phix=0 cload=30f  vout=1.0
xres_f150    vdd otapair phin=1 phir=1 phic=1 phik=1 phia=0 phix=0 cload=150f vout=1.0
xres_f500    vdd otapair phin=1 phir=1 phic=1 phik=1 phia=0 phix=0 cload=500f vout=1.0
xres_f1000   vdd otapair phin=1 phir=1 phic=1 phik=1 phia=0 phix=0 cload=1p   vout=1.0

* amplify: C2 feedback, C1 to the column, both ends of the swing
xampl_f30    vdd otapair phin=1 phir=0 phic=0 phik=0 phia=1 phix=1 cload=30f  vout=0.8
xampl_f150   vdd otapair phin=1 phir=0 phic=0 phik=0 phia=1 phix=1 cload=150f vout=0.8
xampl_f500   vdd otapair phin=1 phir=0 phic=0 phik=0 phia=1 phix=1 cload=500f vout=0.8
xampl_f1000  vdd otapair phin=1 phir=0 phic=0 phik=0 phia=1 phix=1 cload=1p   vout=0.8
xamph_f30    vdd otapair phin=1 phir=0 phic=0 phik=0 phia=1 phix=1 cload=30f  vout=2.3
xamph_f150   vdd otapair phin=1 phir=0 phic=0 phik=0 phia=1 phix=1 cload=150f vout=2.3
xamph_f500   vdd otapair phin=1 phir=0 phic=0 phik=0 phia=1 phix=1 cload=500f vout=2.3
xamph_f1000  vdd otapair phin=1 phir=0 phic=0 phik=0 phia=1 phix=1 cload=1p   vout=2.3

* hold: C1 floating
xhol_f30     vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 cload=30f  vout=0.8
xhol_f150    vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 cload=150f vout=0.8
xhol_f500    vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 cload=500f vout=0.8
xhol_f1000   vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 cload=1p   vout=0.8
xhoh_f30     vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 cload=30f  vout=2.3
xhoh_f150    vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 cload=150f vout=2.3
xhoh_f500    vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 cload=500f vout=2.3
xhoh_f1000   vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 cload=1p   vout=2.3

* Linear mode, C2 plates reset to VCML
* HG amplify and hold keep C2X on VCML (feedback factor near 0.12 and 0.24),
* and LG closes PHIX after PHIK, which is the lin-log hold on another level.
xlres_f30    vdd otapair phin=1 phir=1 phic=1 phik=1 phia=0 phix=0 lin=1 cload=30f  vout=1.0
xlres_f150   vdd otapair phin=1 phir=1 phic=1 phik=1 phia=0 phix=0 lin=1 cload=150f vout=1.0
xlres_f500   vdd otapair phin=1 phir=1 phic=1 phik=1 phia=0 phix=0 lin=1 cload=500f vout=1.0
xlres_f1000  vdd otapair phin=1 phir=1 phic=1 phik=1 phia=0 phix=0 lin=1 cload=1p   vout=1.0

xhgal_f30    vdd otapair phin=1 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=30f  vout=0.8
xhgal_f150   vdd otapair phin=1 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=150f vout=0.8
xhgal_f500   vdd otapair phin=1 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=500f vout=0.8
xhgal_f1000  vdd otapair phin=1 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=1p   vout=0.8
xhgah_f30    vdd otapair phin=1 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=30f  vout=2.2
xhgah_f150   vdd otapair phin=1 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=150f vout=2.2
xhgah_f500   vdd otapair phin=1 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=500f vout=2.2
xhgah_f1000  vdd otapair phin=1 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=1p   vout=2.2

xhghl_f30    vdd otapair phin=0 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=30f  vout=0.8
xhghl_f150   vdd otapair phin=0 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=150f vout=0.8
xhghl_f500   vdd otapair phin=0 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=500f vout=0.8
xhghl_f1000  vdd otapair phin=0 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=1p   vout=0.8
xhghh_f30    vdd otapair phin=0 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=30f  vout=2.2
xhghh_f150   vdd otapair phin=0 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=150f vout=2.2
xhghh_f500   vdd otapair phin=0 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=500f vout=2.2
xhghh_f1000  vdd otapair phin=0 phir=0 phic=0 phik=1 phia=1 phix=0 lin=1 cload=1p   vout=2.2

xlghl_f30    vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 lin=1 cload=30f  vout=0.8
xlghl_f150   vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 lin=1 cload=150f vout=0.8
xlghl_f500   vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 lin=1 cload=500f vout=0.8
xlghl_f1000  vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 lin=1 cload=1p   vout=0.8
xlghh_f30    vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 lin=1 cload=30f  vout=2.2
xlghh_f150   vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 lin=1 cload=150f vout=2.2
xlghh_f500   vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 lin=1 cload=500f vout=2.2
xlghh_f1000  vdd otapair phin=0 phir=0 phic=0 phik=0 phia=1 phix=1 lin=1 cload=1p   vout=2.2

.endif

* ---------------------------------------------------------------------------
* Reset-drain buffer
* ---------------------------------------------------------------------------
* The loop is broken between REFBUS and FB, the inverting gate, by the same
* double injection. The non-inverting input is VREF with TEN low, or a ladder
* tap with TEN high, whose resistance lets it move with the loop through the
* input pair's gate capacitance. One copy of each level drives a row line
* through a closed rdrsw, the other REFBUS alone.

.subckt drvloop VDD rowline=1 code0=0 code1=0 test=0 acv=0 aci=0
ibdrv    ibdrv    0        5u
rbdrv    ibdrv    0        100meg
vvref    vrefsrc  0        1.4
rvref    vrefsrc  vref     100

* level select
vtsel0   tsel0_s  0        {code0*vdd}
vtsel1   tsel1_s  0        {code1*vdd}
vten     ten_s    0        {test*vdd}
rtsel0   tsel0_s  tsel0    1k
rtsel1   tsel1_s  tsel1    1k
rten     ten_s    ten      1k

xbuf     vref tsel0 tsel1 ten refbus fb ibdrv VDD 0 rdrbuf

* injection
vinj     fb       refbus   dc 0 ac {acv}
iinj     0        fb       dc 0 ac {aci}

* REF and OFF high close the REFBUS switch, all low leave REFBUS alone
vref_on  refsrc   0        {rowline*vdd}
rref_on  refsrc   ref      1k
roff_on  refsrc   off      1k
vrefb    refbsrc  0        {vdd - rowline*vdd}
rrefb    refbsrc  refb     1k
rflash   0        flash    1k
rflashb  refsrc   flashb   1k
xsw      refbus rdr off ref refb flash flashb VDD 0 rdrsw
crdr     rdr      0        4p

* pixel on the row, reset gate high so M1 loads RDR
xpix     VDD rdr 0 col sn VDD 0 pixel
csn      sn       0        20f
iph      sn       0        1n
ccol     col      0        2p
icol     col      0        10u
rcol     col      0        100meg
.ends drvloop

.subckt drvpair VDD rowline=1 code0=0 code1=0 test=0
xv       VDD drvloop rowline={rowline} code0={code0} code1={code1} test={test} acv=1
xi       VDD drvloop rowline={rowline} code0={code0} code1={code1} test={test} aci=1
.ends drvpair

.if (block == 2)

* VREF as in a readout row, T1 and T3 as in a test row
xdrv_vref_line   vdd drvpair rowline=1 code0=0 code1=0 test=0
xdrv_vref_alone  vdd drvpair rowline=0 code0=0 code1=0 test=0
xdrv_t1_line     vdd drvpair rowline=1 code0=1 code1=0 test=1
xdrv_t1_alone    vdd drvpair rowline=0 code0=1 code1=0 test=1
xdrv_t3_line     vdd drvpair rowline=1 code0=1 code1=1 test=1
xdrv_t3_alone    vdd drvpair rowline=0 code0=1 code1=1 test=1

.endif

* ---------------------------------------------------------------------------
* ADC input buffer
* ---------------------------------------------------------------------------
* adcbuf closes its feedback with a wire inside the cell, from AIN to the
* gates of its inverting inputs, so the loaded loop gain is taken as
* AIN / (BUS - AIN), with BUS probed at the cell's pin. Three copies drive
* the DAC's plates through their sampling switch (SAMP high) and three only
* the AIN wiring, at both ends and the middle of the input range.

.subckt adcloop VDD VDDD level=1.6 dac=1
vbus     bus_s    0        dc {level} ac 1
rbus     bus_s    bus      28k
cbus     bus      0        0.15p
ibadc    VDD      ibadc    5u
rbadc    VDD      ibadc    100meg
ron      VDDD     on       1k
xbuf     bus ain ibadc on VDDD VDD 0 adcbuf
cain     ain      0        50f
rswitch  ain      plate    {100 + (1 - dac)*1e12}
xplates  plate    0        cap_cmim w=43.2u l=43.2u
.ends adcloop

.if (block == 3)

vdvdd    dvdd     0        {vddd}
xadcl08  vdd dvdd adcloop level=0.8 dac=1
xadcl16  vdd dvdd adcloop level=1.6 dac=1
xadcl24  vdd dvdd adcloop level=2.4 dac=1
xadcu08  vdd dvdd adcloop level=0.8 dac=0
xadcu16  vdd dvdd adcloop level=1.6 dac=0
xadcu24  vdd dvdd adcloop level=2.4 dac=0

.endif

.control
foreach state res ampl amph hol hoh lres hgal hgah hghl hghh lghl lghh
  foreach load f30 f150 f500 f1000
    save v(x{$state}_{$load}.xv.oa) v(x{$state}_{$load}.xv.out) i(v.x{$state}_{$load}.xi.vinj)
  end
end
ac dec 40 1k 1g

* ---------------------------------------------------------------------------
* Sampling-stage OTA loop gain
* ---------------------------------------------------------------------------
* Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
* A failed meas leaves its vector as it was, so each one starts from a value
* that fails the row.
let ugf_min = 1e12
let ugf_max = 0
foreach state res ampl amph hol hoh lres hgal hgah hghl hghh lghl lghh
  let pm_state = 360
  foreach load f30 f150 f500 f1000
    let tv = -v(x{$state}_{$load}.xv.oa)/v(x{$state}_{$load}.xv.out)
    let iret = i(v.x{$state}_{$load}.xi.vinj)
    let ti = iret/(1-iret)
    let loop = (tv*ti-1)/(tv+ti+2)
    let mag = db(loop)
    let phase = 180/pi*cph(loop)
    let ota_ugf_{$state}_{$load}_hz = 0
    let ota_phase_{$state}_{$load}_deg = -360
    meas ac ota_ugf_{$state}_{$load}_hz when mag=0 fall=1
    meas ac ota_phase_{$state}_{$load}_deg find phase when mag=0 fall=1
    let pm = 180 + ota_phase_{$state}_{$load}_deg
    let ugf = ota_ugf_{$state}_{$load}_hz/1e6
    if pm < pm_state
      let pm_state = pm
    end
    if ugf < ugf_min
      let ugf_min = ugf
    end
    if ugf > ugf_max
      let ugf_max = ugf
    end
  end
  let pm_{$state} = pm_state
end

* worst of each state over the swing and the loads
let pm_reset   = pm_res
let pm_amplify = pm_ampl
let pm_hold    = pm_hol
if pm_amph < pm_amplify
  let pm_amplify = pm_amph
end
if pm_hoh < pm_hold
  let pm_hold = pm_hoh
end
let pm_hg_amplify = pm_hgal
let pm_hg_hold    = pm_hghl
let pm_lg_hold    = pm_lghl
if pm_hgah < pm_hg_amplify
  let pm_hg_amplify = pm_hgah
end
if pm_hghh < pm_hg_hold
  let pm_hg_hold = pm_hghh
end
if pm_lghh < pm_lg_hold
  let pm_lg_hold = pm_lghh
end
let pm_linear = pm_lres
if pm_hg_amplify < pm_linear
  let pm_linear = pm_hg_amplify
end
if pm_hg_hold < pm_linear
  let pm_linear = pm_hg_hold
end
if pm_lg_hold < pm_linear
  let pm_linear = pm_lg_hold
end
let pm_ota = pm_reset
if pm_amplify < pm_ota
  let pm_ota = pm_amplify
end
if pm_hold < pm_ota
  let pm_ota = pm_hold
end
if pm_linear < pm_ota
  let pm_ota = pm_linear
end

echo "ota_pm_reset_deg = $&pm_reset"
echo "ota_pm_amplify_deg = $&pm_amplify"
echo "ota_pm_hold_deg = $&pm_hold"
echo "ota_pm_linear_reset_deg = $&pm_lres"
echo "ota_pm_hg_amplify_deg = $&pm_hg_amplify"
echo "ota_pm_hg_hold_deg = $&pm_hg_hold"
echo "ota_pm_lg_hold_deg = $&pm_lg_hold"
echo "ota_pm_linear_deg = $&pm_linear"
echo "ota_pm_deg = $&pm_ota"
echo "ota_ugf_min_mhz = $&ugf_min"
echo "ota_ugf_max_mhz = $&ugf_max"

* ---------------------------------------------------------------------------
* Reset-drain buffer loop gain
* ---------------------------------------------------------------------------
* Middlebrook, as for the OTA

alterparam block = 2
reset
delete all
foreach level vref t1 t3
  foreach load line alone
    save v(xdrv_{$level}_{$load}.xv.refbus) v(xdrv_{$level}_{$load}.xv.fb) i(v.xdrv_{$level}_{$load}.xi.vinj)
  end
end
ac dec 40 1k 1g

let ugf_driver = 0
foreach level vref t1 t3
  let pm_level = 360
  foreach load line alone
    let tv = -v(xdrv_{$level}_{$load}.xv.refbus)/v(xdrv_{$level}_{$load}.xv.fb)
    let iret = i(v.xdrv_{$level}_{$load}.xi.vinj)
    let ti = iret/(1-iret)
    let loop = (tv*ti-1)/(tv+ti+2)
    let mag = db(loop)
    let phase = 180/pi*cph(loop)
    let driver_ugf_{$level}_{$load}_hz = 0
    let driver_phase_{$level}_{$load}_deg = -360
    meas ac driver_ugf_{$level}_{$load}_hz when mag=0 fall=1
    meas ac driver_phase_{$level}_{$load}_deg find phase when mag=0 fall=1
    let pm = 180 + driver_phase_{$level}_{$load}_deg
    let ugf = driver_ugf_{$level}_{$load}_hz/1e6
    echo "driver_pm_{$level}_{$load}_deg = $&pm"
    echo "driver_ugf_{$level}_{$load}_mhz = $&ugf"
    if pm < pm_level
      let pm_level = pm
    end
    if ugf > ugf_driver
      let ugf_driver = ugf
    end
  end
  let pm_driver_{$level} = pm_level
end

* worst of VREF and of the test levels
let pm_driver_test = pm_driver_t1
if pm_driver_t3 < pm_driver_test
  let pm_driver_test = pm_driver_t3
end
let pm_driver = pm_driver_vref
if pm_driver_test < pm_driver
  let pm_driver = pm_driver_test
end
echo "driver_pm_vref_deg = $&pm_driver_vref"
echo "driver_pm_test_deg = $&pm_driver_test"
echo "driver_ugf_max_mhz = $&ugf_driver"
echo "driver_pm_deg = $&pm_driver"

* ---------------------------------------------------------------------------
* ADC input buffer loop gain
* ---------------------------------------------------------------------------
* adcbuf_ugf_mhz is the lowest crossover with the DAC's plates on AIN.

alterparam block = 3
reset
delete all
foreach copy l08 l16 l24 u08 u16 u24
  save v(xadc{$copy}.ain) v(xadc{$copy}.bus)
end
ac dec 40 1k 1g

let pm_adc_loaded = 360
let pm_adc_unloaded = 360
let ugf_adc = 1e12
foreach copy l08 l16 l24 u08 u16 u24
  let loop_{$copy} = v(xadc{$copy}.ain)/(v(xadc{$copy}.bus) - v(xadc{$copy}.ain))
  let mag_{$copy} = db(loop_{$copy})
  let phase_{$copy} = 180/pi*cph(loop_{$copy})
  let adcbuf_ugf_{$copy}_hz = 0
  let adcbuf_phase_{$copy}_deg = -360
  meas ac adcbuf_ugf_{$copy}_hz when mag_{$copy}=0 fall=1
  meas ac adcbuf_phase_{$copy}_deg find phase_{$copy} when mag_{$copy}=0 fall=1
  let pm = 180 + adcbuf_phase_{$copy}_deg
  echo "adcbuf_pm_{$copy}_deg = $&pm"
end
foreach copy l08 l16 l24
  let pm = 180 + adcbuf_phase_{$copy}_deg
  let ugf = adcbuf_ugf_{$copy}_hz/1e6
  if pm < pm_adc_loaded
    let pm_adc_loaded = pm
  end
  if ugf < ugf_adc
    let ugf_adc = ugf
  end
end
foreach copy u08 u16 u24
  let pm = 180 + adcbuf_phase_{$copy}_deg
  if pm < pm_adc_unloaded
    let pm_adc_unloaded = pm
  end
end
let pm_adc = pm_adc_loaded
if pm_adc_unloaded < pm_adc
  let pm_adc = pm_adc_unloaded
end
echo "adcbuf_pm_loaded_deg = $&pm_adc_loaded"
echo "adcbuf_pm_unloaded_deg = $&pm_adc_unloaded"
echo "adcbuf_ugf_mhz = $&ugf_adc"
echo "adcbuf_pm_deg = $&pm_adc"
.endc
.end

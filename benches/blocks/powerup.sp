row drivers at power-up with VDDD held low
* ---------------------------------------------------------------------------
* powerup.sp    rows.sp with VDD up before VDDD
* ---------------------------------------------------------------------------

.include ../../levels/rows.sp

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
* The supply nodes are avdd and dvdd, not vdd and vddd. ngspice-45 loses a
* node named like a .param on an instance line of about 100 nodes or more,
* which leaves the rows floating on their VDD port.
* VDD, VLOG and the bias ramp over 10 us from 1 us, and VREF follows once VDD
* is up. VDDD stays at 0 V until 20 us and then ramps over 10 us. The bias
* current ramps with VDD because a sink running with VDD at 0 V would pull
* IBDRV below ground.

vavdd    avdd     0        pwl 0 0 1u 0 11u {vdd}
vdvdd    dvdd     0        pwl 0 0 20u 0 30u {vddd}
vvlog    vlogsrc  0        pwl 0 0 1u 0 11u {vdd-0.5}
rvlog    vlogsrc  vlog     100
vvref    vrefsrc  0        pwl 0 0 11u 0 13u 1.4
rvref    vrefsrc  vref     100
ibdrv    ibdrv    0        pwl 0 0 1u 0 11u 5u
rbdrv    ibdrv    0        100meg

* ---------------------------------------------------------------------------
* Logic inputs, all held low by their own buffers
* ---------------------------------------------------------------------------

vlow     low      0        0
rrsti0   low      rsti0a   1k
rrsti1   low      rsti1a   1k
rrsti2   low      rsti2a   1k
rrsti3   low      rsti3a   1k
rrsti4   low      rsti4a   1k
rrsti5   low      rsti5a   1k
rrsti6   low      rsti6a   1k
rrsti7   low      rsti7a   1k
rrsti8   low      rsti8a   1k
rrsti9   low      rsti9a   1k
rrsti10  low      rsti10a  1k
rrsti11  low      rsti11a  1k
rrsti12  low      rsti12a  1k
rrsti13  low      rsti13a  1k
rrsti14  low      rsti14a  1k
rrsti15  low      rsti15a  1k
rlowi0   low      lowi0a   1k
rlowi1   low      lowi1a   1k
rlowi2   low      lowi2a   1k
rlowi3   low      lowi3a   1k
rlowi4   low      lowi4a   1k
rlowi5   low      lowi5a   1k
rlowi6   low      lowi6a   1k
rlowi7   low      lowi7a   1k
rlowi8   low      lowi8a   1k
rlowi9   low      lowi9a   1k
rlowi10  low      lowi10a   1k
rlowi11  low      lowi11a   1k
rlowi12  low      lowi12a   1k
rlowi13  low      lowi13a   1k
rlowi14  low      lowi14a   1k
rlowi15  low      lowi15a   1k
rseli0   low      seli0a   1k
rseli1   low      seli1a   1k
rseli2   low      seli2a   1k
rseli3   low      seli3a   1k
rseli4   low      seli4a   1k
rseli5   low      seli5a   1k
rseli6   low      seli6a   1k
rseli7   low      seli7a   1k
rseli8   low      seli8a   1k
rseli9   low      seli9a   1k
rseli10  low      seli10a  1k
rseli11  low      seli11a  1k
rseli12  low      seli12a  1k
rseli13  low      seli13a  1k
rseli14  low      seli14a  1k
rseli15  low      seli15a  1k
roffi0   low      offi0a   1k
roffi1   low      offi1a   1k
roffi2   low      offi2a   1k
roffi3   low      offi3a   1k
roffi4   low      offi4a   1k
roffi5   low      offi5a   1k
roffi6   low      offi6a   1k
roffi7   low      offi7a   1k
roffi8   low      offi8a   1k
roffi9   low      offi9a   1k
roffi10  low      offi10a  1k
roffi11  low      offi11a  1k
roffi12  low      offi12a  1k
roffi13  low      offi13a  1k
roffi14  low      offi14a  1k
roffi15  low      offi15a  1k
rrefi0   low      refi0a   1k
rrefi1   low      refi1a   1k
rrefi2   low      refi2a   1k
rrefi3   low      refi3a   1k
rrefi4   low      refi4a   1k
rrefi5   low      refi5a   1k
rrefi6   low      refi6a   1k
rrefi7   low      refi7a   1k
rrefi8   low      refi8a   1k
rrefi9   low      refi9a   1k
rrefi10  low      refi10a  1k
rrefi11  low      refi11a  1k
rrefi12  low      refi12a  1k
rrefi13  low      refi13a  1k
rrefi14  low      refi14a  1k
rrefi15  low      refi15a  1k
rgndi0   low      flashi0a   1k
rgndi1   low      flashi1a   1k
rgndi2   low      flashi2a   1k
rgndi3   low      flashi3a   1k
rgndi4   low      flashi4a   1k
rgndi5   low      flashi5a   1k
rgndi6   low      flashi6a   1k
rgndi7   low      flashi7a   1k
rgndi8   low      flashi8a   1k
rgndi9   low      flashi9a   1k
rgndi10  low      flashi10a  1k
rgndi11  low      flashi11a  1k
rgndi12  low      flashi12a  1k
rgndi13  low      flashi13a  1k
rgndi14  low      flashi14a  1k
rgndi15  low      flashi15a  1k
rtsel0i  low      tsel0ia  1k
rtsel1i  low      tsel1ia  1k
rteni    low      tenia    1k
xbrsti0   rsti0   rsti0a   dvdd 0 sg13g2_buf_1
xbrsti1   rsti1   rsti1a   dvdd 0 sg13g2_buf_1
xbrsti2   rsti2   rsti2a   dvdd 0 sg13g2_buf_1
xbrsti3   rsti3   rsti3a   dvdd 0 sg13g2_buf_1
xbrsti4   rsti4   rsti4a   dvdd 0 sg13g2_buf_1
xbrsti5   rsti5   rsti5a   dvdd 0 sg13g2_buf_1
xbrsti6   rsti6   rsti6a   dvdd 0 sg13g2_buf_1
xbrsti7   rsti7   rsti7a   dvdd 0 sg13g2_buf_1
xbrsti8   rsti8   rsti8a   dvdd 0 sg13g2_buf_1
xbrsti9   rsti9   rsti9a   dvdd 0 sg13g2_buf_1
xbrsti10  rsti10  rsti10a  dvdd 0 sg13g2_buf_1
xbrsti11  rsti11  rsti11a  dvdd 0 sg13g2_buf_1
xbrsti12  rsti12  rsti12a  dvdd 0 sg13g2_buf_1
xbrsti13  rsti13  rsti13a  dvdd 0 sg13g2_buf_1
xbrsti14  rsti14  rsti14a  dvdd 0 sg13g2_buf_1
xbrsti15  rsti15  rsti15a  dvdd 0 sg13g2_buf_1
xblowi0   lowi0  lowi0a  dvdd 0 sg13g2_buf_1
xblowi1   lowi1  lowi1a  dvdd 0 sg13g2_buf_1
xblowi2   lowi2  lowi2a  dvdd 0 sg13g2_buf_1
xblowi3   lowi3  lowi3a  dvdd 0 sg13g2_buf_1
xblowi4   lowi4  lowi4a  dvdd 0 sg13g2_buf_1
xblowi5   lowi5  lowi5a  dvdd 0 sg13g2_buf_1
xblowi6   lowi6  lowi6a  dvdd 0 sg13g2_buf_1
xblowi7   lowi7  lowi7a  dvdd 0 sg13g2_buf_1
xblowi8   lowi8  lowi8a  dvdd 0 sg13g2_buf_1
xblowi9   lowi9  lowi9a  dvdd 0 sg13g2_buf_1
xblowi10  lowi10  lowi10a  dvdd 0 sg13g2_buf_1
xblowi11  lowi11  lowi11a  dvdd 0 sg13g2_buf_1
xblowi12  lowi12  lowi12a  dvdd 0 sg13g2_buf_1
xblowi13  lowi13  lowi13a  dvdd 0 sg13g2_buf_1
xblowi14  lowi14  lowi14a  dvdd 0 sg13g2_buf_1
xblowi15  lowi15  lowi15a  dvdd 0 sg13g2_buf_1
xbseli0   seli0   seli0a   dvdd 0 sg13g2_buf_1
xbseli1   seli1   seli1a   dvdd 0 sg13g2_buf_1
xbseli2   seli2   seli2a   dvdd 0 sg13g2_buf_1
xbseli3   seli3   seli3a   dvdd 0 sg13g2_buf_1
xbseli4   seli4   seli4a   dvdd 0 sg13g2_buf_1
xbseli5   seli5   seli5a   dvdd 0 sg13g2_buf_1
xbseli6   seli6   seli6a   dvdd 0 sg13g2_buf_1
xbseli7   seli7   seli7a   dvdd 0 sg13g2_buf_1
xbseli8   seli8   seli8a   dvdd 0 sg13g2_buf_1
xbseli9   seli9   seli9a   dvdd 0 sg13g2_buf_1
xbseli10  seli10  seli10a  dvdd 0 sg13g2_buf_1
xbseli11  seli11  seli11a  dvdd 0 sg13g2_buf_1
xbseli12  seli12  seli12a  dvdd 0 sg13g2_buf_1
xbseli13  seli13  seli13a  dvdd 0 sg13g2_buf_1
xbseli14  seli14  seli14a  dvdd 0 sg13g2_buf_1
xbseli15  seli15  seli15a  dvdd 0 sg13g2_buf_1
xboffi0   offi0   offi0a   dvdd 0 sg13g2_buf_1
xboffi1   offi1   offi1a   dvdd 0 sg13g2_buf_1
xboffi2   offi2   offi2a   dvdd 0 sg13g2_buf_1
xboffi3   offi3   offi3a   dvdd 0 sg13g2_buf_1
xboffi4   offi4   offi4a   dvdd 0 sg13g2_buf_1
xboffi5   offi5   offi5a   dvdd 0 sg13g2_buf_1
xboffi6   offi6   offi6a   dvdd 0 sg13g2_buf_1
xboffi7   offi7   offi7a   dvdd 0 sg13g2_buf_1
xboffi8   offi8   offi8a   dvdd 0 sg13g2_buf_1
xboffi9   offi9   offi9a   dvdd 0 sg13g2_buf_1
xboffi10  offi10  offi10a  dvdd 0 sg13g2_buf_1
xboffi11  offi11  offi11a  dvdd 0 sg13g2_buf_1
xboffi12  offi12  offi12a  dvdd 0 sg13g2_buf_1
xboffi13  offi13  offi13a  dvdd 0 sg13g2_buf_1
xboffi14  offi14  offi14a  dvdd 0 sg13g2_buf_1
xboffi15  offi15  offi15a  dvdd 0 sg13g2_buf_1
xbrefi0   refi0   refi0a   dvdd 0 sg13g2_buf_1
xbrefi1   refi1   refi1a   dvdd 0 sg13g2_buf_1
xbrefi2   refi2   refi2a   dvdd 0 sg13g2_buf_1
xbrefi3   refi3   refi3a   dvdd 0 sg13g2_buf_1
xbrefi4   refi4   refi4a   dvdd 0 sg13g2_buf_1
xbrefi5   refi5   refi5a   dvdd 0 sg13g2_buf_1
xbrefi6   refi6   refi6a   dvdd 0 sg13g2_buf_1
xbrefi7   refi7   refi7a   dvdd 0 sg13g2_buf_1
xbrefi8   refi8   refi8a   dvdd 0 sg13g2_buf_1
xbrefi9   refi9   refi9a   dvdd 0 sg13g2_buf_1
xbrefi10  refi10  refi10a  dvdd 0 sg13g2_buf_1
xbrefi11  refi11  refi11a  dvdd 0 sg13g2_buf_1
xbrefi12  refi12  refi12a  dvdd 0 sg13g2_buf_1
xbrefi13  refi13  refi13a  dvdd 0 sg13g2_buf_1
xbrefi14  refi14  refi14a  dvdd 0 sg13g2_buf_1
xbrefi15  refi15  refi15a  dvdd 0 sg13g2_buf_1
xbgndi0   flashi0   flashi0a   dvdd 0 sg13g2_buf_1
xbgndi1   flashi1   flashi1a   dvdd 0 sg13g2_buf_1
xbgndi2   flashi2   flashi2a   dvdd 0 sg13g2_buf_1
xbgndi3   flashi3   flashi3a   dvdd 0 sg13g2_buf_1
xbgndi4   flashi4   flashi4a   dvdd 0 sg13g2_buf_1
xbgndi5   flashi5   flashi5a   dvdd 0 sg13g2_buf_1
xbgndi6   flashi6   flashi6a   dvdd 0 sg13g2_buf_1
xbgndi7   flashi7   flashi7a   dvdd 0 sg13g2_buf_1
xbgndi8   flashi8   flashi8a   dvdd 0 sg13g2_buf_1
xbgndi9   flashi9   flashi9a   dvdd 0 sg13g2_buf_1
xbgndi10  flashi10  flashi10a  dvdd 0 sg13g2_buf_1
xbgndi11  flashi11  flashi11a  dvdd 0 sg13g2_buf_1
xbgndi12  flashi12  flashi12a  dvdd 0 sg13g2_buf_1
xbgndi13  flashi13  flashi13a  dvdd 0 sg13g2_buf_1
xbgndi14  flashi14  flashi14a  dvdd 0 sg13g2_buf_1
xbgndi15  flashi15  flashi15a  dvdd 0 sg13g2_buf_1
xbtsel0i  tsel0i  tsel0ia  dvdd 0 sg13g2_buf_1
xbtsel1i  tsel1i  tsel1ia  dvdd 0 sg13g2_buf_1
xbteni    teni    tenia    dvdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Rows and row line loads
* ---------------------------------------------------------------------------

xrows
+ rsti0 rsti1 rsti2 rsti3 rsti4 rsti5 rsti6 rsti7 rsti8 rsti9 rsti10 rsti11 rsti12 rsti13 rsti14 rsti15
+ lowi0 lowi1 lowi2 lowi3 lowi4 lowi5 lowi6 lowi7 lowi8 lowi9 lowi10 lowi11 lowi12 lowi13 lowi14 lowi15
+ seli0 seli1 seli2 seli3 seli4 seli5 seli6 seli7 seli8 seli9 seli10 seli11 seli12 seli13 seli14 seli15
+ offi0 offi1 offi2 offi3 offi4 offi5 offi6 offi7 offi8 offi9 offi10 offi11 offi12 offi13 offi14 offi15
+ refi0 refi1 refi2 refi3 refi4 refi5 refi6 refi7 refi8 refi9 refi10 refi11 refi12 refi13 refi14 refi15
+ flashi0 flashi1 flashi2 flashi3 flashi4 flashi5 flashi6 flashi7 flashi8 flashi9 flashi10 flashi11 flashi12 flashi13 flashi14 flashi15
+ tsel0i tsel1i teni
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rdr0 rdr1 rdr2 rdr3 rdr4 rdr5 rdr6 rdr7 rdr8 rdr9 rdr10 rdr11 rdr12 rdr13 rdr14 rdr15
+ refbus vlog vref ibdrv dvdd avdd 0 rows

crst0   rst0   0 4p
crst1   rst1   0 4p
crst2   rst2   0 4p
crst3   rst3   0 4p
crst4   rst4   0 4p
crst5   rst5   0 4p
crst6   rst6   0 4p
crst7   rst7   0 4p
crst8   rst8   0 4p
crst9   rst9   0 4p
crst10  rst10  0 4p
crst11  rst11  0 4p
crst12  rst12  0 4p
crst13  rst13  0 4p
crst14  rst14  0 4p
crst15  rst15  0 4p
csel0   sel0   0 4p
csel1   sel1   0 4p
csel2   sel2   0 4p
csel3   sel3   0 4p
csel4   sel4   0 4p
csel5   sel5   0 4p
csel6   sel6   0 4p
csel7   sel7   0 4p
csel8   sel8   0 4p
csel9   sel9   0 4p
csel10  sel10  0 4p
csel11  sel11  0 4p
csel12  sel12  0 4p
csel13  sel13  0 4p
csel14  sel14  0 4p
csel15  sel15  0 4p
crdr0   rdr0   0 4p
crdr1   rdr1   0 4p
crdr2   rdr2   0 4p
crdr3   rdr3   0 4p
crdr4   rdr4   0 4p
crdr5   rdr5   0 4p
crdr6   rdr6   0 4p
crdr7   rdr7   0 4p
crdr8   rdr8   0 4p
crdr9   rdr9   0 4p
crdr10  rdr10  0 4p
crdr11  rdr11  0 4p
crdr12  rdr12  0 4p
crdr13  rdr13  0 4p
crdr14  rdr14  0 4p
crdr15  rdr15  0 4p

.control
save v(avdd) v(vlog) i(vavdd) v(rst0) v(rst1) v(rst2) v(rst3) v(rst4) v(rst5) v(rst6) v(rst7) v(rst8) v(rst9) v(rst10) v(rst11) v(rst12) v(rst13) v(rst14) v(rst15) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(rdr0) v(rdr1) v(rdr2) v(rdr3) v(rdr4) v(rdr5) v(rdr6) v(rdr7) v(rdr8) v(rdr9) v(rdr10) v(rdr11) v(rdr12) v(rdr13) v(rdr14) v(rdr15)
tran 50n 36u

* ---------------------------------------------------------------------------
* Supply current
* ---------------------------------------------------------------------------

meas tran idd_peak min i(vavdd) from=0 to=36u
let peak_ma = -1e3 * idd_peak
print peak_ma

* ---------------------------------------------------------------------------
* Row states
* ---------------------------------------------------------------------------
* A row is bad if, at 18 us with VDDD at 0 V or at 34 us after VDDD has
* risen with every input low, RDR is more than 0.1 V under VDD, SEL more
* than 0.1 V over VSS, or RST more than 0.1 V from VLOG. Each level is preset
* to a failing value because a failed measure would keep the last row's.

let bad_rows = 0
foreach when 18u 34u
  meas tran vdd_now  find v(avdd)  at=$when
  meas tran vlog_now find v(vlog) at=$when
  let row = 0
  while row < 16
    set r = "$&row"
    let rdr_now = -1
    let sel_now = 99
    let rst_now = -99
    meas tran rdr_now find v(rdr$r) at=$when
    meas tran sel_now find v(sel$r) at=$when
    meas tran rst_now find v(rst$r) at=$when
    if (vdd_now - rdr_now > 0.1) | (sel_now > 0.1) | (abs(rst_now - vlog_now) > 0.1)
      let bad_rows = bad_rows + 1
      echo row $r bad at $when
    end
    let row = row + 1
  end
end
print bad_rows
.endc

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
rc0i0    low      c0i0a    1k
rc0i1    low      c0i1a    1k
rc0i2    low      c0i2a    1k
rc0i3    low      c0i3a    1k
rc0i4    low      c0i4a    1k
rc0i5    low      c0i5a    1k
rc0i6    low      c0i6a    1k
rc0i7    low      c0i7a    1k
rc0i8    low      c0i8a    1k
rc0i9    low      c0i9a    1k
rc0i10   low      c0i10a   1k
rc0i11   low      c0i11a   1k
rc0i12   low      c0i12a   1k
rc0i13   low      c0i13a   1k
rc0i14   low      c0i14a   1k
rc0i15   low      c0i15a   1k
rc1i0    low      c1i0a    1k
rc1i1    low      c1i1a    1k
rc1i2    low      c1i2a    1k
rc1i3    low      c1i3a    1k
rc1i4    low      c1i4a    1k
rc1i5    low      c1i5a    1k
rc1i6    low      c1i6a    1k
rc1i7    low      c1i7a    1k
rc1i8    low      c1i8a    1k
rc1i9    low      c1i9a    1k
rc1i10   low      c1i10a   1k
rc1i11   low      c1i11a   1k
rc1i12   low      c1i12a   1k
rc1i13   low      c1i13a   1k
rc1i14   low      c1i14a   1k
rc1i15   low      c1i15a   1k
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
xbc0i0    c0i0    c0i0a    dvdd 0 sg13g2_buf_1
xbc0i1    c0i1    c0i1a    dvdd 0 sg13g2_buf_1
xbc0i2    c0i2    c0i2a    dvdd 0 sg13g2_buf_1
xbc0i3    c0i3    c0i3a    dvdd 0 sg13g2_buf_1
xbc0i4    c0i4    c0i4a    dvdd 0 sg13g2_buf_1
xbc0i5    c0i5    c0i5a    dvdd 0 sg13g2_buf_1
xbc0i6    c0i6    c0i6a    dvdd 0 sg13g2_buf_1
xbc0i7    c0i7    c0i7a    dvdd 0 sg13g2_buf_1
xbc0i8    c0i8    c0i8a    dvdd 0 sg13g2_buf_1
xbc0i9    c0i9    c0i9a    dvdd 0 sg13g2_buf_1
xbc0i10   c0i10   c0i10a   dvdd 0 sg13g2_buf_1
xbc0i11   c0i11   c0i11a   dvdd 0 sg13g2_buf_1
xbc0i12   c0i12   c0i12a   dvdd 0 sg13g2_buf_1
xbc0i13   c0i13   c0i13a   dvdd 0 sg13g2_buf_1
xbc0i14   c0i14   c0i14a   dvdd 0 sg13g2_buf_1
xbc0i15   c0i15   c0i15a   dvdd 0 sg13g2_buf_1
xbc1i0    c1i0    c1i0a    dvdd 0 sg13g2_buf_1
xbc1i1    c1i1    c1i1a    dvdd 0 sg13g2_buf_1
xbc1i2    c1i2    c1i2a    dvdd 0 sg13g2_buf_1
xbc1i3    c1i3    c1i3a    dvdd 0 sg13g2_buf_1
xbc1i4    c1i4    c1i4a    dvdd 0 sg13g2_buf_1
xbc1i5    c1i5    c1i5a    dvdd 0 sg13g2_buf_1
xbc1i6    c1i6    c1i6a    dvdd 0 sg13g2_buf_1
xbc1i7    c1i7    c1i7a    dvdd 0 sg13g2_buf_1
xbc1i8    c1i8    c1i8a    dvdd 0 sg13g2_buf_1
xbc1i9    c1i9    c1i9a    dvdd 0 sg13g2_buf_1
xbc1i10   c1i10   c1i10a   dvdd 0 sg13g2_buf_1
xbc1i11   c1i11   c1i11a   dvdd 0 sg13g2_buf_1
xbc1i12   c1i12   c1i12a   dvdd 0 sg13g2_buf_1
xbc1i13   c1i13   c1i13a   dvdd 0 sg13g2_buf_1
xbc1i14   c1i14   c1i14a   dvdd 0 sg13g2_buf_1
xbc1i15   c1i15   c1i15a   dvdd 0 sg13g2_buf_1
xbtsel0i  tsel0i  tsel0ia  dvdd 0 sg13g2_buf_1
xbtsel1i  tsel1i  tsel1ia  dvdd 0 sg13g2_buf_1
xbteni    teni    tenia    dvdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Rows and row line loads
* ---------------------------------------------------------------------------

xrows
+ rsti0 rsti1 rsti2 rsti3 rsti4 rsti5 rsti6 rsti7 rsti8 rsti9 rsti10 rsti11 rsti12 rsti13 rsti14 rsti15
+ seli0 seli1 seli2 seli3 seli4 seli5 seli6 seli7 seli8 seli9 seli10 seli11 seli12 seli13 seli14 seli15
+ c0i0 c0i1 c0i2 c0i3 c0i4 c0i5 c0i6 c0i7 c0i8 c0i9 c0i10 c0i11 c0i12 c0i13 c0i14 c0i15
+ c1i0 c1i1 c1i2 c1i3 c1i4 c1i5 c1i6 c1i7 c1i8 c1i9 c1i10 c1i11 c1i12 c1i13 c1i14 c1i15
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

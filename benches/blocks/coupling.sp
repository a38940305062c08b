coupling: column excursion into an unselected sense node
* ---------------------------------------------------------------------------
* coupling.sp    pseudo-flash of one row against the next row's node
* ---------------------------------------------------------------------------
* Row r-1 (pixel A) goes through its reference sample, pseudo-flash and soft
* reset while row r (pixel B) integrates. A is released at 5.0 us, B is
* selected at 5.1 us and sampled at 12.4 us. B' is the same pixel on a second
* column whose selected pixel stays in reset, so that column never swings
* towards the reference level.

.include ../photodiode.sp

.param vlog = {vdd-0.5}
.param edge = 5n

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vdd     vdd       0        {vdd}
vvref   vref_src  0        1.4
ib1     vdd       ib1      5u
rb1     vdd       ib1      100meg
ib2     vdd       ib2      5u
rb2     vdd       ib2      100meg

* ---------------------------------------------------------------------------
* Row lines
* ---------------------------------------------------------------------------

* row r-1, reference sample, pseudo-flash, soft reset
vrst_a  rst_a_src 0  pwl(0 {vlog} 2.5u {vlog} {2.5u+edge} {vdd} 9.5u {vdd} {9.5u+edge} {vlog})
vrdr_a  rdr_a_src 0  pwl(0 {vdd} 2.6u {vdd} {2.6u+edge} 1.4 5u 1.4 {5.1u+edge} 0 5.5u 0 {5.6u+edge} {vdd})
vsel_a  sel_a_src 0  pwl(0 {vdd} 5u {vdd} {5u+edge} 0)
rrst_a  rst_a_src rst_a  1k
rrdr_a  rdr_a_src rdr_a  1k
rsel_a  sel_a_src sel_a  1k
crst_a  rst_a  0  4p
crdr_a  rdr_a  0  4p
csel_a  sel_a  0  4p

* row r, integrating until selected at 5.1 us
vsel_b  sel_b_src 0  pwl(0 0 5.1u 0 {5.1u+edge} {vdd})
vrst_b  rst_b_src 0  {vlog}
rrst_b  rst_b_src rst_b  1k
rrdr_b  vdd       rdr_b  1k
rsel_b  sel_b_src sel_b  1k
crst_b  rst_b  0  4p
crdr_b  rdr_b  0  4p
csel_b  sel_b  0  4p

* quiet column, its row r-1 held in reset
rrst_q  vdd       rst_q  1k
rrdr_q  vdd       rdr_q  1k
rsel_q  sel_a_src sel_q  1k
crst_q  rst_q  0  4p
crdr_q  rdr_q  0  4p
csel_q  sel_q  0  4p
rsel_bq sel_b_src sel_bq 1k
csel_bq sel_bq 0  4p

* ---------------------------------------------------------------------------
* Columns
* ---------------------------------------------------------------------------

xpix_a   rst_a rdr_a sel_a  col   sn_a   vdd 0  pixel
xpix_b   rst_b rdr_b sel_b  col   sn_b   vdd 0  pixel
xpd_a    sn_a   0  photodiode  iph=1n
xpd_b    sn_b   0  photodiode  iph=1n
xload    col ib1 0  colload
ccol     col 0  2p

xpix_aq  rst_q rdr_q sel_q  colq  sn_aq  vdd 0  pixel
xpix_bq  rst_b rdr_b sel_bq colq  sn_bq  vdd 0  pixel
xpd_aq   sn_aq  0  photodiode  iph=1n
xpd_bq   sn_bq  0  photodiode  iph=1n
xloadq   colq ib2 0  colload
ccolq    colq 0  2p

* ---------------------------------------------------------------------------
* Runs at 1 nA and 100 pA on pixel B
* ---------------------------------------------------------------------------
* The 100 pA run also gives the select residual, B's sense node at S1 against
* its level just before SEL rises, the charge that its follower's channel
* took and M1 has not yet given back.

.control
set noaskquit
save v(col) v(colq) v(sn_a) v(sn_b) v(sn_bq)

tran 2n 12.5u 0 10n
meas tran sn_b_1n find v(sn_b) at=12.4u
meas tran sn_bq_1n find v(sn_bq) at=12.4u
meas tran col_min find v(col) at=5.45u
let coupling_error_mv = 1000*(sn_b_1n - sn_bq_1n)
wrdata coupling_1n.txt v(col) v(sn_b) v(sn_bq)

alter i.xpd_b.iphoto dc = 100p
alter i.xpd_bq.iphoto dc = 100p
tran 2n 12.5u 0 10n
meas tran sn_b_100p find v(sn_b) at=12.4u
meas tran sn_b_held find v(sn_b) at=5.09u
meas tran sn_bq_100p find v(sn_bq) at=12.4u
let coupling_error_100p_mv = 1000*(sn_b_100p - sn_bq_100p)
let select_residual_100p_mv = 1000*(sn_b_held - sn_b_100p)
wrdata coupling_100p.txt v(col) v(sn_b) v(sn_bq)

echo "coupling_error_mv = $&tran1.coupling_error_mv"
echo "coupling_error_100p_mv = $&coupling_error_100p_mv"
echo "select_residual_100p_mv = $&select_residual_100p_mv"
echo "col_flash_v = $&tran1.col_min"
.endc

.end

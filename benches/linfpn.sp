linfpn: offset FPN in linear mode at both gains, one frame
* ---------------------------------------------------------------------------
* linfpn.sp    dark and 10 pA pixel in linear mode, one mismatch sample
* ---------------------------------------------------------------------------

.include photodiode.sp
.include ../levels/column.sp
.include tworows.sp
.include supplies.sp

* The sequencer's own transitions of a linear reset pass and read pass, as in
* the linframe bench. Rows 2 to 4 of that file drive nothing here.
.include $ROOT/build/rtl/controls_linear.sp

xdut rsti0 lowi0 seli0 offi0 refi0 flashi0 rsti1 lowi1 seli1 offi1 refi1 flashi1
+ phini phiri phici phiki phiai phixi lini tsel0i tsel1i teni
+ out col refbus sn0 sn1 vlog vlog vref vcm vcml ibload ibota ibdrv
+ vddd vdd_col vdd_drv vdd_row 0  tworows  buffers=0

* idle rows at their lin-log idle levels, as in the linframe bench
xpd0  sn0 0  photodiode  iph=0
xpd1  sn1 0  photodiode  iph=10p

* loads
ccol  col 0  2p
cout  out 0  1p

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* Row 0 (dark) and row 1 (10 pA) are read in the frame that follows the
* reset pass, each at high gain and at low gain, 4 us into its window. The
* high-gain figures are also given over the stage's nominal gain of 4, so
* both gains compare on the low-gain scale.

* With trtol 5 two of the 40 samples at typ stopped with a time step too
* small at an idle photodiode junction (seed 40 at power-up, seed 24 as row
* 1 starts), and trtol 3 a third (seed 10, as row 1 starts). trtol 1 runs
* every seed through, where KLU, a 50 ns step, chgtol, abstol and the fpn
* bench's node shunt did not (design note 30).
.option trtol=1

.control
set noaskquit

save v(out) v(valid) v(col)
tran 10n 364u 0 100n uic

meas tran valid_hg0 when v(valid)=0.6 rise=1
meas tran valid_lg0 when v(valid)=0.6 rise=2
meas tran valid_hg1 when v(valid)=0.6 rise=3
meas tran valid_lg1 when v(valid)=0.6 rise=4
let read_hg0 = valid_hg0 + 4u
let read_lg0 = valid_lg0 + 4u
let read_hg1 = valid_hg1 + 4u
let read_lg1 = valid_lg1 + 4u
meas tran out_hg0 find v(out) at=$&read_hg0
meas tran out_lg0 find v(out) at=$&read_lg0
meas tran out_hg1 find v(out) at=$&read_hg1
meas tran out_lg1 find v(out) at=$&read_lg1

let dark_hg_mv = 1000*out_hg0
let dark_lg_mv = 1000*out_lg0
let lit_hg_mv = 1000*out_hg1
let lit_lg_mv = 1000*out_lg1
let dark_hg_lg_scale_mv = dark_hg_mv/4
let lit_hg_lg_scale_mv = lit_hg_mv/4
echo "dark_hg_mv = $&dark_hg_mv"
echo "dark_lg_mv = $&dark_lg_mv"
echo "lit_hg_mv = $&lit_hg_mv"
echo "lit_lg_mv = $&lit_lg_mv"
echo "dark_hg_lg_scale_mv = $&dark_hg_lg_scale_mv"
echo "lit_hg_lg_scale_mv = $&lit_hg_lg_scale_mv"
.endc

.end

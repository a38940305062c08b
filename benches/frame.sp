frame: whole column and sequencer reading a decade ladder
* ---------------------------------------------------------------------------
* frame.sp    whole column and sequencer, 10 pA to 100 nA
* ---------------------------------------------------------------------------

.include photodiode.sp
.include ../levels/column.sp
.include ../levels/rows.sp
.include ../levels/dumrdr.sp
.include supplies.sp
.include compliance.sp

* This deck alone runs at a relative tolerance of 1e-3 (design note 21).
.option reltol=1e-3
vstart   start_src  0  pwl(0 0 5u 0 5.002u {vddd} 6u {vddd} 6.002u 0)
rstart   start_src  start  1k

* ---------------------------------------------------------------------------
* Column, rows and sequencer
* ---------------------------------------------------------------------------

xdut rst_n mode lin start valid gain out col refbus
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ vlog vref vcm vcml ibload ibota ibdrv vddd vdd_col 0  dumrdr

* decade ladder on rows 0 to 4, the other rows at 1 nA
xpd0   sn0   0  photodiode  iph=10p
xpd1   sn1   0  photodiode  iph=100p
xpd2   sn2   0  photodiode  iph=1n
xpd3   sn3   0  photodiode  iph=10n
xpd4   sn4   0  photodiode  iph=100n
xpd5   sn5   0  photodiode  iph=1n
xpd6   sn6   0  photodiode  iph=1n
xpd7   sn7   0  photodiode  iph=1n
xpd8   sn8   0  photodiode  iph=1n
xpd9   sn9   0  photodiode  iph=1n
xpd10  sn10  0  photodiode  iph=1n
xpd11  sn11  0  photodiode  iph=1n
xpd12  sn12  0  photodiode  iph=1n
xpd13  sn13  0  photodiode  iph=1n
xpd14  sn14  0  photodiode  iph=1n
xpd15  sn15  0  photodiode  iph=1n

* loads
ccol     col    0  2p
cout     out    0  1p


* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* START at 5 us gives one reset pass of 16 rows and then the readout frame.
* VALID rises 5.1 us into each readout row, and OUT is read 4 us later and
* again at VALID's fall, where a converter would sample it.

.control
set noaskquit
* ngspice lowers trtol to 1 when a deck holds XSPICE devices; this keeps
* the configuration's 5 (design note 24)
set xtrtol=5

save v(out) v(valid) v(col) i(vcopy) v(col_copy)
* largest step 10 ns, no more than the sequencer's output delay
tran 10n 216u 0 10n uic

let icopy = -i(vcopy)
meas tran i_ref find icopy at=19u
let i_edge = 0.99*i_ref
meas tran compliance find v(col_copy) when icopy=i_edge fall=1

let k = 0
let outputs = vector(5)
let worst_s1 = 10
let worst_s2 = 10
let worst_hold = 0
while k < 5
  let edge = k + 1
  meas tran valid_at when v(valid)=0.6 rise=$&edge
  meas tran valid_end when v(valid)=0.6 fall=$&edge
  let read_at = valid_at + 4u
  let s1_at = valid_at - 2.65u
  let s2_at = valid_at - 0.15u
  meas tran level find v(out) at=$&read_at
  meas tran level_end find v(out) at=$&valid_end
  if abs(level_end - level) > worst_hold
    let worst_hold = abs(level_end - level)
  end
  meas tran col_s1 find v(col) at=$&s1_at
  meas tran col_s2 find v(col) at=$&s2_at
  let outputs[k] = level
  if col_s1 < worst_s1
    let worst_s1 = col_s1
  end
  if col_s2 < worst_s2
    let worst_s2 = col_s2
  end
  let k = k + 1
end

let steps = vector(4)
let k = 0
while k < 4
  let steps[k] = 1000*(outputs[k] - outputs[k+1])
  let k = k + 1
end
let min_step_mv = vecmin(steps)
let valid_end_shift_mv = 1000*worst_hold
let headroom_s1_mv = 1000*(worst_s1 - compliance)
let headroom_s2_mv = 1000*(worst_s2 - compliance)
let out_10p_v = outputs[0]
let out_100p_v = outputs[1]
let out_1n_v = outputs[2]
let out_10n_v = outputs[3]
let out_100n_v = outputs[4]
echo "out_10p_v = $&out_10p_v"
echo "out_100p_v = $&out_100p_v"
echo "out_1n_v = $&out_1n_v"
echo "out_10n_v = $&out_10n_v"
echo "out_100n_v = $&out_100n_v"
echo "headroom_s1_mv = $&headroom_s1_mv"
echo "headroom_s2_mv = $&headroom_s2_mv"
echo "valid_end_shift_mv = $&valid_end_shift_mv"
echo "min_step_mv = $&min_step_mv"
.endc

.end

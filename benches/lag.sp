lag: 1 nA pixel after a 100 nA frame and a pseudo-flash reset
* ---------------------------------------------------------------------------
* lag.sp    image lag after a bright frame
* ---------------------------------------------------------------------------

.include photodiode.sp
.include ../levels/column.sp
.include tworows.sp
.include supplies.sp
.include compliance.sp

* The row and column controls are the sequencer's own transitions, written
* from its RTL by Icarus before the run (make rtl), as PWL sources at VDDD.
* No clock or co-simulation then stops the solver every 50 ns.
.include $ROOT/build/rtl/controls_held.sp

xdut rsti0 lowi0 seli0 offi0 refi0 flashi0 rsti1 lowi1 seli1 offi1 refi1 flashi1
+ phini phiri phici phiki phiai phixi lini tsel0i tsel1i teni
+ out col refbus sn0 sn1 vlog vlog vref vcm vcml ibload ibota ibdrv
+ vddd vdd_col vdd_drv vdd_row 0  tworows  buffers=0

xpd0  sn0 0  photodiode  iph=1n
xpd1  sn1 0  photodiode  iph=1n

* loads
ccol  col 0  2p
cout  out 0  1p

* light on row 0 drops from 100 nA to 1 nA as its pseudo-flash starts
ibright  sn0 0  pwl(0 99n 170.35u 99n 170.37u 0)


* The controls drive the rows through a resistor as in the fpn bench, and
* KLU solves the matrix. With the input buffers' sharp edges the run stopped
* at typ with a time step too small.
.option klu

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* Frame 1 reads row 0 at 100 nA. Frame 2 reads it at 1 nA after that frame's
* pseudo-flash reset, frame 3 at 1 nA in steady state. VALID rises once a
* row, so row 0 of frame n is its rise 16 (n - 1) + 1.

.control
set noaskquit

save v(out) v(valid) v(col) i(vcopy) v(col_copy)
tran 10n 496u 0 100n uic

let icopy = -i(vcopy)
meas tran i_ref find icopy at=19u
let i_edge = 0.99*i_ref
meas tran compliance find v(col_copy) when icopy=i_edge fall=1


meas tran valid_bright when v(valid)=0.6 rise=1
meas tran valid_after when v(valid)=0.6 rise=17
meas tran valid_steady when v(valid)=0.6 rise=33
let read_bright = valid_bright + 4u
let read_after = valid_after + 4u
let read_steady = valid_steady + 4u
let s1_bright = valid_bright - 2.65u
let s2_after = valid_after - 0.15u
meas tran out_bright find v(out) at=$&read_bright
meas tran out_after find v(out) at=$&read_after
meas tran out_steady find v(out) at=$&read_steady
meas tran col_s1 find v(col) at=$&s1_bright
meas tran col_s2 find v(col) at=$&s2_after

let error_mv = 1000*abs(out_after - out_steady)
let bright_mv = 1000*out_bright
let steady_mv = 1000*out_steady
let headroom_s1_mv = 1000*(col_s1 - compliance)
let headroom_s2_mv = 1000*(col_s2 - compliance)
echo "bright_mv = $&bright_mv"
echo "steady_mv = $&steady_mv"
echo "headroom_s1_mv = $&headroom_s1_mv"
echo "headroom_s2_mv = $&headroom_s2_mv"
echo "error_mv = $&error_mv"
.endc

.end

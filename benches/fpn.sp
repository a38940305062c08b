fpn: offset FPN of a linear and a logarithmic pixel, one frame
* ---------------------------------------------------------------------------
* fpn.sp    linear and log pixel read once, one mismatch sample
* ---------------------------------------------------------------------------

.include photodiode.sp
.include ../levels/column.sp
.include tworows.sp
.include supplies.sp

* The row and column controls are the sequencer's own transitions, written
* from its RTL by Icarus before the run (make rtl), as PWL sources at VDDD.
* No clock or co-simulation then stops the solver every 50 ns, which cut one
* run from 8.5 minutes to 1.75 minutes at typical.
.include $ROOT/build/rtl/controls_single.sp

* The controls drive the rows and the column's phase shifters through a
* buf_1's resistance instead of the 17 buf_1 cells (buffers=0). The cells'
* 68 low-voltage devices cost a quarter of each Newton iteration, and their
* sharp edges a fifth of the iterations.
xdut rsti0 lowi0 seli0 offi0 refi0 flashi0 rsti1 lowi1 seli1 offi1 refi1 flashi1
+ phini phiri phici phiki phiai phixi lini tsel0i tsel1i teni
+ out col refbus sn0 sn1 vlog vlog vref vcm vcml ibload ibota ibdrv
+ vddd vdd_col vdd_drv vdd_row 0  tworows  buffers=0

xpd0  sn0 0  photodiode  iph=10p
xpd1  sn1 0  photodiode  iph=1n

* loads
ccol  col 0  2p
cout  out 0  1p


* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* Row 0 (10 pA, linear) and row 1 (1 nA, log) are read in the frame that
* follows the reset pass. The raw figure is the column at S1, the corrected
* one is OUT 4 us after VALID rises.

* Every stall with a time step too small (design notes 29 and 30) named an
* idle pixel's photodiode junction, at power-up or as a select lifts COL,
* and trtol 3 or 1 only moved it to other seeds. The idle pixels' follower
* sources float while their select is off, so a 1e14 ohm shunt on every node
* (20 fA at 2 V, beside GMIN's own 1e-14 S) gives them a defined path. The
* shunt alone still stopped seed 7 at power-up, which trtol 3 runs through.
.option rshunt=1e14 trtol=3

.control
set noaskquit

save v(out) v(valid) v(col)
* The run ends 200 ns after the last read (OUT of row 1 at 184.3 us). Row 1's
* reset and the next row's phases that follow cost 400 time points.
tran 10n 184.5u 0 100n uic

meas tran valid_lin when v(valid)=0.6 rise=1
meas tran valid_log when v(valid)=0.6 rise=2
let read_lin = valid_lin + 4u
let read_log = valid_log + 4u
let s1_lin = valid_lin - 2.65u
let s1_log = valid_log - 2.65u
let s2_lin = valid_lin - 0.15u
let s2_log = valid_log - 0.15u
meas tran out_lin find v(out) at=$&read_lin
meas tran out_log find v(out) at=$&read_log
meas tran col_s1_lin find v(col) at=$&s1_lin
meas tran col_s1_log find v(col) at=$&s1_log
meas tran col_s2_lin find v(col) at=$&s2_lin
meas tran col_s2_log find v(col) at=$&s2_log

let lin_mv = 1000*out_lin
let log_mv = 1000*out_log
let lin_raw_mv = 1000*col_s1_lin
let log_raw_mv = 1000*col_s1_log
echo "lin_mv = $&lin_mv"
echo "log_mv = $&log_mv"
echo "lin_raw_mv = $&lin_raw_mv"
echo "log_raw_mv = $&log_raw_mv"
.endc

.end

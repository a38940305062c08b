power: column and reset-drain driver over one row time
* ---------------------------------------------------------------------------
* power.sp    supply power of the column and the driver
* ---------------------------------------------------------------------------

.include photodiode.sp
.include ../levels/column.sp
.include tworows.sp
.include supplies.sp

* The row and column controls are the sequencer's own transitions, written
* from its RTL by Icarus before the run (make rtl), as PWL sources at VDDD.
* No clock or co-simulation then stops the solver every 50 ns.
.include $ROOT/build/rtl/controls_single.sp

xdut rsti0 lowi0 seli0 offi0 refi0 flashi0 rsti1 lowi1 seli1 offi1 refi1 flashi1
+ phini phiri phici phiki phiai phixi lini tsel0i tsel1i teni
+ out col refbus sn0 sn1 vlog vlog vref vcm vcml ibload ibota ibdrv
+ vddd vdd_col vdd_drv vdd_row 0  tworows

xpd0  sn0 0  photodiode  iph=100n
xpd1  sn1 0  photodiode  iph=1n

* loads
ccol  col 0  2p
cout  out 0  1p


* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* Power is averaged over the first readout row, from PHIR closing to the
* next row. The column is its own supply with IBLOAD and IBOTA, which the
* bench draws from it. The driver is the buffer with IBDRV, its level
* shifters and the row switches, whose supply charges RDR. The row drivers of
* RST and SEL are printed apart.

.control
set noaskquit
save v(valid) v(vdd_col) v(vdd_drv) v(vdd_row) v(vddd) i(vdd_col) i(vdd_drv) i(vdd_row) i(vddd)
tran 10n 176u 0 100n uic

meas tran valid_at when v(valid)=0.6 rise=1
let row_start = valid_at - 5u
let row_end = valid_at + 5u
let p_col = -v(vdd_col)*i(vdd_col)
let p_drv = -v(vdd_drv)*i(vdd_drv)
let p_row = -v(vdd_row)*i(vdd_row)
let p_logic = -v(vddd)*i(vddd)
meas tran column_w avg p_col from=$&row_start to=$&row_end
meas tran driver_w avg p_drv from=$&row_start to=$&row_end
meas tran rows_w avg p_row from=$&row_start to=$&row_end
meas tran logic_w avg p_logic from=$&row_start to=$&row_end
let column_uw = 1e6*column_w
let driver_uw = 1e6*driver_w
let rows_uw = 1e6*rows_w
let logic_uw = 1e6*logic_w
echo "rows_uw = $&rows_uw"
echo "logic_uw = $&logic_uw"
echo "column_uw = $&column_uw"
echo "driver_uw = $&driver_uw"
.endc

.end

linframe: whole column in linear mode reading five pixels at two gains
* ---------------------------------------------------------------------------
* linframe.sp    linear mode, dark to 40 pA, high and low gain
* ---------------------------------------------------------------------------

.include photodiode.sp
.include ../levels/column.sp
.include fiverows.sp
.include supplies.sp
.include compliance.sp

* The row and column controls are the sequencer's own transitions in a
* linear reset pass and the read pass after it, written from its RTL by
* Icarus (make rtl). A co-simulated 20 us row holds the solver to 10 ns steps,
* about 18 minutes a corner for this frame.
.include $ROOT/build/rtl/controls_linear.sp

xdut rsti0 lowi0 seli0 offi0 refi0 flashi0
+ rsti1 lowi1 seli1 offi1 refi1 flashi1
+ rsti2 lowi2 seli2 offi2 refi2 flashi2
+ rsti3 lowi3 seli3 offi3 refi3 flashi3
+ rsti4 lowi4 seli4 offi4 refi4 flashi4
+ phini phiri phici phiki phiai phixi lini tsel0i tsel1i teni
+ out col refbus sn0 sn1 sn2 sn3 sn4 vlog vlog vref vcm vcml ibload ibota ibdrv
+ vddd vdd_col vdd_drv vdd_row 0  fiverows  idle=1n

* The idle rows are tied at their lin-log idle levels (RST at VLOG, 1 nA),
* since their RST never reaches the column while SEL is low. Held at VSS, a
* dark idle sense node starts at 0 V from the zero-time start, sits on its
* photodiode junction and stopped the run with a time step too small, and a
* preset reset level stopped it at fast during power-up.

* dark pixel and the linear ladder
xpd0  sn0 0  photodiode  iph=0
xpd1  sn1 0  photodiode  iph=5p
xpd2  sn2 0  photodiode  iph=10p
xpd3  sn3 0  photodiode  iph=20p
xpd4  sn4 0  photodiode  iph=40p

* loads
ccol  col 0  2p
cout  out 0  1p

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* Row r is reset in the reset pass and read 315 us later in the read pass,
* which raises VALID twice a row: rise 2r+1 opens its high-gain window and
* rise 2r+2 its low-gain window. OUT is read 4 us after each rise, the column
* 50 ns before S1 (5.2 us before the high-gain rise) and before S2 (0.1 us).
* High gain counts as unsaturated while its output stays above 0.8 V, the
* limit of the stage's output range.

* The run stopped with a time step too small at 409 us, as row 4's reset
* drain rises after its pseudo-flash, first with the default solver and then
* with KLU after the linear windows moved. The solver named an idle row's
* junction, steady at 1.93 V. A 1e14 ohm shunt on every node runs it
* through; it leaks 20 fA at the sense node, as much as the dark current at
* 57 C.
.option klu rshunt=1e14

.control
set noaskquit

save v(out) v(valid) v(gain) v(col) v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) i(vcopy) v(col_copy)
tran 10n 424u 0 100n uic

let icopy = -i(vcopy)
meas tran i_ref find icopy at=19u
let i_edge = 0.99*i_ref
meas tran compliance find v(col_copy) when icopy=i_edge fall=1

let out_hg = vector(5)
let out_lg = vector(5)
let gain_hg = vector(5)
let worst_col = 10
let row = 0
while row < 5
  let edge_hg = 2*row + 1
  let edge_lg = 2*row + 2
  meas tran valid_hg when v(valid)=0.6 rise=$&edge_hg
  meas tran valid_lg when v(valid)=0.6 rise=$&edge_lg
  let read_hg = valid_hg + 4u
  let read_lg = valid_lg + 4u
  let s1_at = valid_hg - 5.25u
  let s2_at = valid_hg - 0.15u
  meas tran hg find v(out) at=$&read_hg
  meas tran lg find v(out) at=$&read_lg
  meas tran gain_line find v(gain) at=$&read_hg
  meas tran col_s1 find v(col) at=$&s1_at
  meas tran col_s2 find v(col) at=$&s2_at
  let out_hg[row] = hg
  let out_lg[row] = lg
  let gain_hg[row] = gain_line
  if col_s1 < worst_col
    let worst_col = col_s1
  end
  if col_s2 < worst_col
    let worst_col = col_s2
  end
  let hg_mv = 1000*hg
  let lg_mv = 1000*lg
  let s1_s2_mv = 1000*(col_s1 - col_s2)
  echo "row $&row: hg_mv = $&hg_mv lg_mv = $&lg_mv s1_s2_mv = $&s1_s2_mv"
  let row = row + 1
end

* smallest low-gain step, positive when OUT falls with light
let min_step_mv = 1e6
let row = 1
while row < 5
  let step = 1000*(out_lg[row - 1] - out_lg[row])
  if step < min_step_mv
    let min_step_mv = step
  end
  let row = row + 1
end

* high over low gain change from the dark pixel, unsaturated pixels only
let gain_ratio_min = 1e6
let gain_ratio_max = -1e6
let hg_pixels = 0
let row = 1
while row < 5
  if out_hg[row] > 0.8
    let ratio = (out_hg[0] - out_hg[row]) / (out_lg[0] - out_lg[row])
    if ratio < gain_ratio_min
      let gain_ratio_min = ratio
    end
    if ratio > gain_ratio_max
      let gain_ratio_max = ratio
    end
    let hg_pixels = hg_pixels + 1
  end
  let row = row + 1
end

* with no unsaturated pixel both ratio rows must fail
if hg_pixels < 1
  let gain_ratio_min = 0
  let gain_ratio_max = 1e6
end

* GAIN must be high in every high-gain window
let gain_low_windows = 0
let row = 0
while row < 5
  if gain_hg[row] < 0.6
    let gain_low_windows = gain_low_windows + 1
  end
  let row = row + 1
end

let dark_hg_v = out_hg[0]
let dark_lg_v = out_lg[0]
let headroom_mv = 1000*(worst_col - compliance)
echo "min_step_mv = $&min_step_mv"
echo "gain_ratio_min = $&gain_ratio_min"
echo "gain_ratio_max = $&gain_ratio_max"
echo "hg_pixels = $&hg_pixels"
echo "gain_low_windows = $&gain_low_windows"
echo "dark_hg_v = $&dark_hg_v"
echo "dark_lg_v = $&dark_lg_v"
echo "headroom_mv = $&headroom_mv"
.endc

.end

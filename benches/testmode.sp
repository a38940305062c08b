testmode: test-mode gain from the sequencer's three test rows
* ---------------------------------------------------------------------------
* testmode.sp    whole column and sequencer in test mode, tester fit
* ---------------------------------------------------------------------------

.include photodiode.sp
.include schematics.sp
.include ../levels/column.sp
.include ../levels/rows.sp
.include ../levels/dumrdr.sp
.include supplies.sp

* CLK is a digital node of the level, driven as in the frame bench
vclk_ctl clk_ctl  0  1
aclk     clk_ctl  clk  clock_10m
.model clock_10m d_osc (cntl_array=[0 1] freq_array=[10meg 10meg] duty_cycle=0.5
+ init_phase=0 rise_delay=5n fall_delay=5n)

* MODE is high before START, so the pass that START opens is a test pass.
* The supplies' own MODE source stays on its unused node.
vtest    test_src   0  pwl(0 0 2u 0 3u {vddd})
rtest    test_src   test_mode  1k
vstart   start_src  0  pwl(0 0 5u 0 5.002u {vddd} 6u {vddd} 6.002u 0)
rstart   start_src  start  1k

* ---------------------------------------------------------------------------
* Column, rows and sequencer
* ---------------------------------------------------------------------------

xdut clk rst_n test_mode start valid out col refbus
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ vlog vref vcm ibload ibota ibdrv vddd vdd_col 0  dumrdr

* every pixel at 1 nA, which the test rows override
xpd0   sn0   0  photodiode  iph=1n
xpd1   sn1   0  photodiode  iph=1n
xpd2   sn2   0  photodiode  iph=1n
xpd3   sn3   0  photodiode  iph=1n
xpd4   sn4   0  photodiode  iph=1n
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
* Test row k puts Tk on its RDR line until S1 and VREF after it. The tester
* script fits the three (RDR at S1, OUT) points written below, RDR read 50 ns
* before S1 and OUT 4 us after VALID rises.

.control
set noaskquit
* ngspice lowers trtol to 1 when a deck holds XSPICE devices
set xtrtol=5

save v(out) v(valid) v(col) v(xdut.rdr0) v(xdut.rdr1) v(xdut.rdr2) i(vcopy) v(col_copy)
* largest step 10 ns, no more than the sequencer's output delay
tran 10n 35u 0 10n uic

let icopy = -i(vcopy)
meas tran i_ref find icopy at=19u
let i_edge = 0.99*i_ref
meas tran compliance find v(col_copy) when icopy=i_edge fall=1

let worst_s1 = 10
let worst_s2 = 10
let k = 0
while k < 3
  let edge = k + 1
  meas tran valid_at when v(valid)=0.6 rise=$&edge
  let s1_at = valid_at - 2.65u
  let s2_at = valid_at - 0.15u
  let read_at = valid_at + 4u
  if k = 0
    meas tran level find v(xdut.rdr0) at=$&s1_at
  end
  if k = 1
    meas tran level find v(xdut.rdr1) at=$&s1_at
  end
  if k = 2
    meas tran level find v(xdut.rdr2) at=$&s1_at
  end
  meas tran output find v(out) at=$&read_at
  meas tran col_s1 find v(col) at=$&s1_at
  meas tran col_s2 find v(col) at=$&s2_at
  if col_s1 < worst_s1
    let worst_s1 = col_s1
  end
  if col_s2 < worst_s2
    let worst_s2 = col_s2
  end
  if k = 0
    echo "$&level $&output" > testmode.txt
  else
    echo "$&level $&output" >> testmode.txt
  end
  let k = k + 1
end

let headroom_s1_mv = 1000*(worst_s1 - compliance)
let headroom_s2_mv = 1000*(worst_s2 - compliance)
echo "headroom_s1_mv = $&headroom_s1_mv"
echo "headroom_s2_mv = $&headroom_s2_mv"
.endc

.end

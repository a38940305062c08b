testmode: test-mode gain from the sequencer's three test rows
* ---------------------------------------------------------------------------
* testmode.sp    whole column and sequencer in test mode, tester fit
* ---------------------------------------------------------------------------

.include testcolumn.sp

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* Test row k puts Tk on its RDR line until S1 and VREF after it. The tester
* script fits the three (RDR at S1, OUT) points written below, RDR read 50 ns
* before S1 and OUT 4 us after VALID rises.
* Linear test row k (k = 0 to 3) reads VREF at S1 and Tk at S2 (T0 is VREF
* itself) and raises VALID twice, for its high-gain and its low-gain window.
* Each row writes RDR 50 ns before S1 and S2 and OUT 4 us into each window.

.control
set noaskquit

save v(out) v(valid) v(col) v(xdut.rdr0) v(xdut.rdr1) v(xdut.rdr2) v(xdut.rdr3) i(vcopy) v(col_copy)
* Largest step 50 ns. At 100 ns, with all 16 drivers, the run stopped with a
* time step too small at 78.6 us on pixel 0's photodiode junction. At 10 ns it
* took 13.1 minutes at typ instead of 7.9, with the gains within 0.0001 V/V.
tran 10n 119u 0 50n uic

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

* linear test pass
let k = 0
while k < 4
  let edge_hg = 4 + 2*k
  let edge_lg = 5 + 2*k
  meas tran valid_hg when v(valid)=0.6 rise=$&edge_hg
  meas tran valid_lg when v(valid)=0.6 rise=$&edge_lg
  let s1_at = valid_hg - 5.25u
  let s2_at = valid_hg - 0.15u
  let read_hg = valid_hg + 4u
  let read_lg = valid_lg + 4u
  if k = 0
    meas tran level_s1 find v(xdut.rdr0) at=$&s1_at
    meas tran level_s2 find v(xdut.rdr0) at=$&s2_at
  end
  if k = 1
    meas tran level_s1 find v(xdut.rdr1) at=$&s1_at
    meas tran level_s2 find v(xdut.rdr1) at=$&s2_at
  end
  if k = 2
    meas tran level_s1 find v(xdut.rdr2) at=$&s1_at
    meas tran level_s2 find v(xdut.rdr2) at=$&s2_at
  end
  if k = 3
    meas tran level_s1 find v(xdut.rdr3) at=$&s1_at
    meas tran level_s2 find v(xdut.rdr3) at=$&s2_at
  end
  meas tran output_hg find v(out) at=$&read_hg
  meas tran output_lg find v(out) at=$&read_lg
  meas tran col_s1 find v(col) at=$&s1_at
  meas tran col_s2 find v(col) at=$&s2_at
  if col_s1 < worst_s1
    let worst_s1 = col_s1
  end
  if col_s2 < worst_s2
    let worst_s2 = col_s2
  end
  if k = 0
    echo "$&level_s1 $&level_s2 $&output_hg $&output_lg" > testmode_linear.txt
  else
    echo "$&level_s1 $&level_s2 $&output_hg $&output_lg" >> testmode_linear.txt
  end
  let k = k + 1
end

let headroom_s1_mv = 1000*(worst_s1 - compliance)
let headroom_s2_mv = 1000*(worst_s2 - compliance)
echo "headroom_s1_mv = $&headroom_s1_mv"
echo "headroom_s2_mv = $&headroom_s2_mv"
.endc

.end

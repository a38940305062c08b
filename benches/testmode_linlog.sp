testmode: test-mode gain from the sequencer's three lin-log test rows
* ---------------------------------------------------------------------------
* testmode_linlog.sp    lin-log test pass alone, for the drawn stage
* ---------------------------------------------------------------------------

.include testcolumn.sp

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* Test row k puts Tk on its RDR line until S1 and VREF after it. The tester
* script fits the three (RDR at S1, OUT) points written below, RDR read 50 ns
* before S1 and OUT 4 us after VALID rises.
* The run ends with the lin-log pass, before LIN rises.

.control
set noaskquit

save v(out) v(valid) v(col) v(xdut.rdr0) v(xdut.rdr1) v(xdut.rdr2) i(vcopy) v(col_copy)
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

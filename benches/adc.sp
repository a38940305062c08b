adc: shared ADC and its readout path converting 16 column levels
* ---------------------------------------------------------------------------
* adc.sp    16 held column levels through the readout path
* ---------------------------------------------------------------------------
* The bench runs as four runs side by side (dumrdr/adcbench.py), each
* converting a share of the levels. A run puts its share on the columns that
* the scan converts first (parameter first) and stops after their codes
* (parameter conversions). A run that does not start at level 0 converts
* the level before its share first, so that the bus, the buffer and the
* array meet its first level as they do in one run of all 16, and that
* code is dropped (design note 40). With first = 0 and conversions = 16 it
* is the whole conversion in one run.

.include ../levels/readout.sp

* KLU factors the 6,600 equations three times faster than the default
* solver, with codes and sampled levels unchanged to a few uV.
.option klu

.param adcrefp = 2.4
.param adcrefn = 0.8
.param vcmadc  = 1.6
.csparam logic_half = {vddd/2}

* ---------------------------------------------------------------------------
* Columns holding their levels
* ---------------------------------------------------------------------------
* Each column is the Thevenin equivalent of the sampling-stage OTA in its
* lin-log hold state (C1 and C2 of 1 pF, 100 fF on OUT), 49.2 k with 0.6 pF
* to ground as the held OTA gives at typical. The held OTA cost 300
* transistors and a third of every Newton iteration. The heldcolumn bench
* runs one held OTA and this source through the same switch, bus, buffer and
* sampling charge, and their OUT and AIN agree within 0.1 mV at every corner
* when the sample is taken.

.subckt heldsource OUT params: level=1.5
vlevel  source 0 pwl(0 0 0.1u 0 0.4u {level})
rout    source OUT 49.2k
cout    OUT 0 0.6p
.ends heldsource

* Sixteen levels spread over 0.85 V to 2.35 V, an odd step so that they
* fall on no code edge: level k is 0.851 V + k 0.1007 V. Column c holds
* level c + first, modulo 16, and the scan converts column 0 first, so a run
* with first = 4 converts levels 4, 5, 6 and so on.
.param first = 0
.func held_level(column) {0.851 + 0.1007*(column + first - 16*floor((column + first)/16))}

xcol0   out0   heldsource  level={held_level(0)}
xcol1   out1   heldsource  level={held_level(1)}
xcol2   out2   heldsource  level={held_level(2)}
xcol3   out3   heldsource  level={held_level(3)}
xcol4   out4   heldsource  level={held_level(4)}
xcol5   out5   heldsource  level={held_level(5)}
xcol6   out6   heldsource  level={held_level(6)}
xcol7   out7   heldsource  level={held_level(7)}
xcol8   out8   heldsource  level={held_level(8)}
xcol9   out9   heldsource  level={held_level(9)}
xcol10  out10  heldsource  level={held_level(10)}
xcol11  out11  heldsource  level={held_level(11)}
xcol12  out12  heldsource  level={held_level(12)}
xcol13  out13  heldsource  level={held_level(13)}
xcol14  out14  heldsource  level={held_level(14)}
xcol15  out15  heldsource  level={held_level(15)}

* ---------------------------------------------------------------------------
* Readout path
* ---------------------------------------------------------------------------

xreadout out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ even odd on samp park b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 clkc q
+ refp refn cm ibadc vddd_adc vdd_adc 0  readout

* ---------------------------------------------------------------------------
* Supplies, references and bias
* ---------------------------------------------------------------------------
* The references come from sources of 10 ohm with 100 pF of decoupling, as
* an on-chip reference buffer with its capacitor would give them.

vdd      vdd       0  pwl(0 0 0.5u {vdd})
rdd_adc  vdd       vdd_adc  0.5
vddd     vddd      0  pwl(0 0 0.5u 0 0.7u {vddd})
rddd_adc vddd      vddd_adc  0.5

vrefp    refp_s    0  pwl(0 0 0.5u {adcrefp})
rrefp    refp_s    refp  10
crefp    refp      0  100p
vrefn    refn_s    0  pwl(0 0 0.5u {adcrefn})
rrefn    refn_s    refn  10
crefn    refn      0  100p
vcm      cm_s      0  pwl(0 0 0.5u {vcmadc})
rcm      cm_s      cm  10
ccm      cm        0  100p

ibadc    vdd       ibadc  pwl(0 0 0.5u 5u)
rbadc    vdd       ibadc  100meg

* reset, then one conversion window
vrstn    rstn_src  0  pwl(0 0 1u 0 1.002u {vddd})
rrstn    rstn_src  rst_n  1k
vopen    open_src  0  pwl(0 0 1.5u 0 1.502u {vddd} 1.55u {vddd} 1.552u 0)
ropen    open_src  open  1k

* ---------------------------------------------------------------------------
* Digital block
* ---------------------------------------------------------------------------
* The SAR register and column scan are co-simulated with their own 40 MHz
* clock, and the bench opens one lin-log window (rtl/bench/converter.sv).
* Their outputs follow their edge by 2 ns and reach the blocks through bridges
* of 1 ns edges (with 0.2 ns the solver stalled on VDDD at the first select),
* so the comparator's decision, started half a clock before the register
* takes it, has 10.5 ns. The largest time step is held to those 2 ns.

.model logic_in  adc_bridge (in_low={vddd/2} in_high={vddd/2})
.model logic_out dac_bridge (out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
.model block_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_clocked.vvp"] delay=2n

vgain    gain_src  0  0
rgain    gain_src  gain  1k
ainputs  [rst_n open gain q] [rst_n_d open_d gain_d q_d] logic_in

* d_cosim lists each vector port from its highest bit down
ablock [rst_n_d open_d gain_d q_d]
+ [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+  even_d odd_d on_d samp_d park_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d clkc_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d
+  colidx3_d colidx2_d colidx1_d colidx0_d
+ ] block_rtl

* ADC controls through a logic gate's resistance
aadc [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d
+     even_d odd_d on_d samp_d park_d b0_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d b8_d b9_d clkc_d]
+    [sel0_a sel1_a sel2_a sel3_a sel4_a sel5_a sel6_a sel7_a sel8_a sel9_a sel10_a sel11_a sel12_a sel13_a sel14_a sel15_a
+     even_a odd_a on_a samp_a park_a b0_a b1_a b2_a b3_a b4_a b5_a b6_a b7_a b8_a b9_a clkc_a] logic_out
rsel0   sel0_a   sel0   1k
rsel1   sel1_a   sel1   1k
rsel2   sel2_a   sel2   1k
rsel3   sel3_a   sel3   1k
rsel4   sel4_a   sel4   1k
rsel5   sel5_a   sel5   1k
rsel6   sel6_a   sel6   1k
rsel7   sel7_a   sel7   1k
rsel8   sel8_a   sel8   1k
rsel9   sel9_a   sel9   1k
rsel10  sel10_a  sel10  1k
rsel11  sel11_a  sel11  1k
rsel12  sel12_a  sel12  1k
rsel13  sel13_a  sel13  1k
rsel14  sel14_a  sel14  1k
rsel15  sel15_a  sel15  1k
reven   even_a   even   1k
rodd    odd_a    odd    1k
ron     on_a     on     1k
rsamp   samp_a   samp   1k
rpark   park_a   park   1k
rb0     b0_a     b0     1k
rb1     b1_a     b1     1k
rb2     b2_a     b2     1k
rb3     b3_a     b3     1k
rb4     b4_a     b4     1k
rb5     b5_a     b5     1k
rb6     b6_a     b6     1k
rb7     b7_a     b7     1k
rb8     b8_a     b8     1k
rb9     b9_a     b9     1k
rclkc   clkc_a   clkc   1k

* the code, read as levels
acode [dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d dvalid_d
+      colidx0_d colidx1_d colidx2_d colidx3_d]
+     [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid colidx0 colidx1 colidx2 colidx3] logic_out


* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* Each level is taken from OUT just before its select first rises, so a
* disturbance by the path counts as error. Each code is read 12.5 ns into
* its DVALID clock. The first DVALID rises at 2.115 us and each next one
* 300 ns later, and the run stops 25 ns after the last one that it reads.
* adc.txt has a line for each code: the level's number k, the level taken
* from its column, and the code.

.csparam conversions = 16
.csparam level_first = {first}

.control
set noaskquit

save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11)
+ v(out12) v(out13) v(out14) v(out15) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8)
+ v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(colidx0) v(colidx1) v(colidx2) v(colidx3)
+ i(vdd) v(on)
let stop = 2.14u + 0.3u*(conversions - 1)
tran 0.1n $&stop 0 2n uic

let half = logic_half
let k = 0
while k < conversions
  let edge = k + 1
  meas tran code_at when v(dvalid)=$&half rise=$&edge
  let read_at = code_at + 12.5n
  let code = 0
  let index = 0
  let bit = 0
  while bit < 10
    let weight = 2^bit
    if bit = 0
      meas tran level_bit find v(dout0) at=$&read_at
    end
    if bit = 1
      meas tran level_bit find v(dout1) at=$&read_at
    end
    if bit = 2
      meas tran level_bit find v(dout2) at=$&read_at
    end
    if bit = 3
      meas tran level_bit find v(dout3) at=$&read_at
    end
    if bit = 4
      meas tran level_bit find v(dout4) at=$&read_at
    end
    if bit = 5
      meas tran level_bit find v(dout5) at=$&read_at
    end
    if bit = 6
      meas tran level_bit find v(dout6) at=$&read_at
    end
    if bit = 7
      meas tran level_bit find v(dout7) at=$&read_at
    end
    if bit = 8
      meas tran level_bit find v(dout8) at=$&read_at
    end
    if bit = 9
      meas tran level_bit find v(dout9) at=$&read_at
    end
    if level_bit > half
      let code = code + weight
    end
    if bit < 4
      if bit = 0
        meas tran level_index find v(colidx0) at=$&read_at
      end
      if bit = 1
        meas tran level_index find v(colidx1) at=$&read_at
      end
      if bit = 2
        meas tran level_index find v(colidx2) at=$&read_at
      end
      if bit = 3
        meas tran level_index find v(colidx3) at=$&read_at
      end
      if level_index > half
        let index = index + weight
      end
    end
    let bit = bit + 1
  end
  meas tran select_at when v(sel$&index)=$&half rise=1
  let before = select_at - 1n
  meas tran level find v(out$&index) at=$&before
  let number = index + level_first
  if number > 15
    let number = number - 16
  end
  if k = 0
    echo "$&number $&level $&code" > adc.txt
  else
    echo "$&number $&level $&code" >> adc.txt
  end
  let k = k + 1
end
.endc

.end

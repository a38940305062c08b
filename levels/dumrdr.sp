* ---------------------------------------------------------------------------
* dumrdr.sp    column, row drivers and sequencer
* ---------------------------------------------------------------------------

.subckt dumrdr RST_N MODE LIN START VALID GAIN OUT COL REFBUS
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15
+ VLOG VREF VCM VCML IBLOAD IBOTA IBDRV VDDD VDD VSS

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* The co-simulated block runs its own 40 MHz clock (rtl/bench/clocked.sv),
* rising at 12.5 ns and every 25 ns after, so the level has no CLK port. A
* clock from ngspice stopped the solver at each of its 80 edges a
* microsecond (design notes 24 and 34).
* The other inputs are analog and cross one bridge at VDDD/2 with no unknown
* band: an unknown band between two thresholds reaches the logic as 0-x-1,
* which Verilog counts as two edges. The column has no comparator, so COMP is
* held at VSS, and the SAR and scan outputs end on digital nodes of their own.

.model sequencer_in  adc_bridge (in_low={vddd/2} in_high={vddd/2})
.model sequencer_out dac_bridge (out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)
* d_cosim runs the sequencer forward only over a time step that the solver
* has accepted. An output that falls more than its delay before the step's
* end makes d_cosim cut the step back; if the solver then rejects the shorter
* step, the sequencer is already past it ("time reversal"). The outputs
* therefore follow their clock edge by 10 ns, and a deck that holds this level
* must keep its largest time step at 10 ns or less. At 25 ns and 50 ns the
* frame and testmode benches stalled at a photodiode junction (design note
* 34).
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_clocked.vvp"] delay=10n

ainputs  [RST_N MODE LIN START VSS] [rst_n_d mode_d lin_d start_d comp_d] sequencer_in

* d_cosim lists each vector port from its highest bit down
asequencer [rst_n_d mode_d lin_d start_d comp_d]
+ [rsti15_d rsti14_d rsti13_d rsti12_d rsti11_d rsti10_d rsti9_d rsti8_d rsti7_d rsti6_d rsti5_d rsti4_d rsti3_d rsti2_d rsti1_d rsti0_d
+  lowi15_d lowi14_d lowi13_d lowi12_d lowi11_d lowi10_d lowi9_d lowi8_d lowi7_d lowi6_d lowi5_d lowi4_d lowi3_d lowi2_d lowi1_d lowi0_d
+  seli15_d seli14_d seli13_d seli12_d seli11_d seli10_d seli9_d seli8_d seli7_d seli6_d seli5_d seli4_d seli3_d seli2_d seli1_d seli0_d
+  offi15_d offi14_d offi13_d offi12_d offi11_d offi10_d offi9_d offi8_d offi7_d offi6_d offi5_d offi4_d offi3_d offi2_d offi1_d offi0_d
+  refi15_d refi14_d refi13_d refi12_d refi11_d refi10_d refi9_d refi8_d refi7_d refi6_d refi5_d refi4_d refi3_d refi2_d refi1_d refi0_d
+  flashi15_d flashi14_d flashi13_d flashi12_d flashi11_d flashi10_d flashi9_d flashi8_d flashi7_d flashi6_d flashi5_d flashi4_d flashi3_d flashi2_d flashi1_d flashi0_d
+  phin_d phir_d phic_d phik_d phia_d phix_d lin_out_d tsel0_d tsel1_d ten_d valid_d gain_d
+  colsel15_d colsel14_d colsel13_d colsel12_d colsel11_d colsel10_d colsel9_d colsel8_d colsel7_d colsel6_d colsel5_d colsel4_d colsel3_d colsel2_d colsel1_d colsel0_d
+  bus_even_d bus_odd_d adc_on_d samp_d park_d
+  bits9_d bits8_d bits7_d bits6_d bits5_d bits4_d bits3_d bits2_d bits1_d bits0_d compclk_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d
+  colidx3_d colidx2_d colidx1_d colidx0_d
+ ] sequencer_rtl

aoutputs [rsti0_d rsti1_d rsti2_d rsti3_d rsti4_d rsti5_d rsti6_d rsti7_d rsti8_d rsti9_d rsti10_d rsti11_d rsti12_d rsti13_d rsti14_d rsti15_d
+  lowi0_d lowi1_d lowi2_d lowi3_d lowi4_d lowi5_d lowi6_d lowi7_d lowi8_d lowi9_d lowi10_d lowi11_d lowi12_d lowi13_d lowi14_d lowi15_d
+  seli0_d seli1_d seli2_d seli3_d seli4_d seli5_d seli6_d seli7_d seli8_d seli9_d seli10_d seli11_d seli12_d seli13_d seli14_d seli15_d
+  offi0_d offi1_d offi2_d offi3_d offi4_d offi5_d offi6_d offi7_d offi8_d offi9_d offi10_d offi11_d offi12_d offi13_d offi14_d offi15_d
+  refi0_d refi1_d refi2_d refi3_d refi4_d refi5_d refi6_d refi7_d refi8_d refi9_d refi10_d refi11_d refi12_d refi13_d refi14_d refi15_d
+  flashi0_d flashi1_d flashi2_d flashi3_d flashi4_d flashi5_d flashi6_d flashi7_d flashi8_d flashi9_d flashi10_d flashi11_d flashi12_d flashi13_d flashi14_d flashi15_d
+  phin_d phir_d phic_d phik_d phia_d phix_d lin_out_d tsel0_d tsel1_d ten_d valid_d gain_d
+ ] [rsti0_a rsti1_a rsti2_a rsti3_a rsti4_a rsti5_a rsti6_a rsti7_a rsti8_a rsti9_a rsti10_a rsti11_a rsti12_a rsti13_a rsti14_a rsti15_a
+  lowi0_a lowi1_a lowi2_a lowi3_a lowi4_a lowi5_a lowi6_a lowi7_a lowi8_a lowi9_a lowi10_a lowi11_a lowi12_a lowi13_a lowi14_a lowi15_a
+  seli0_a seli1_a seli2_a seli3_a seli4_a seli5_a seli6_a seli7_a seli8_a seli9_a seli10_a seli11_a seli12_a seli13_a seli14_a seli15_a
+  offi0_a offi1_a offi2_a offi3_a offi4_a offi5_a offi6_a offi7_a offi8_a offi9_a offi10_a offi11_a offi12_a offi13_a offi14_a offi15_a
+  refi0_a refi1_a refi2_a refi3_a refi4_a refi5_a refi6_a refi7_a refi8_a refi9_a refi10_a refi11_a refi12_a refi13_a refi14_a refi15_a
+  flashi0_a flashi1_a flashi2_a flashi3_a flashi4_a flashi5_a flashi6_a flashi7_a flashi8_a flashi9_a flashi10_a flashi11_a flashi12_a flashi13_a flashi14_a flashi15_a
+  phin_a phir_a phic_a phik_a phia_a phix_a lin_out_a tsel0_a tsel1_a ten_a valid_a gain_a
+ ] sequencer_out

* output buffers at VDDD
xbuf_rsti0   rsti0   rsti0_a   VDDD VSS  sg13g2_buf_1
xbuf_rsti1   rsti1   rsti1_a   VDDD VSS  sg13g2_buf_1
xbuf_rsti2   rsti2   rsti2_a   VDDD VSS  sg13g2_buf_1
xbuf_rsti3   rsti3   rsti3_a   VDDD VSS  sg13g2_buf_1
xbuf_rsti4   rsti4   rsti4_a   VDDD VSS  sg13g2_buf_1
xbuf_rsti5   rsti5   rsti5_a   VDDD VSS  sg13g2_buf_1
xbuf_rsti6   rsti6   rsti6_a   VDDD VSS  sg13g2_buf_1
xbuf_rsti7   rsti7   rsti7_a   VDDD VSS  sg13g2_buf_1
xbuf_rsti8   rsti8   rsti8_a   VDDD VSS  sg13g2_buf_1
xbuf_rsti9   rsti9   rsti9_a   VDDD VSS  sg13g2_buf_1
xbuf_rsti10  rsti10  rsti10_a  VDDD VSS  sg13g2_buf_1
xbuf_rsti11  rsti11  rsti11_a  VDDD VSS  sg13g2_buf_1
xbuf_rsti12  rsti12  rsti12_a  VDDD VSS  sg13g2_buf_1
xbuf_rsti13  rsti13  rsti13_a  VDDD VSS  sg13g2_buf_1
xbuf_rsti14  rsti14  rsti14_a  VDDD VSS  sg13g2_buf_1
xbuf_rsti15  rsti15  rsti15_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi0   lowi0   lowi0_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi1   lowi1   lowi1_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi2   lowi2   lowi2_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi3   lowi3   lowi3_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi4   lowi4   lowi4_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi5   lowi5   lowi5_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi6   lowi6   lowi6_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi7   lowi7   lowi7_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi8   lowi8   lowi8_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi9   lowi9   lowi9_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi10  lowi10  lowi10_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi11  lowi11  lowi11_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi12  lowi12  lowi12_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi13  lowi13  lowi13_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi14  lowi14  lowi14_a  VDDD VSS  sg13g2_buf_1
xbuf_lowi15  lowi15  lowi15_a  VDDD VSS  sg13g2_buf_1
xbuf_seli0   seli0   seli0_a   VDDD VSS  sg13g2_buf_1
xbuf_seli1   seli1   seli1_a   VDDD VSS  sg13g2_buf_1
xbuf_seli2   seli2   seli2_a   VDDD VSS  sg13g2_buf_1
xbuf_seli3   seli3   seli3_a   VDDD VSS  sg13g2_buf_1
xbuf_seli4   seli4   seli4_a   VDDD VSS  sg13g2_buf_1
xbuf_seli5   seli5   seli5_a   VDDD VSS  sg13g2_buf_1
xbuf_seli6   seli6   seli6_a   VDDD VSS  sg13g2_buf_1
xbuf_seli7   seli7   seli7_a   VDDD VSS  sg13g2_buf_1
xbuf_seli8   seli8   seli8_a   VDDD VSS  sg13g2_buf_1
xbuf_seli9   seli9   seli9_a   VDDD VSS  sg13g2_buf_1
xbuf_seli10  seli10  seli10_a  VDDD VSS  sg13g2_buf_1
xbuf_seli11  seli11  seli11_a  VDDD VSS  sg13g2_buf_1
xbuf_seli12  seli12  seli12_a  VDDD VSS  sg13g2_buf_1
xbuf_seli13  seli13  seli13_a  VDDD VSS  sg13g2_buf_1
xbuf_seli14  seli14  seli14_a  VDDD VSS  sg13g2_buf_1
xbuf_seli15  seli15  seli15_a  VDDD VSS  sg13g2_buf_1
xbuf_offi0   offi0   offi0_a   VDDD VSS  sg13g2_buf_1
xbuf_offi1   offi1   offi1_a   VDDD VSS  sg13g2_buf_1
xbuf_offi2   offi2   offi2_a   VDDD VSS  sg13g2_buf_1
xbuf_offi3   offi3   offi3_a   VDDD VSS  sg13g2_buf_1
xbuf_offi4   offi4   offi4_a   VDDD VSS  sg13g2_buf_1
xbuf_offi5   offi5   offi5_a   VDDD VSS  sg13g2_buf_1
xbuf_offi6   offi6   offi6_a   VDDD VSS  sg13g2_buf_1
xbuf_offi7   offi7   offi7_a   VDDD VSS  sg13g2_buf_1
xbuf_offi8   offi8   offi8_a   VDDD VSS  sg13g2_buf_1
xbuf_offi9   offi9   offi9_a   VDDD VSS  sg13g2_buf_1
xbuf_offi10  offi10  offi10_a  VDDD VSS  sg13g2_buf_1
xbuf_offi11  offi11  offi11_a  VDDD VSS  sg13g2_buf_1
xbuf_offi12  offi12  offi12_a  VDDD VSS  sg13g2_buf_1
xbuf_offi13  offi13  offi13_a  VDDD VSS  sg13g2_buf_1
xbuf_offi14  offi14  offi14_a  VDDD VSS  sg13g2_buf_1
xbuf_offi15  offi15  offi15_a  VDDD VSS  sg13g2_buf_1
xbuf_refi0   refi0   refi0_a   VDDD VSS  sg13g2_buf_1
xbuf_refi1   refi1   refi1_a   VDDD VSS  sg13g2_buf_1
xbuf_refi2   refi2   refi2_a   VDDD VSS  sg13g2_buf_1
xbuf_refi3   refi3   refi3_a   VDDD VSS  sg13g2_buf_1
xbuf_refi4   refi4   refi4_a   VDDD VSS  sg13g2_buf_1
xbuf_refi5   refi5   refi5_a   VDDD VSS  sg13g2_buf_1
xbuf_refi6   refi6   refi6_a   VDDD VSS  sg13g2_buf_1
xbuf_refi7   refi7   refi7_a   VDDD VSS  sg13g2_buf_1
xbuf_refi8   refi8   refi8_a   VDDD VSS  sg13g2_buf_1
xbuf_refi9   refi9   refi9_a   VDDD VSS  sg13g2_buf_1
xbuf_refi10  refi10  refi10_a  VDDD VSS  sg13g2_buf_1
xbuf_refi11  refi11  refi11_a  VDDD VSS  sg13g2_buf_1
xbuf_refi12  refi12  refi12_a  VDDD VSS  sg13g2_buf_1
xbuf_refi13  refi13  refi13_a  VDDD VSS  sg13g2_buf_1
xbuf_refi14  refi14  refi14_a  VDDD VSS  sg13g2_buf_1
xbuf_refi15  refi15  refi15_a  VDDD VSS  sg13g2_buf_1
xbuf_gndi0   flashi0   flashi0_a   VDDD VSS  sg13g2_buf_1
xbuf_gndi1   flashi1   flashi1_a   VDDD VSS  sg13g2_buf_1
xbuf_gndi2   flashi2   flashi2_a   VDDD VSS  sg13g2_buf_1
xbuf_gndi3   flashi3   flashi3_a   VDDD VSS  sg13g2_buf_1
xbuf_gndi4   flashi4   flashi4_a   VDDD VSS  sg13g2_buf_1
xbuf_gndi5   flashi5   flashi5_a   VDDD VSS  sg13g2_buf_1
xbuf_gndi6   flashi6   flashi6_a   VDDD VSS  sg13g2_buf_1
xbuf_gndi7   flashi7   flashi7_a   VDDD VSS  sg13g2_buf_1
xbuf_gndi8   flashi8   flashi8_a   VDDD VSS  sg13g2_buf_1
xbuf_gndi9   flashi9   flashi9_a   VDDD VSS  sg13g2_buf_1
xbuf_gndi10  flashi10  flashi10_a  VDDD VSS  sg13g2_buf_1
xbuf_gndi11  flashi11  flashi11_a  VDDD VSS  sg13g2_buf_1
xbuf_gndi12  flashi12  flashi12_a  VDDD VSS  sg13g2_buf_1
xbuf_gndi13  flashi13  flashi13_a  VDDD VSS  sg13g2_buf_1
xbuf_gndi14  flashi14  flashi14_a  VDDD VSS  sg13g2_buf_1
xbuf_gndi15  flashi15  flashi15_a  VDDD VSS  sg13g2_buf_1
xbuf_phin   phin   phin_a VDDD VSS  sg13g2_buf_1
xbuf_phir   phir   phir_a VDDD VSS  sg13g2_buf_1
xbuf_phic   phic   phic_a VDDD VSS  sg13g2_buf_1
xbuf_phik   phik   phik_a VDDD VSS  sg13g2_buf_1
xbuf_phia   phia   phia_a VDDD VSS  sg13g2_buf_1
xbuf_phix   phix   phix_a VDDD VSS  sg13g2_buf_1
xbuf_lin    lin    lin_out_a VDDD VSS  sg13g2_buf_1
xbuf_tsel0  tsel0  tsel0_a VDDD VSS  sg13g2_buf_1
xbuf_tsel1  tsel1  tsel1_a VDDD VSS  sg13g2_buf_1
xbuf_ten    ten    ten_a VDDD VSS  sg13g2_buf_1
xbuf_valid  VALID  valid_a VDDD VSS  sg13g2_buf_1
xbuf_gain   GAIN   gain_a  VDDD VSS  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Rows and column
* ---------------------------------------------------------------------------

* ngspice disconnects a node named like a .param (vdd, vddd) on an instance
* line of about 100 nodes or more, so the row block's supplies get nodes of
* their own through an estimated rail resistance.
rrail_vdd   VDD   vdd_rows   0.5
rrail_vddd  VDDD  vddd_rows  0.5

xrows
+ rsti0 rsti1 rsti2 rsti3 rsti4 rsti5 rsti6 rsti7 rsti8 rsti9 rsti10 rsti11 rsti12 rsti13 rsti14 rsti15
+ lowi0 lowi1 lowi2 lowi3 lowi4 lowi5 lowi6 lowi7 lowi8 lowi9 lowi10 lowi11 lowi12 lowi13 lowi14 lowi15
+ seli0 seli1 seli2 seli3 seli4 seli5 seli6 seli7 seli8 seli9 seli10 seli11 seli12 seli13 seli14 seli15
+ offi0 offi1 offi2 offi3 offi4 offi5 offi6 offi7 offi8 offi9 offi10 offi11 offi12 offi13 offi14 offi15
+ refi0 refi1 refi2 refi3 refi4 refi5 refi6 refi7 refi8 refi9 refi10 refi11 refi12 refi13 refi14 refi15
+ flashi0 flashi1 flashi2 flashi3 flashi4 flashi5 flashi6 flashi7 flashi8 flashi9 flashi10 flashi11 flashi12 flashi13 flashi14 flashi15
+ tsel0 tsel1 ten
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rdr0 rdr1 rdr2 rdr3 rdr4 rdr5 rdr6 rdr7 rdr8 rdr9 rdr10 rdr11 rdr12 rdr13 rdr14 rdr15
+ REFBUS VLOG VREF IBDRV vddd_rows vdd_rows VSS  rows

xcolumn
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rdr0 rdr1 rdr2 rdr3 rdr4 rdr5 rdr6 rdr7 rdr8 rdr9 rdr10 rdr11 rdr12 rdr13 rdr14 rdr15
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15
+ phin phir phic phik phia phix lin COL OUT VCM VCML IBLOAD IBOTA VDDD VDD VSS  column

* row lines across the array, estimated wire and gate load
cline_rst0   rst0   VSS 4p
cline_rst1   rst1   VSS 4p
cline_rst2   rst2   VSS 4p
cline_rst3   rst3   VSS 4p
cline_rst4   rst4   VSS 4p
cline_rst5   rst5   VSS 4p
cline_rst6   rst6   VSS 4p
cline_rst7   rst7   VSS 4p
cline_rst8   rst8   VSS 4p
cline_rst9   rst9   VSS 4p
cline_rst10  rst10  VSS 4p
cline_rst11  rst11  VSS 4p
cline_rst12  rst12  VSS 4p
cline_rst13  rst13  VSS 4p
cline_rst14  rst14  VSS 4p
cline_rst15  rst15  VSS 4p
cline_sel0   sel0   VSS 4p
cline_sel1   sel1   VSS 4p
cline_sel2   sel2   VSS 4p
cline_sel3   sel3   VSS 4p
cline_sel4   sel4   VSS 4p
cline_sel5   sel5   VSS 4p
cline_sel6   sel6   VSS 4p
cline_sel7   sel7   VSS 4p
cline_sel8   sel8   VSS 4p
cline_sel9   sel9   VSS 4p
cline_sel10  sel10  VSS 4p
cline_sel11  sel11  VSS 4p
cline_sel12  sel12  VSS 4p
cline_sel13  sel13  VSS 4p
cline_sel14  sel14  VSS 4p
cline_sel15  sel15  VSS 4p
cline_rdr0   rdr0   VSS 4p
cline_rdr1   rdr1   VSS 4p
cline_rdr2   rdr2   VSS 4p
cline_rdr3   rdr3   VSS 4p
cline_rdr4   rdr4   VSS 4p
cline_rdr5   rdr5   VSS 4p
cline_rdr6   rdr6   VSS 4p
cline_rdr7   rdr7   VSS 4p
cline_rdr8   rdr8   VSS 4p
cline_rdr9   rdr9   VSS 4p
cline_rdr10  rdr10  VSS 4p
cline_rdr11  rdr11  VSS 4p
cline_rdr12  rdr12  VSS 4p
cline_rdr13  rdr13  VSS 4p
cline_rdr14  rdr14  VSS 4p
cline_rdr15  rdr15  VSS 4p

.ends dumrdr

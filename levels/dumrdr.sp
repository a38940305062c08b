* ---------------------------------------------------------------------------
* dumrdr.sp    column, row drivers and sequencer
* ---------------------------------------------------------------------------

.subckt dumrdr CLK RST_N MODE START VALID OUT COL REFBUS
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15
+ VLOG VREF VCM IBLOAD IBOTA IBDRV VDDD VDD VSS

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* The bridges switch at VDDD/2 with no unknown band. An unknown band between
* two thresholds reaches the logic as 0-x-1, which Verilog counts as two
* rising clock edges.

.model sequencer_in  adc_bridge (in_low={vddd/2} in_high={vddd/2})
.model sequencer_out dac_bridge (out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

ainputs  [CLK RST_N MODE START] [clk_d rst_n_d mode_d start_d] sequencer_in

* d_cosim lists each vector port from its highest bit down
asequencer [clk_d rst_n_d mode_d start_d]
+ [rsti15_d rsti14_d rsti13_d rsti12_d rsti11_d rsti10_d rsti9_d rsti8_d rsti7_d rsti6_d rsti5_d rsti4_d rsti3_d rsti2_d rsti1_d rsti0_d
+  seli15_d seli14_d seli13_d seli12_d seli11_d seli10_d seli9_d seli8_d seli7_d seli6_d seli5_d seli4_d seli3_d seli2_d seli1_d seli0_d
+  c0i15_d c0i14_d c0i13_d c0i12_d c0i11_d c0i10_d c0i9_d c0i8_d c0i7_d c0i6_d c0i5_d c0i4_d c0i3_d c0i2_d c0i1_d c0i0_d
+  c1i15_d c1i14_d c1i13_d c1i12_d c1i11_d c1i10_d c1i9_d c1i8_d c1i7_d c1i6_d c1i5_d c1i4_d c1i3_d c1i2_d c1i1_d c1i0_d
+  phin_d phir_d phic_d phia_d tsel0_d tsel1_d ten_d valid_d
+ ] sequencer_rtl

aoutputs [rsti0_d rsti1_d rsti2_d rsti3_d rsti4_d rsti5_d rsti6_d rsti7_d rsti8_d rsti9_d rsti10_d rsti11_d rsti12_d rsti13_d rsti14_d rsti15_d
+  seli0_d seli1_d seli2_d seli3_d seli4_d seli5_d seli6_d seli7_d seli8_d seli9_d seli10_d seli11_d seli12_d seli13_d seli14_d seli15_d
+  c0i0_d c0i1_d c0i2_d c0i3_d c0i4_d c0i5_d c0i6_d c0i7_d c0i8_d c0i9_d c0i10_d c0i11_d c0i12_d c0i13_d c0i14_d c0i15_d
+  c1i0_d c1i1_d c1i2_d c1i3_d c1i4_d c1i5_d c1i6_d c1i7_d c1i8_d c1i9_d c1i10_d c1i11_d c1i12_d c1i13_d c1i14_d c1i15_d
+  phin_d phir_d phic_d phia_d tsel0_d tsel1_d ten_d valid_d
+ ] [rsti0_a rsti1_a rsti2_a rsti3_a rsti4_a rsti5_a rsti6_a rsti7_a rsti8_a rsti9_a rsti10_a rsti11_a rsti12_a rsti13_a rsti14_a rsti15_a
+  seli0_a seli1_a seli2_a seli3_a seli4_a seli5_a seli6_a seli7_a seli8_a seli9_a seli10_a seli11_a seli12_a seli13_a seli14_a seli15_a
+  c0i0_a c0i1_a c0i2_a c0i3_a c0i4_a c0i5_a c0i6_a c0i7_a c0i8_a c0i9_a c0i10_a c0i11_a c0i12_a c0i13_a c0i14_a c0i15_a
+  c1i0_a c1i1_a c1i2_a c1i3_a c1i4_a c1i5_a c1i6_a c1i7_a c1i8_a c1i9_a c1i10_a c1i11_a c1i12_a c1i13_a c1i14_a c1i15_a
+  phin_a phir_a phic_a phia_a tsel0_a tsel1_a ten_a valid_a
+ ] sequencer_out

* output buffers at VDDD
xbuf_rsti0  rsti0  rsti0_a VDDD VSS  sg13g2_buf_1
xbuf_rsti1  rsti1  rsti1_a VDDD VSS  sg13g2_buf_1
xbuf_rsti2  rsti2  rsti2_a VDDD VSS  sg13g2_buf_1
xbuf_rsti3  rsti3  rsti3_a VDDD VSS  sg13g2_buf_1
xbuf_rsti4  rsti4  rsti4_a VDDD VSS  sg13g2_buf_1
xbuf_rsti5  rsti5  rsti5_a VDDD VSS  sg13g2_buf_1
xbuf_rsti6  rsti6  rsti6_a VDDD VSS  sg13g2_buf_1
xbuf_rsti7  rsti7  rsti7_a VDDD VSS  sg13g2_buf_1
xbuf_rsti8  rsti8  rsti8_a VDDD VSS  sg13g2_buf_1
xbuf_rsti9  rsti9  rsti9_a VDDD VSS  sg13g2_buf_1
xbuf_rsti10 rsti10 rsti10_a VDDD VSS  sg13g2_buf_1
xbuf_rsti11 rsti11 rsti11_a VDDD VSS  sg13g2_buf_1
xbuf_rsti12 rsti12 rsti12_a VDDD VSS  sg13g2_buf_1
xbuf_rsti13 rsti13 rsti13_a VDDD VSS  sg13g2_buf_1
xbuf_rsti14 rsti14 rsti14_a VDDD VSS  sg13g2_buf_1
xbuf_rsti15 rsti15 rsti15_a VDDD VSS  sg13g2_buf_1
xbuf_seli0  seli0  seli0_a VDDD VSS  sg13g2_buf_1
xbuf_seli1  seli1  seli1_a VDDD VSS  sg13g2_buf_1
xbuf_seli2  seli2  seli2_a VDDD VSS  sg13g2_buf_1
xbuf_seli3  seli3  seli3_a VDDD VSS  sg13g2_buf_1
xbuf_seli4  seli4  seli4_a VDDD VSS  sg13g2_buf_1
xbuf_seli5  seli5  seli5_a VDDD VSS  sg13g2_buf_1
xbuf_seli6  seli6  seli6_a VDDD VSS  sg13g2_buf_1
xbuf_seli7  seli7  seli7_a VDDD VSS  sg13g2_buf_1
xbuf_seli8  seli8  seli8_a VDDD VSS  sg13g2_buf_1
xbuf_seli9  seli9  seli9_a VDDD VSS  sg13g2_buf_1
xbuf_seli10 seli10 seli10_a VDDD VSS  sg13g2_buf_1
xbuf_seli11 seli11 seli11_a VDDD VSS  sg13g2_buf_1
xbuf_seli12 seli12 seli12_a VDDD VSS  sg13g2_buf_1
xbuf_seli13 seli13 seli13_a VDDD VSS  sg13g2_buf_1
xbuf_seli14 seli14 seli14_a VDDD VSS  sg13g2_buf_1
xbuf_seli15 seli15 seli15_a VDDD VSS  sg13g2_buf_1
xbuf_c0i0   c0i0   c0i0_a VDDD VSS  sg13g2_buf_1
xbuf_c0i1   c0i1   c0i1_a VDDD VSS  sg13g2_buf_1
xbuf_c0i2   c0i2   c0i2_a VDDD VSS  sg13g2_buf_1
xbuf_c0i3   c0i3   c0i3_a VDDD VSS  sg13g2_buf_1
xbuf_c0i4   c0i4   c0i4_a VDDD VSS  sg13g2_buf_1
xbuf_c0i5   c0i5   c0i5_a VDDD VSS  sg13g2_buf_1
xbuf_c0i6   c0i6   c0i6_a VDDD VSS  sg13g2_buf_1
xbuf_c0i7   c0i7   c0i7_a VDDD VSS  sg13g2_buf_1
xbuf_c0i8   c0i8   c0i8_a VDDD VSS  sg13g2_buf_1
xbuf_c0i9   c0i9   c0i9_a VDDD VSS  sg13g2_buf_1
xbuf_c0i10  c0i10  c0i10_a VDDD VSS  sg13g2_buf_1
xbuf_c0i11  c0i11  c0i11_a VDDD VSS  sg13g2_buf_1
xbuf_c0i12  c0i12  c0i12_a VDDD VSS  sg13g2_buf_1
xbuf_c0i13  c0i13  c0i13_a VDDD VSS  sg13g2_buf_1
xbuf_c0i14  c0i14  c0i14_a VDDD VSS  sg13g2_buf_1
xbuf_c0i15  c0i15  c0i15_a VDDD VSS  sg13g2_buf_1
xbuf_c1i0   c1i0   c1i0_a VDDD VSS  sg13g2_buf_1
xbuf_c1i1   c1i1   c1i1_a VDDD VSS  sg13g2_buf_1
xbuf_c1i2   c1i2   c1i2_a VDDD VSS  sg13g2_buf_1
xbuf_c1i3   c1i3   c1i3_a VDDD VSS  sg13g2_buf_1
xbuf_c1i4   c1i4   c1i4_a VDDD VSS  sg13g2_buf_1
xbuf_c1i5   c1i5   c1i5_a VDDD VSS  sg13g2_buf_1
xbuf_c1i6   c1i6   c1i6_a VDDD VSS  sg13g2_buf_1
xbuf_c1i7   c1i7   c1i7_a VDDD VSS  sg13g2_buf_1
xbuf_c1i8   c1i8   c1i8_a VDDD VSS  sg13g2_buf_1
xbuf_c1i9   c1i9   c1i9_a VDDD VSS  sg13g2_buf_1
xbuf_c1i10  c1i10  c1i10_a VDDD VSS  sg13g2_buf_1
xbuf_c1i11  c1i11  c1i11_a VDDD VSS  sg13g2_buf_1
xbuf_c1i12  c1i12  c1i12_a VDDD VSS  sg13g2_buf_1
xbuf_c1i13  c1i13  c1i13_a VDDD VSS  sg13g2_buf_1
xbuf_c1i14  c1i14  c1i14_a VDDD VSS  sg13g2_buf_1
xbuf_c1i15  c1i15  c1i15_a VDDD VSS  sg13g2_buf_1
xbuf_phin   phin   phin_a VDDD VSS  sg13g2_buf_1
xbuf_phir   phir   phir_a VDDD VSS  sg13g2_buf_1
xbuf_phic   phic   phic_a VDDD VSS  sg13g2_buf_1
xbuf_phia   phia   phia_a VDDD VSS  sg13g2_buf_1
xbuf_tsel0  tsel0  tsel0_a VDDD VSS  sg13g2_buf_1
xbuf_tsel1  tsel1  tsel1_a VDDD VSS  sg13g2_buf_1
xbuf_ten    ten    ten_a VDDD VSS  sg13g2_buf_1
xbuf_valid  VALID  valid_a VDDD VSS  sg13g2_buf_1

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
+ seli0 seli1 seli2 seli3 seli4 seli5 seli6 seli7 seli8 seli9 seli10 seli11 seli12 seli13 seli14 seli15
+ c0i0 c0i1 c0i2 c0i3 c0i4 c0i5 c0i6 c0i7 c0i8 c0i9 c0i10 c0i11 c0i12 c0i13 c0i14 c0i15
+ c1i0 c1i1 c1i2 c1i3 c1i4 c1i5 c1i6 c1i7 c1i8 c1i9 c1i10 c1i11 c1i12 c1i13 c1i14 c1i15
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
+ phin phir phic phia COL OUT VCM IBLOAD IBOTA VDDD VDD VSS  column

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

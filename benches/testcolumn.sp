* ---------------------------------------------------------------------------
* testcolumn.sp    whole column and rows set up for test passes
* ---------------------------------------------------------------------------

.include photodiode.sp
.include schematics.sp
.include ../levels/column.sp
.include supplies.sp
.include compliance.sp

* The controls are the sequencer's own transitions, written from its RTL by
* Icarus before the run (make rtl): a lin-log test pass from START at 5 us
* with MODE high, LIN raised at 36 us once that pass has ended (35.3 us), and
* a linear test pass from the second START at 38 us. VALID and GAIN are
* read on their replayed lines.
.include $ROOT/build/rtl/controls_test.sp

* ---------------------------------------------------------------------------
* Column and rows
* ---------------------------------------------------------------------------
* As the dumrdr level with the sequencer replaced by its lines, each buffered
* at VDDD as in the level. A test pass never leaves rows 0 to 3, and every
* line of the other rows stays low, so their drivers are replaced by their
* idle outputs: RST on VLOG and SEL on VSS through 1k, as a driver's on
* device, and the drain switch held open with RDR on VDD. Their twelve drivers
* held 492 devices, about 40 % of the bench. Every row keeps its drain switch on
* REFBUS and its pixel on the column.

.subckt testdut
+ RSTI0 LOWI0 SELI0 RSTI1 LOWI1 SELI1 RSTI2 LOWI2 SELI2 RSTI3 LOWI3 SELI3
+ OFFI0 REFI0 FLASHI0 OFFI1 REFI1 FLASHI1 OFFI2 REFI2 FLASHI2 OFFI3 REFI3 FLASHI3
+ PHINI PHIRI PHICI PHIKI PHIAI PHIXI LINI TSEL0I TSEL1I TENI
+ OUT COL REFBUS SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15
+ VLOG VREF VCM VCML IBLOAD IBOTA IBDRV VDDD VDD VSS

* line buffers
xbuf_rsti0     rsti0_b    RSTI0     VDDD VSS  sg13g2_buf_1
xbuf_lowi0     lowi0_b    LOWI0     VDDD VSS  sg13g2_buf_1
xbuf_seli0     seli0_b    SELI0     VDDD VSS  sg13g2_buf_1
xbuf_offi0     offi0_b    OFFI0     VDDD VSS  sg13g2_buf_1
xbuf_refi0     refi0_b    REFI0     VDDD VSS  sg13g2_buf_1
xbuf_flashi0   flashi0_b  FLASHI0   VDDD VSS  sg13g2_buf_1
xbuf_rsti1     rsti1_b    RSTI1     VDDD VSS  sg13g2_buf_1
xbuf_lowi1     lowi1_b    LOWI1     VDDD VSS  sg13g2_buf_1
xbuf_seli1     seli1_b    SELI1     VDDD VSS  sg13g2_buf_1
xbuf_offi1     offi1_b    OFFI1     VDDD VSS  sg13g2_buf_1
xbuf_refi1     refi1_b    REFI1     VDDD VSS  sg13g2_buf_1
xbuf_flashi1   flashi1_b  FLASHI1   VDDD VSS  sg13g2_buf_1
xbuf_rsti2     rsti2_b    RSTI2     VDDD VSS  sg13g2_buf_1
xbuf_lowi2     lowi2_b    LOWI2     VDDD VSS  sg13g2_buf_1
xbuf_seli2     seli2_b    SELI2     VDDD VSS  sg13g2_buf_1
xbuf_offi2     offi2_b    OFFI2     VDDD VSS  sg13g2_buf_1
xbuf_refi2     refi2_b    REFI2     VDDD VSS  sg13g2_buf_1
xbuf_flashi2   flashi2_b  FLASHI2   VDDD VSS  sg13g2_buf_1
xbuf_rsti3     rsti3_b    RSTI3     VDDD VSS  sg13g2_buf_1
xbuf_lowi3     lowi3_b    LOWI3     VDDD VSS  sg13g2_buf_1
xbuf_seli3     seli3_b    SELI3     VDDD VSS  sg13g2_buf_1
xbuf_offi3     offi3_b    OFFI3     VDDD VSS  sg13g2_buf_1
xbuf_refi3     refi3_b    REFI3     VDDD VSS  sg13g2_buf_1
xbuf_flashi3   flashi3_b  FLASHI3   VDDD VSS  sg13g2_buf_1
xbuf_phin      phin       PHINI     VDDD VSS  sg13g2_buf_1
xbuf_phir      phir       PHIRI     VDDD VSS  sg13g2_buf_1
xbuf_phic      phic       PHICI     VDDD VSS  sg13g2_buf_1
xbuf_phik      phik       PHIKI     VDDD VSS  sg13g2_buf_1
xbuf_phia      phia       PHIAI     VDDD VSS  sg13g2_buf_1
xbuf_phix      phix       PHIXI     VDDD VSS  sg13g2_buf_1
xbuf_lin       lin        LINI      VDDD VSS  sg13g2_buf_1
xbuf_tsel0     tsel0      TSEL0I    VDDD VSS  sg13g2_buf_1
xbuf_tsel1     tsel1      TSEL1I    VDDD VSS  sg13g2_buf_1
xbuf_ten       ten        TENI      VDDD VSS  sg13g2_buf_1

* The rows' supplies get nodes of their own through an estimated rail
* resistance, as in the level.
rrail_vdd   VDD   vdd_rows   0.5
rrail_vddd  VDDD  vddd_rows  0.5

* reset-drain buffer
xlstsel0 tsel0 tsel0_h tsel0_hb vddd_rows vdd_rows VSS lvlshift
xlstsel1 tsel1 tsel1_h tsel1_hb vddd_rows vdd_rows VSS lvlshift
xlsten   ten   ten_h   ten_hb   vddd_rows vdd_rows VSS lvlshift
xbuf     VREF tsel0_h tsel1_h ten_h REFBUS REFBUS IBDRV vdd_rows VSS rdrbuf

* driven rows
xdrv0  rsti0_b lowi0_b seli0_b offi0_b refi0_b flashi0_b  rst0 sel0 off0 ref0 refb0 flash0 flashb0  VLOG vddd_rows vdd_rows VSS  rowdrv
xdrv1  rsti1_b lowi1_b seli1_b offi1_b refi1_b flashi1_b  rst1 sel1 off1 ref1 refb1 flash1 flashb1  VLOG vddd_rows vdd_rows VSS  rowdrv
xdrv2  rsti2_b lowi2_b seli2_b offi2_b refi2_b flashi2_b  rst2 sel2 off2 ref2 refb2 flash2 flashb2  VLOG vddd_rows vdd_rows VSS  rowdrv
xdrv3  rsti3_b lowi3_b seli3_b offi3_b refi3_b flashi3_b  rst3 sel3 off3 ref3 refb3 flash3 flashb3  VLOG vddd_rows vdd_rows VSS  rowdrv

* idle rows
rtie_rst4   VLOG  rst4   1k
rtie_sel4   VSS   sel4   1k
rtie_rst5   VLOG  rst5   1k
rtie_sel5   VSS   sel5   1k
rtie_rst6   VLOG  rst6   1k
rtie_sel6   VSS   sel6   1k
rtie_rst7   VLOG  rst7   1k
rtie_sel7   VSS   sel7   1k
rtie_rst8   VLOG  rst8   1k
rtie_sel8   VSS   sel8   1k
rtie_rst9   VLOG  rst9   1k
rtie_sel9   VSS   sel9   1k
rtie_rst10  VLOG  rst10  1k
rtie_sel10  VSS   sel10  1k
rtie_rst11  VLOG  rst11  1k
rtie_sel11  VSS   sel11  1k
rtie_rst12  VLOG  rst12  1k
rtie_sel12  VSS   sel12  1k
rtie_rst13  VLOG  rst13  1k
rtie_sel13  VSS   sel13  1k
rtie_rst14  VLOG  rst14  1k
rtie_sel14  VSS   sel14  1k
rtie_rst15  VLOG  rst15  1k
rtie_sel15  VSS   sel15  1k

* reset-drain switches, the idle rows' held open
xsw0   REFBUS rdr0   off0 ref0 refb0 flash0 flashb0  vdd_rows VSS  rdrsw
xsw1   REFBUS rdr1   off1 ref1 refb1 flash1 flashb1  vdd_rows VSS  rdrsw
xsw2   REFBUS rdr2   off2 ref2 refb2 flash2 flashb2  vdd_rows VSS  rdrsw
xsw3   REFBUS rdr3   off3 ref3 refb3 flash3 flashb3  vdd_rows VSS  rdrsw
xsw4   REFBUS rdr4   VSS VSS vdd_rows VSS vdd_rows  vdd_rows VSS  rdrsw
xsw5   REFBUS rdr5   VSS VSS vdd_rows VSS vdd_rows  vdd_rows VSS  rdrsw
xsw6   REFBUS rdr6   VSS VSS vdd_rows VSS vdd_rows  vdd_rows VSS  rdrsw
xsw7   REFBUS rdr7   VSS VSS vdd_rows VSS vdd_rows  vdd_rows VSS  rdrsw
xsw8   REFBUS rdr8   VSS VSS vdd_rows VSS vdd_rows  vdd_rows VSS  rdrsw
xsw9   REFBUS rdr9   VSS VSS vdd_rows VSS vdd_rows  vdd_rows VSS  rdrsw
xsw10  REFBUS rdr10  VSS VSS vdd_rows VSS vdd_rows  vdd_rows VSS  rdrsw
xsw11  REFBUS rdr11  VSS VSS vdd_rows VSS vdd_rows  vdd_rows VSS  rdrsw
xsw12  REFBUS rdr12  VSS VSS vdd_rows VSS vdd_rows  vdd_rows VSS  rdrsw
xsw13  REFBUS rdr13  VSS VSS vdd_rows VSS vdd_rows  vdd_rows VSS  rdrsw
xsw14  REFBUS rdr14  VSS VSS vdd_rows VSS vdd_rows  vdd_rows VSS  rdrsw
xsw15  REFBUS rdr15  VSS VSS vdd_rows VSS vdd_rows  vdd_rows VSS  rdrsw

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

.ends testdut

xdut
+ rsti0 lowi0 seli0 rsti1 lowi1 seli1 rsti2 lowi2 seli2 rsti3 lowi3 seli3
+ offi0 refi0 flashi0 offi1 refi1 flashi1 offi2 refi2 flashi2 offi3 refi3 flashi3
+ phini phiri phici phiki phiai phixi lini tsel0i tsel1i teni
+ out col refbus sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ vlog vref vcm vcml ibload ibota ibdrv vddd vdd_col 0  testdut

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

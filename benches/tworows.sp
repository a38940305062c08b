* ---------------------------------------------------------------------------
* tworows.sp    column with rows 0 and 1 driven, the rest tied
* ---------------------------------------------------------------------------
* Rows 2 to 15 are never selected here, so their lines are tied to the idle
* levels through the row-line load instead of 14 static drivers. RSTIDLE is
* VLOG in a lin-log frame and VSS in a linear one. Supplies are
* split so that a bench can read the column and the driver apart.

.subckt tworows RSTI0 LOWI0 SELI0 OFFI0 REFI0 FLASHI0 RSTI1 LOWI1 SELI1 OFFI1 REFI1 FLASHI1
+ PHINI PHIRI PHICI PHIKI PHIAI PHIXI LINI TSEL0I TSEL1I TENI
+ OUT COL REFBUS SN0 SN1 VLOG RSTIDLE VREF VCM VCML IBLOAD IBOTA IBDRV
+ VDDD VDDCOL VDDDRV VDDROW VSS  params: buffers=1 idle=1n

* input buffers at VDDD
.if (buffers == 1)
xbuf_rsti0   rsti0_b  RSTI0   VDDD VSS  sg13g2_buf_1
xbuf_lowi0   lowi0_b  LOWI0   VDDD VSS  sg13g2_buf_1
xbuf_seli0   seli0_b  SELI0   VDDD VSS  sg13g2_buf_1
xbuf_offi0   offi0_b  OFFI0   VDDD VSS  sg13g2_buf_1
xbuf_refi0   refi0_b  REFI0   VDDD VSS  sg13g2_buf_1
xbuf_gndi0   flashi0_b  FLASHI0   VDDD VSS  sg13g2_buf_1
xbuf_rsti1   rsti1_b  RSTI1   VDDD VSS  sg13g2_buf_1
xbuf_lowi1   lowi1_b  LOWI1   VDDD VSS  sg13g2_buf_1
xbuf_seli1   seli1_b  SELI1   VDDD VSS  sg13g2_buf_1
xbuf_offi1   offi1_b  OFFI1   VDDD VSS  sg13g2_buf_1
xbuf_refi1   refi1_b  REFI1   VDDD VSS  sg13g2_buf_1
xbuf_gndi1   flashi1_b  FLASHI1   VDDD VSS  sg13g2_buf_1
xbuf_phini   phini_b PHINI   VDDD VSS  sg13g2_buf_1
xbuf_phiri   phiri_b PHIRI   VDDD VSS  sg13g2_buf_1
xbuf_phici   phici_b PHICI   VDDD VSS  sg13g2_buf_1
xbuf_phiki   phiki_b PHIKI   VDDD VSS  sg13g2_buf_1
xbuf_phiai   phiai_b PHIAI   VDDD VSS  sg13g2_buf_1
xbuf_phixi   phixi_b PHIXI   VDDD VSS  sg13g2_buf_1
xbuf_lini    lini_b  LINI    VDDD VSS  sg13g2_buf_1
xbuf_tsel0i  tsel0i_b TSEL0I  VDDD VSS  sg13g2_buf_1
xbuf_tsel1i  tsel1i_b TSEL1I  VDDD VSS  sg13g2_buf_1
xbuf_teni    teni_b TENI    VDDD VSS  sg13g2_buf_1
.else
* The controls' PWL sources carry 1k already, so 470 ohm more brings each
* line to about a buf_1's own drive (1.1k pulling low, 1.8k pulling high).
* ngspice still draws the buffers' mismatch here, so a seed gives every
* other device the same draw in both forms.
rdrive_rsti0   RSTI0    rsti0_b    470
rdrive_lowi0   LOWI0    lowi0_b    470
rdrive_seli0   SELI0    seli0_b    470
rdrive_offi0   OFFI0    offi0_b    470
rdrive_refi0   REFI0    refi0_b    470
rdrive_flashi0 FLASHI0  flashi0_b  470
rdrive_rsti1   RSTI1    rsti1_b    470
rdrive_lowi1   LOWI1    lowi1_b    470
rdrive_seli1   SELI1    seli1_b    470
rdrive_offi1   OFFI1    offi1_b    470
rdrive_refi1   REFI1    refi1_b    470
rdrive_flashi1 FLASHI1  flashi1_b  470
rdrive_phini   PHINI    phini_b    470
rdrive_phiri   PHIRI    phiri_b    470
rdrive_phici   PHICI    phici_b    470
rdrive_phiki   PHIKI    phiki_b    470
rdrive_phiai   PHIAI    phiai_b    470
rdrive_phixi   PHIXI    phixi_b    470
rdrive_lini    LINI     lini_b     470
rdrive_tsel0i  TSEL0I   tsel0i_b   470
rdrive_tsel1i  TSEL1I   tsel1i_b   470
rdrive_teni    TENI     teni_b     470
.endif

* driven rows
xdrv0  rsti0_b lowi0_b seli0_b offi0_b refi0_b flashi0_b rst0 sel0 off0 ref0 refb0 flash0 flashb0 VLOG VDDD VDDROW VSS  rowdrv
xdrv1  rsti1_b lowi1_b seli1_b offi1_b refi1_b flashi1_b rst1 sel1 off1 ref1 refb1 flash1 flashb1 VLOG VDDD VDDROW VSS  rowdrv
xsw0   REFBUS rdr0 off0 ref0 refb0 flash0 flashb0 VDDDRV VSS  rdrsw
xsw1   REFBUS rdr1 off1 ref1 refb1 flash1 flashb1 VDDDRV VSS  rdrsw

* reset-drain buffer
xlstsel0 tsel0i_b tsel0 tsel0b VDDD VDDDRV VSS  lvlshift
xlstsel1 tsel1i_b tsel1 tsel1b VDDD VDDDRV VSS  lvlshift
xlsten   teni_b   ten   tenb   VDDD VDDDRV VSS  lvlshift
xbuf     VREF tsel0 tsel1 ten REFBUS REFBUS IBDRV VDDDRV VSS  rdrbuf

* idle rows
rtie_rst2   RSTIDLE rst2   1k
rtie_sel2   VSS    sel2   1k
rtie_rdr2   VDDROW rdr2   1k
rtie_rst3   RSTIDLE rst3   1k
rtie_sel3   VSS    sel3   1k
rtie_rdr3   VDDROW rdr3   1k
rtie_rst4   RSTIDLE rst4   1k
rtie_sel4   VSS    sel4   1k
rtie_rdr4   VDDROW rdr4   1k
rtie_rst5   RSTIDLE rst5   1k
rtie_sel5   VSS    sel5   1k
rtie_rdr5   VDDROW rdr5   1k
rtie_rst6   RSTIDLE rst6   1k
rtie_sel6   VSS    sel6   1k
rtie_rdr6   VDDROW rdr6   1k
rtie_rst7   RSTIDLE rst7   1k
rtie_sel7   VSS    sel7   1k
rtie_rdr7   VDDROW rdr7   1k
rtie_rst8   RSTIDLE rst8   1k
rtie_sel8   VSS    sel8   1k
rtie_rdr8   VDDROW rdr8   1k
rtie_rst9   RSTIDLE rst9   1k
rtie_sel9   VSS    sel9   1k
rtie_rdr9   VDDROW rdr9   1k
rtie_rst10  RSTIDLE rst10  1k
rtie_sel10  VSS    sel10  1k
rtie_rdr10  VDDROW rdr10  1k
rtie_rst11  RSTIDLE rst11  1k
rtie_sel11  VSS    sel11  1k
rtie_rdr11  VDDROW rdr11  1k
rtie_rst12  RSTIDLE rst12  1k
rtie_sel12  VSS    sel12  1k
rtie_rdr12  VDDROW rdr12  1k
rtie_rst13  RSTIDLE rst13  1k
rtie_sel13  VSS    sel13  1k
rtie_rdr13  VDDROW rdr13  1k
rtie_rst14  RSTIDLE rst14  1k
rtie_sel14  VSS    sel14  1k
rtie_rdr14  VDDROW rdr14  1k
rtie_rst15  RSTIDLE rst15  1k
rtie_sel15  VSS    sel15  1k
rtie_rdr15  VDDROW rdr15  1k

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

* idle pixels
xpd2   sn2   VSS  photodiode  iph={idle}
xpd3   sn3   VSS  photodiode  iph={idle}
xpd4   sn4   VSS  photodiode  iph={idle}
xpd5   sn5   VSS  photodiode  iph={idle}
xpd6   sn6   VSS  photodiode  iph={idle}
xpd7   sn7   VSS  photodiode  iph={idle}
xpd8   sn8   VSS  photodiode  iph={idle}
xpd9   sn9   VSS  photodiode  iph={idle}
xpd10  sn10  VSS  photodiode  iph={idle}
xpd11  sn11  VSS  photodiode  iph={idle}
xpd12  sn12  VSS  photodiode  iph={idle}
xpd13  sn13  VSS  photodiode  iph={idle}
xpd14  sn14  VSS  photodiode  iph={idle}
xpd15  sn15  VSS  photodiode  iph={idle}

xcolumn
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rdr0 rdr1 rdr2 rdr3 rdr4 rdr5 rdr6 rdr7 rdr8 rdr9 rdr10 rdr11 rdr12 rdr13 rdr14 rdr15
+ SN0 SN1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ phini_b phiri_b phici_b phiki_b phiai_b phixi_b lini_b COL OUT VCM VCML IBLOAD IBOTA VDDD VDDCOL VSS  column

.ends tworows

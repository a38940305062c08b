* ---------------------------------------------------------------------------
* fiverows.sp    column with rows 0 to 4 driven, the rest tied
* ---------------------------------------------------------------------------
* As tworows.sp, for a bench that reads five pixels. The controls drive the
* rows and the column's phase shifters through 470 ohm, a buf_1's own drive
* with the PWL sources' 1k.

.subckt fiverows
+ RSTI0 LOWI0 SELI0 OFFI0 REFI0 FLASHI0
+ RSTI1 LOWI1 SELI1 OFFI1 REFI1 FLASHI1
+ RSTI2 LOWI2 SELI2 OFFI2 REFI2 FLASHI2
+ RSTI3 LOWI3 SELI3 OFFI3 REFI3 FLASHI3
+ RSTI4 LOWI4 SELI4 OFFI4 REFI4 FLASHI4
+ PHINI PHIRI PHICI PHIKI PHIAI PHIXI LINI TSEL0I TSEL1I TENI
+ OUT COL REFBUS SN0 SN1 SN2 SN3 SN4 VLOG RSTIDLE VREF VCM VCML IBLOAD IBOTA IBDRV
+ VDDD VDDCOL VDDDRV VDDROW VSS  params: idle=1n

* control drive
rdrive_rsti0   RSTI0    rsti0_b  470
rdrive_lowi0   LOWI0    lowi0_b  470
rdrive_seli0   SELI0    seli0_b  470
rdrive_offi0   OFFI0    offi0_b  470
rdrive_refi0   REFI0    refi0_b  470
rdrive_flashi0   FLASHI0  flashi0_b  470
rdrive_rsti1   RSTI1    rsti1_b  470
rdrive_lowi1   LOWI1    lowi1_b  470
rdrive_seli1   SELI1    seli1_b  470
rdrive_offi1   OFFI1    offi1_b  470
rdrive_refi1   REFI1    refi1_b  470
rdrive_flashi1   FLASHI1  flashi1_b  470
rdrive_rsti2   RSTI2    rsti2_b  470
rdrive_lowi2   LOWI2    lowi2_b  470
rdrive_seli2   SELI2    seli2_b  470
rdrive_offi2   OFFI2    offi2_b  470
rdrive_refi2   REFI2    refi2_b  470
rdrive_flashi2   FLASHI2  flashi2_b  470
rdrive_rsti3   RSTI3    rsti3_b  470
rdrive_lowi3   LOWI3    lowi3_b  470
rdrive_seli3   SELI3    seli3_b  470
rdrive_offi3   OFFI3    offi3_b  470
rdrive_refi3   REFI3    refi3_b  470
rdrive_flashi3   FLASHI3  flashi3_b  470
rdrive_rsti4   RSTI4    rsti4_b  470
rdrive_lowi4   LOWI4    lowi4_b  470
rdrive_seli4   SELI4    seli4_b  470
rdrive_offi4   OFFI4    offi4_b  470
rdrive_refi4   REFI4    refi4_b  470
rdrive_flashi4   FLASHI4  flashi4_b  470
rdrive_phini   PHINI    phini_b  470
rdrive_phiri   PHIRI    phiri_b  470
rdrive_phici   PHICI    phici_b  470
rdrive_phiki   PHIKI    phiki_b  470
rdrive_phiai   PHIAI    phiai_b  470
rdrive_phixi   PHIXI    phixi_b  470
rdrive_lini    LINI     lini_b  470
rdrive_tsel0i  TSEL0I   tsel0i_b  470
rdrive_tsel1i  TSEL1I   tsel1i_b  470
rdrive_teni    TENI     teni_b  470

* driven rows
xdrv0  rsti0_b lowi0_b seli0_b offi0_b refi0_b flashi0_b rst0 sel0 off0 ref0 refb0 flash0 flashb0 VLOG VDDD VDDROW VSS  rowdrv
xdrv1  rsti1_b lowi1_b seli1_b offi1_b refi1_b flashi1_b rst1 sel1 off1 ref1 refb1 flash1 flashb1 VLOG VDDD VDDROW VSS  rowdrv
xdrv2  rsti2_b lowi2_b seli2_b offi2_b refi2_b flashi2_b rst2 sel2 off2 ref2 refb2 flash2 flashb2 VLOG VDDD VDDROW VSS  rowdrv
xdrv3  rsti3_b lowi3_b seli3_b offi3_b refi3_b flashi3_b rst3 sel3 off3 ref3 refb3 flash3 flashb3 VLOG VDDD VDDROW VSS  rowdrv
xdrv4  rsti4_b lowi4_b seli4_b offi4_b refi4_b flashi4_b rst4 sel4 off4 ref4 refb4 flash4 flashb4 VLOG VDDD VDDROW VSS  rowdrv
xsw0   REFBUS rdr0 off0 ref0 refb0 flash0 flashb0 VDDDRV VSS  rdrsw
xsw1   REFBUS rdr1 off1 ref1 refb1 flash1 flashb1 VDDDRV VSS  rdrsw
xsw2   REFBUS rdr2 off2 ref2 refb2 flash2 flashb2 VDDDRV VSS  rdrsw
xsw3   REFBUS rdr3 off3 ref3 refb3 flash3 flashb3 VDDDRV VSS  rdrsw
xsw4   REFBUS rdr4 off4 ref4 refb4 flash4 flashb4 VDDDRV VSS  rdrsw

* reset-drain buffer
xlstsel0 tsel0i_b tsel0 tsel0b VDDD VDDDRV VSS  lvlshift
xlstsel1 tsel1i_b tsel1 tsel1b VDDD VDDDRV VSS  lvlshift
xlsten   teni_b   ten   tenb   VDDD VDDDRV VSS  lvlshift
xbuf     VREF tsel0 tsel1 ten REFBUS REFBUS IBDRV VDDDRV VSS  rdrbuf

* idle rows
rtie_rst5   RSTIDLE rst5    1k
rtie_sel5   VSS     sel5    1k
rtie_rdr5   VDDROW  rdr5    1k
rtie_rst6   RSTIDLE rst6    1k
rtie_sel6   VSS     sel6    1k
rtie_rdr6   VDDROW  rdr6    1k
rtie_rst7   RSTIDLE rst7    1k
rtie_sel7   VSS     sel7    1k
rtie_rdr7   VDDROW  rdr7    1k
rtie_rst8   RSTIDLE rst8    1k
rtie_sel8   VSS     sel8    1k
rtie_rdr8   VDDROW  rdr8    1k
rtie_rst9   RSTIDLE rst9    1k
rtie_sel9   VSS     sel9    1k
rtie_rdr9   VDDROW  rdr9    1k
rtie_rst10  RSTIDLE rst10   1k
rtie_sel10  VSS     sel10   1k
rtie_rdr10  VDDROW  rdr10   1k
rtie_rst11  RSTIDLE rst11   1k
rtie_sel11  VSS     sel11   1k
rtie_rdr11  VDDROW  rdr11   1k
rtie_rst12  RSTIDLE rst12   1k
rtie_sel12  VSS     sel12   1k
rtie_rdr12  VDDROW  rdr12   1k
rtie_rst13  RSTIDLE rst13   1k
rtie_sel13  VSS     sel13   1k
rtie_rdr13  VDDROW  rdr13   1k
rtie_rst14  RSTIDLE rst14   1k
rtie_sel14  VSS     sel14   1k
rtie_rdr14  VDDROW  rdr14   1k
rtie_rst15  RSTIDLE rst15   1k
rtie_sel15  VSS     sel15   1k
rtie_rdr15  VDDROW  rdr15   1k

* row lines across the array, estimated wire and gate load
cline_rst0    rst0    VSS 4p
cline_rst1    rst1    VSS 4p
cline_rst2    rst2    VSS 4p
cline_rst3    rst3    VSS 4p
cline_rst4    rst4    VSS 4p
cline_rst5    rst5    VSS 4p
cline_rst6    rst6    VSS 4p
cline_rst7    rst7    VSS 4p
cline_rst8    rst8    VSS 4p
cline_rst9    rst9    VSS 4p
cline_rst10   rst10   VSS 4p
cline_rst11   rst11   VSS 4p
cline_rst12   rst12   VSS 4p
cline_rst13   rst13   VSS 4p
cline_rst14   rst14   VSS 4p
cline_rst15   rst15   VSS 4p
cline_sel0    sel0    VSS 4p
cline_sel1    sel1    VSS 4p
cline_sel2    sel2    VSS 4p
cline_sel3    sel3    VSS 4p
cline_sel4    sel4    VSS 4p
cline_sel5    sel5    VSS 4p
cline_sel6    sel6    VSS 4p
cline_sel7    sel7    VSS 4p
cline_sel8    sel8    VSS 4p
cline_sel9    sel9    VSS 4p
cline_sel10   sel10   VSS 4p
cline_sel11   sel11   VSS 4p
cline_sel12   sel12   VSS 4p
cline_sel13   sel13   VSS 4p
cline_sel14   sel14   VSS 4p
cline_sel15   sel15   VSS 4p
cline_rdr0    rdr0    VSS 4p
cline_rdr1    rdr1    VSS 4p
cline_rdr2    rdr2    VSS 4p
cline_rdr3    rdr3    VSS 4p
cline_rdr4    rdr4    VSS 4p
cline_rdr5    rdr5    VSS 4p
cline_rdr6    rdr6    VSS 4p
cline_rdr7    rdr7    VSS 4p
cline_rdr8    rdr8    VSS 4p
cline_rdr9    rdr9    VSS 4p
cline_rdr10   rdr10   VSS 4p
cline_rdr11   rdr11   VSS 4p
cline_rdr12   rdr12   VSS 4p
cline_rdr13   rdr13   VSS 4p
cline_rdr14   rdr14   VSS 4p
cline_rdr15   rdr15   VSS 4p

* idle pixels
xpd5    sn5    VSS  photodiode  iph={idle}
xpd6    sn6    VSS  photodiode  iph={idle}
xpd7    sn7    VSS  photodiode  iph={idle}
xpd8    sn8    VSS  photodiode  iph={idle}
xpd9    sn9    VSS  photodiode  iph={idle}
xpd10   sn10   VSS  photodiode  iph={idle}
xpd11   sn11   VSS  photodiode  iph={idle}
xpd12   sn12   VSS  photodiode  iph={idle}
xpd13   sn13   VSS  photodiode  iph={idle}
xpd14   sn14   VSS  photodiode  iph={idle}
xpd15   sn15   VSS  photodiode  iph={idle}

xcolumn
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rdr0 rdr1 rdr2 rdr3 rdr4 rdr5 rdr6 rdr7 rdr8 rdr9 rdr10 rdr11 rdr12 rdr13 rdr14 rdr15
+ SN0 SN1 SN2 SN3 SN4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ phini_b phiri_b phici_b phiki_b phiai_b phixi_b lini_b COL OUT VCM VCML IBLOAD IBOTA VDDD VDDCOL VSS  column

.ends fiverows

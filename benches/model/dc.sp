model dc: follower on its sink, and M1 at one log level
* ---------------------------------------------------------------------------
* dc.sp    follower curves and log-region operating points
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../photodiode.sp

.param vlog        = {vdd-0.5}
.param sel_step    = 0.02
.param gate_step   = 0.02
.param sink_step   = 0.01
.param length_step = 1e-08
.param m2_w        = 1e-06
.param m2_l        = 4.5e-07
.param m3_w        = 1.2e-05
.param m3_l        = 4.5e-07
.csparam sn_stop   = {vdd}

vdd     vdd       0        {vdd}
vvlog   vlog_src  0        {vlog}
vvlogs  vlogs_src 0        {vlog-gate_step}
vsel    sel_src   0        {vdd}
vsels   sels_src  0        {vdd-sel_step}

* idle row levels
ridle_rst  vlog_src  rst_idle  1k
ridle_rdr  vdd       rdr_idle  1k
ridle_sel  0         sel_idle  1k

* ---------------------------------------------------------------------------
* Followers with SN forced
* ---------------------------------------------------------------------------
* Three columns of the netlist's pixel share the forced SN: as drawn, with
* SEL lowered by sel_step (M3's threshold raised by as much), and with the
* sink's bias raised by sink_step (M2's current factor lowered by as much).
* Each carries the 15 idle pixels of the line.

vsn     sn  0  1.4

.subckt line COL RSTI RDRI SELI VDD
xpix1   RSTI RDRI SELI COL sn1  VDD 0  pixel
xpix2   RSTI RDRI SELI COL sn2  VDD 0  pixel
xpix3   RSTI RDRI SELI COL sn3  VDD 0  pixel
xpix4   RSTI RDRI SELI COL sn4  VDD 0  pixel
xpix5   RSTI RDRI SELI COL sn5  VDD 0  pixel
xpix6   RSTI RDRI SELI COL sn6  VDD 0  pixel
xpix7   RSTI RDRI SELI COL sn7  VDD 0  pixel
xpix8   RSTI RDRI SELI COL sn8  VDD 0  pixel
xpix9   RSTI RDRI SELI COL sn9  VDD 0  pixel
xpix10  RSTI RDRI SELI COL sn10 VDD 0  pixel
xpix11  RSTI RDRI SELI COL sn11 VDD 0  pixel
xpix12  RSTI RDRI SELI COL sn12 VDD 0  pixel
xpix13  RSTI RDRI SELI COL sn13 VDD 0  pixel
xpix14  RSTI RDRI SELI COL sn14 VDD 0  pixel
xpix15  RSTI RDRI SELI COL sn15 VDD 0  pixel
xpd1    sn1  0  photodiode  iph=1n
xpd2    sn2  0  photodiode  iph=1n
xpd3    sn3  0  photodiode  iph=1n
xpd4    sn4  0  photodiode  iph=1n
xpd5    sn5  0  photodiode  iph=1n
xpd6    sn6  0  photodiode  iph=1n
xpd7    sn7  0  photodiode  iph=1n
xpd8    sn8  0  photodiode  iph=1n
xpd9    sn9  0  photodiode  iph=1n
xpd10   sn10 0  photodiode  iph=1n
xpd11   sn11 0  photodiode  iph=1n
xpd12   sn12 0  photodiode  iph=1n
xpd13   sn13 0  photodiode  iph=1n
xpd14   sn14 0  photodiode  iph=1n
xpd15   sn15 0  photodiode  iph=1n
.ends line

* as drawn
xpixn   vlog_src vdd sel_src  col   sn  vdd 0  pixel
xlinen  col  rst_idle rdr_idle sel_idle vdd  line
xloadn  col  ibn 0  colload
ibn     vdd  ibn  5u
rbn     vdd  ibn  100meg

* select gate lowered
xpixs   vlog_src vdd sels_src col_sel  sn  vdd 0  pixel
xlines  col_sel  rst_idle rdr_idle sel_idle vdd  line
xloads  col_sel  ibs 0  colload
ibs     vdd  ibs  5u
rbs     vdd  ibs  100meg

* sink current raised
xpixi   vlog_src vdd sel_src  col_sink  sn  vdd 0  pixel
xlinei  col_sink rst_idle rdr_idle sel_idle vdd  line
xloadi  col_sink ibi 0  colload
ibi     vdd  ibi  {5u*(1+sink_step)}
rbi     vdd  ibi  100meg

* ---------------------------------------------------------------------------
* Follower with M2 shortened and lengthened
* ---------------------------------------------------------------------------
* M2 and M3 as single kit devices at the cell's drawn sizes, M2 once shorter
* and once longer by length_step, for a centred difference. At 0.45 um M2's
* threshold follows its length through roll-off and DIBL, and by a different
* amount at the two samples because its drain-source voltage differs. The
* response is curved (in the fpn bench its slope at +20 nm is a fifth below
* that at 0), so a one-sided step would read low.

xm2s    vdd  sn  src_s  0  sg13_hv_nmos  w={m2_w} l={m2_l-length_step}
xm3s    src_s sel_src col_short 0  sg13_hv_nmos  w={m3_w} l={m3_l}
xlines2 col_short rst_idle rdr_idle sel_idle vdd  line
xloads2 col_short ibsh 0  colload
ibsh    vdd  ibsh  5u
rbsh    vdd  ibsh  100meg

xm2l    vdd  sn  src_l  0  sg13_hv_nmos  w={m2_w} l={m2_l+length_step}
xm3l    src_l sel_src col_long 0  sg13_hv_nmos  w={m3_w} l={m3_l}
xlinel  col_long rst_idle rdr_idle sel_idle vdd  line
xloadl  col_long ibl 0  colload
ibl     vdd  ibl  5u
rbl     vdd  ibl  100meg

* ---------------------------------------------------------------------------
* M1 in its log region
* ---------------------------------------------------------------------------
* Unselected pixels at the anchor photocurrent, one with RST at VLOG and one
* with RST lowered by gate_step, which M1 takes as a threshold raised by as
* much.

xpixl   vlog_src  vdd 0  col_l  sn_l  vdd 0  pixel
xpdl    sn_l  0  photodiode  iph=1n
xpixg   vlogs_src vdd 0  col_l  sn_g  vdd 0  pixel
xpdg    sn_g  0  photodiode  iph=1n
vcoll   col_l 0  0.5

.control
set noaskquit
op
let log_anchor_v = v(sn_l)
let log_gate_shifted_v = v(sn_g)
print log_anchor_v log_gate_shifted_v

dc vsn 0.8 $&sn_stop 5m
wrdata follower.txt v(col) v(col_sel) v(col_sink) v(col_short) v(col_long)
.endc

.end

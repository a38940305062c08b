model pixel: soft reset, integration and select kick in one frame
* ---------------------------------------------------------------------------
* pixel.sp    reset levels, select kick and sense-node capacitance
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../photodiode.sp

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* Pseudo-flash to 0.5 us, soft reset to 4.5 us, then one integration time
* (152.9 us) to S1. The pixels under test are selected 7.3 us before S1,
* 0.1 us after the row before has released the line, as the sequencer does.
* The row before (pixel A) takes its reference sample, is released and goes
* into its pseudo-flash as in the coupling bench.

.param vlog      = {vdd-0.5}
.param gate_step = 0.02
.param edge      = 5n
.param t_int     = 4.5u
.param t_s1      = {4.5u+152.9u}
.param t_sel     = {t_s1-7.3u}
.param t_row     = {t_sel-5.1u}
.csparam ts1     = {t_s1}
.csparam tint    = {t_int}
.csparam tmark   = {t_int+50n}
.csparam tstop   = {t_s1+0.1u}
.csparam tselb   = {t_sel-0.05u}

vdd     vdd  0  {vdd}
ib1     vdd  ib1  5u
rb1     vdd  ib1  100meg
ib2     vdd  ib2  5u
rb2     vdd  ib2  100meg

* ---------------------------------------------------------------------------
* Row lines
* ---------------------------------------------------------------------------

* rows under test, the same RST lowered by gate_step throughout, and RST
* falling to VSS as in a linear frame
vrst    rst_src   0  pwl(0 {vdd} {t_int} {vdd} {t_int+edge} {vlog})
vrstg   rstg_src  0  pwl(0 {vdd-gate_step} {t_int} {vdd-gate_step} {t_int+edge} {vlog-gate_step})
vrdr    rdr_src   0  pwl(0 0 0.5u 0 {0.5u+edge} {vdd})
vsel    sel_src   0  pwl(0 0 {t_sel} 0 {t_sel+edge} {vdd})
vrstl   rstl_src  0  pwl(0 {vdd} {t_int} {vdd} {t_int+edge} 0)
rrst    rst_src   rst   1k
rrstg   rstg_src  rstg  1k
rrstl   rstl_src  rstl  1k
rrdr    rdr_src   rdr   1k
rsel    sel_src   sel   1k
crst    rst   0  4p
crstg   rstg  0  4p
crstl   rstl  0  4p
crdr    rdr   0  4p
csel    sel   0  4p
roff    0     sel_off  1k

* row before, reference sample, release and pseudo-flash
vrsta   rsta_src  0  pwl(0 {vdd} {t_int} {vdd} {t_int+edge} {vlog} {t_row+2.5u} {vlog} {t_row+2.5u+edge} {vdd} {t_row+9.5u} {vdd} {t_row+9.5u+edge} {vlog})
vrdra   rdra_src  0  pwl(0 0 0.5u 0 {0.5u+edge} {vdd} {t_row+2.6u} {vdd} {t_row+2.6u+edge} 1.4 {t_row+5.1u} 1.4 {t_row+5.1u+edge} 0 {t_row+5.6u} 0 {t_row+5.6u+edge} {vdd})
vsela   sela_src  0  pwl(0 {vdd} {t_row+5u} {vdd} {t_row+5u+edge} 0)
rrsta   rsta_src  rsta  1k
rrdra   rdra_src  rdra  1k
rsela   sela_src  sela  1k
crsta   rsta  0  4p
crdra   rdra  0  4p
csela   sela  0  4p

* ---------------------------------------------------------------------------
* Two columns
* ---------------------------------------------------------------------------
* Column 1 reads a linear pixel (10 pA), column 2 a log pixel (100 pA). Each
* pixel under test has an unselected twin on its own column, and column 1
* also holds the pixel with its reset gate lowered.

xpa1    rsta rdra sela  col1  sna1  vdd 0  pixel
xpda1   sna1  0  photodiode  iph=1n
xpb1    rst  rdr  sel   col1  snb1  vdd 0  pixel
xpdb1   snb1  0  photodiode  iph=10p
xpt1    rst  rdr  sel_off col1 snt1 vdd 0  pixel
xpdt1   snt1  0  photodiode  iph=10p
xpg1    rstg rdr  sel_off col1 sng1 vdd 0  pixel
xpdg1   sng1  0  photodiode  iph=10p
xload1  col1  ib1 0  colload
ccol1   col1  0  2p

xpa2    rsta rdra sela  col2  sna2  vdd 0  pixel
xpda2   sna2  0  photodiode  iph=1n
xpb2    rst  rdr  sel   col2  snb2  vdd 0  pixel
xpdb2   snb2  0  photodiode  iph=100p
xpt2    rst  rdr  sel_off col2 snt2 vdd 0  pixel
xpdt2   snt2  0  photodiode  iph=100p
xload2  col2  ib2 0  colload
ccol2   col2  0  2p

* ---------------------------------------------------------------------------
* Linear reset level
* ---------------------------------------------------------------------------
* A dark unselected pixel whose RST falls to VSS after the soft reset. The
* larger fall couples more of RST's edge onto SN than VLOG does.

xpl     rstl rdr  sel_off colp snl vdd 0  pixel
xpdl    snl   0  photodiode  iph=0

* ---------------------------------------------------------------------------
* Sense-node capacitance probes
* ---------------------------------------------------------------------------
* Unselected pixels in integration with SN held by a source, RST at VLOG and
* at VSS, each set to its own reset level after the transient.

vsnp    snp  0  dc 2 ac 1
xpp     vlog_p vdd 0  colp  snp  vdd 0  pixel
xpdp    snp  0  photodiode  iph=10p
vvlogp  vlog_p 0  {vlog}
vcolp   colp 0  0.5

vsnpl   snpl 0  dc 2 ac 1
xppl    0    vdd 0  colp  snpl vdd 0  pixel
xpdpl   snpl 0  photodiode  iph=10p

.control
set noaskquit
save v(snb1) v(snt1) v(sng1) v(snb2) v(snt2) v(col1) v(col2) v(snl) i(vsnp) i(vsnpl)
tran 10n $&tstop 0 100n

meas tran reset_v       find v(snt1) at=$&tmark
meas tran s1_lin_v      find v(snt1) at=$&ts1
meas tran s1_kick_v     find v(snb1) at=$&ts1
meas tran s1_gate_v     find v(sng1) at=$&ts1
meas tran s1_log_v      find v(snt2) at=$&ts1
meas tran s1_log_kick_v find v(snb2) at=$&ts1
meas tran held_log_v    find v(snb2) at=$&tselb
meas tran col_s1_v      find v(col1) at=$&ts1
meas tran reset_lin_v   find v(snl)  at=$&tmark

let kick_v        = s1_kick_v - s1_lin_v
let gate_shift_v  = s1_gate_v - s1_lin_v
let residual_v    = s1_log_kick_v - s1_log_v
print reset_v s1_lin_v kick_v gate_shift_v residual_v held_log_v col_s1_v reset_lin_v

alter vsnp dc = $&reset_v
alter vsnpl dc = $&reset_lin_v
ac lin 1 10k 10k
let sn_cap_f = -imag(i(vsnp))/(2*pi*10e3)
let sn_cap_lin_f = -imag(i(vsnpl))/(2*pi*10e3)
print sn_cap_f sn_cap_lin_f
.endc

.end

row line drivers over one row time
* ---------------------------------------------------------------------------
* rowline.sp    one row of drivers, switch and buffer on loads
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
* The buffer and the switch get their own VDD sources so that their power
* can be read apart from the row driver's.

vdd      vdd      0        {vdd}
vddbuf   vddbuf   0        {vdd}
vddsw    vddsw    0        {vdd}
vddd     vddd     0        {vddd}
vvlog    vlogsrc  0        {vdd-0.5}
rvlog    vlogsrc  vlog     100
vvref    vrefsrc  0        1.4
rvref    vrefsrc  vref     100
ibdrv    ibdrv    0        5u
rbdrv    ibdrv    0        100meg

* ---------------------------------------------------------------------------
* Row controls
* ---------------------------------------------------------------------------
* The row starts at 1 us so that the first edges leave a settled idle state.
* The drain enables follow the sequencer, with a 100 ns dead time between
* them: REFBUS 3.6 us to 6.0 us, FLASH 6.1 us to 6.5 us, VDD again from 6.6 us.
* RST sits at VSS before its reset as in a linear frame, and returns to VSS a
* dead step (100 ns) after it.

vseli    seliraw  0 pwl 0 0 1u     0 1.003u   {vddd} 10.8u {vddd} 10.803u 0
vrsti    rstiraw  0 pwl 0 0 3.5u   0 3.503u   {vddd} 10.5u {vddd} 10.503u 0
voffi    offiraw  0 pwl 0 0 3.5u   0 3.503u   {vddd} 6.6u  {vddd} 6.603u  0
vlowi    lowiraw  0 pwl 0 0 1.2u   0 1.203u   {vddd} 3.4u  {vddd} 3.403u  0 10.6u 0 10.603u {vddd}
vrefi    refiraw  0 pwl 0 0 3.6u   0 3.603u   {vddd} 6.0u  {vddd} 6.003u  0
vflashi    flashiraw  0 pwl 0 0 6.1u   0 6.103u   {vddd} 6.5u  {vddd} 6.503u  0
rseli    seliraw  selia    1k
rrsti    rstiraw  rstia    1k
roffi    offiraw  offia    1k
rrefi    refiraw  refia    1k
rlowi    lowiraw  lowia    1k
rflashi    flashiraw  flashia    1k

xbsel    seli     selia    vddd 0 sg13g2_buf_1
xbrst    rsti     rstia    vddd 0 sg13g2_buf_1
xboff    offi     offia    vddd 0 sg13g2_buf_1
xbref    refi     refia    vddd 0 sg13g2_buf_1
xblow    lowi     lowia    vddd 0 sg13g2_buf_1
xbflash    flashi     flashia    vddd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Drivers
* ---------------------------------------------------------------------------

xdrv     rsti lowi seli offi refi flashi rst sel off ref refb flash flashb vlog vddd vdd 0 rowdrv
xsw      refbus rdr off ref refb flash flashb vddsw 0 rdrsw
xbuf     vref tsel0 tsel1 ten refbus refbus ibdrv vddbuf 0 rdrbuf
rtsel0   tsel0    0        1k
rtsel1   tsel1    0        1k
rten     ten      0        1k

* ---------------------------------------------------------------------------
* Row line loads
* ---------------------------------------------------------------------------

crst     rst      0        4p
csel     sel      0        4p
crdr     rdr      0        4p
xpix     rst rdr sel col sn vdd 0 pixel
csn      sn       0        20f
iph      sn       0        1n
ccol     col      0        2p
icol     col      0        10u
rcol     col      0        100meg

.control
save v(vdd) v(rdr) v(refbus) v(vref) v(rst) v(sel) v(rsti) v(seli) v(lowi) v(xdrv.rsthi) i(vddbuf) i(vddsw) i(vdd)
+ @n.xdrv.xmrvss.nsg13_hv_nmos[ids] @n.xdrv.xmrvdd.nsg13_hv_pmos[ids] @n.xdrv.xmrlog.nsg13_hv_pmos[ids]
+ @n.xsw.xmsv1.nsg13_hv_pmos[ids] @n.xsw.xmsg2.nsg13_hv_nmos[ids]
+ @n.xsw.xmsrn2.nsg13_hv_nmos[ids] @n.xsw.xmsrp2.nsg13_hv_pmos[ids]
tran 1n 11.5u

* ---------------------------------------------------------------------------
* Reset-drain levels
* ---------------------------------------------------------------------------

let rdr_to_refbus = v(rdr) - v(refbus)
let vdd_to_rdr    = v(vdd) - v(rdr)
let refbus_to_vref = v(refbus) - v(vref)
meas tran ref_error    find rdr_to_refbus      at=5.9u
meas tran gnd_error    find v(rdr)             at=6.49u
meas tran vdd_error    find vdd_to_rdr         at=10.4u
meas tran ref_offset   find refbus_to_vref     at=5.9u
meas tran vdd_at_end   find v(vdd)             at=10.4u
meas tran rdr_flash_peak_v max v(rdr) from=6.05u to=6.5u
let rdr_ref_error_mv = 1000 * abs(ref_error)
let rdr_gnd_error_mv = 1000 * abs(gnd_error)
let rdr_vdd_error_mv = 1000 * abs(vdd_error)
let refbus_offset_mv = 1000 * ref_offset
print rdr_ref_error_mv rdr_gnd_error_mv rdr_vdd_error_mv refbus_offset_mv

* settling to 1 mV, from the control edge
let ref_band = abs(rdr_to_refbus)
let vdd_band = abs(vdd_to_rdr)
let gnd_band = abs(v(rdr))
meas tran ref_settled when ref_band=1m cross=last from=3.6u to=5.9u
meas tran gnd_settled when gnd_band=1m cross=last from=6.1u to=6.49u
meas tran vdd_settled when vdd_band=1m cross=last from=6.6u to=10.4u
let rdr_ref_settle_us = 1e6 * (ref_settled - 3.6u)
let rdr_gnd_settle_us = 1e6 * (gnd_settled - 6.1u)
let rdr_vdd_settle_us = 1e6 * (vdd_settled - 6.6u)
print rdr_ref_settle_us rdr_gnd_settle_us rdr_vdd_settle_us

* ---------------------------------------------------------------------------
* Shifter and line delays
* ---------------------------------------------------------------------------

let vdd_half  = vdd_at_end / 2
let vddd_half = vecmax(v(rsti)) / 2
let rst_mid   = vdd_at_end - 0.25
meas tran shift_rise trig v(rsti) val=vddd_half rise=1 targ v(xdrv.rsthi) val=vdd_half rise=1
meas tran shift_fall trig v(rsti) val=vddd_half fall=1 targ v(xdrv.rsthi) val=vdd_half fall=1
meas tran sel_rise   trig v(seli) val=vddd_half rise=1 targ v(sel) val=vdd_half rise=1
meas tran rst_rise   trig v(rsti) val=vddd_half rise=1 targ v(rst) val=rst_mid rise=1
let shifter_delay_ns = 1e9 * shift_rise
if shift_fall > shift_rise
  let shifter_delay_ns = 1e9 * shift_fall
end
let sel_delay_ns = 1e9 * sel_rise
let rst_delay_ns = 1e9 * rst_rise
print shifter_delay_ns sel_delay_ns rst_delay_ns

* RST to within 0.1 V of VSS, from the LOWI edge
meas tran rst_low_at when v(rst)=0.1 fall=last
meas tran low_edge_at when v(lowi)=vddd_half rise=last
let rst_low_delay_ns = 1e9 * (rst_low_at - low_edge_at)
print rst_low_delay_ns

* ---------------------------------------------------------------------------
* Shoot-through
* ---------------------------------------------------------------------------
* The smaller of two switch currents is what flows through both at once, so
* its peak over the row bounds any overlap. Each current is taken at the
* device of the stack that meets its supply.

let isup = abs(@n.xsw.xmsv1.nsg13_hv_pmos[ids])
let ignd = abs(@n.xsw.xmsg2.nsg13_hv_nmos[ids])
let iref = abs(@n.xsw.xmsrn2.nsg13_hv_nmos[ids] + @n.xsw.xmsrp2.nsg13_hv_pmos[ids])
let both_sg = (isup + ignd - abs(isup - ignd)) / 2
let both_sr = (isup + iref - abs(isup - iref)) / 2
let both_rg = (iref + ignd - abs(iref - ignd)) / 2
let shoot_through_ua = 1e6 * vecmax(both_sg)
if vecmax(both_sr) > vecmax(both_sg)
  let shoot_through_ua = 1e6 * vecmax(both_sr)
end
if 1e6 * vecmax(both_rg) > shoot_through_ua
  let shoot_through_ua = 1e6 * vecmax(both_rg)
end
print shoot_through_ua

* The peak also holds the charge that flows into a stack's inner node as its
* gates move, so the charge through both switches at once is printed as well.
meas tran q_sg integ both_sg from=1u to=11u
meas tran q_sr integ both_sr from=1u to=11u
meas tran q_rg integ both_rg from=1u to=11u
let shoot_through_fc = 1e15 * q_sg
if q_sr > q_sg
  let shoot_through_fc = 1e15 * q_sr
end
if 1e15 * q_rg > shoot_through_fc
  let shoot_through_fc = 1e15 * q_rg
end
print shoot_through_fc

* The same for the reset line's VSS switch against its VDD and VLOG switches
let ivss = abs(@n.xdrv.xmrvss.nsg13_hv_nmos[ids])
let ihigh = abs(@n.xdrv.xmrvdd.nsg13_hv_pmos[ids]) + abs(@n.xdrv.xmrlog.nsg13_hv_pmos[ids])
let both_rst = (ivss + ihigh - abs(ivss - ihigh)) / 2
let rst_shoot_through_ua = 1e6 * vecmax(both_rst)
meas tran q_rst integ both_rst from=1u to=11.5u
let rst_shoot_through_fc = 1e15 * q_rst
print rst_shoot_through_ua rst_shoot_through_fc

* ---------------------------------------------------------------------------
* Current and power over the row time
* ---------------------------------------------------------------------------

meas tran qbuf integ i(vddbuf) from=1u to=11u
meas tran qsw  integ i(vddsw)  from=1u to=11u
meas tran qdrv integ i(vdd)    from=1u to=11u
let ibuf_ua   = -1e6 * qbuf / 10u
let driver_uw = -1e6 * (qbuf + qsw) * vdd_at_end / 10u
let rowdrv_uw = -1e6 * qdrv * vdd_at_end / 10u
print ibuf_ua driver_uw rowdrv_uw
.endc

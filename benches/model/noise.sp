model noise: readout noise terms and the reference buffer's pair
* ---------------------------------------------------------------------------
* noise.sp    .noise of the follower, OTA and reference path
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../photodiode.sp

.param vcm_level  = 1.0
.param vcml_level = 2.2
.param sn_level   = 2.0
.param col_dc     = 1.0
.csparam vdd_cs   = {vdd}
.csparam tsample  = 2.5e-6

* S1 to S2 in a linear row, S2 taken after RST has fallen
.csparam tsample_lin = 5.1e-6

vdd    vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Pixel follower and column sink
* ---------------------------------------------------------------------------
* SN is held by an ideal source, so only the readout after the pixel node
* contributes. C1 hangs on the line towards the OTA's virtual ground.

vsn    sn 0 dc {sn_level} ac 1
vrst   rst 0 {vdd-0.5}
xpix   rst vdd vdd col sn vdd 0 pixel
xload  col ibload 0 colload
iload  vdd ibload 5u
rload  vdd ibload 100meg
ccol   col 0 2p
xcl1a  col vcm_pix cap_cmim w=18.3u l=18.3u
xcl1b  col vcm_pix cap_cmim w=18.3u l=18.3u
vvcmp  vcm_pix 0 {vcm_level}

* ---------------------------------------------------------------------------
* OTA in the amplify state
* ---------------------------------------------------------------------------
* PHIN, PHIA and PHIX closed, PHIR, PHIC and PHIK open, as in a lin-log read
* and a low-gain read. The inductor sets the charge on X for the operating
* point and is open at every frequency of interest. LIN, PHIK and PHIX are
* turned over for the high-gain read, in which C2X is held at VCML.

vcola  col_a 0 dc {col_dc} ac 1
xsa    col_a x_a out_a vcm_a vcml_a lin_a linb_a sw_on sw_off sw_off sw_on sw_off sw_on phik_a phikb_a sw_on sw_off phix_a phixb_a vdd 0 dssample
xota   vcm_a x_a out_a ibota vdd 0 dsota
lhold  out_a x_a 1g
cout   out_a 0 1p
vvcma  vcm_s 0 {vcm_level}
rvcma  vcm_s vcm_a 100
ibota  vdd ibota 5u
rbota  vdd ibota 100meg
von    on_s 0 {vdd}
voff   off_s 0 0
ron    on_s sw_on 1k
roff   off_s sw_off 1k
vvcmla vcml_s 0 {vcml_level}
rvcmla vcml_s vcml_a 100

* LIN, PHIK and PHIX of the amplify copy, set for a lin-log read
vlin   lin_s   0 0
vlinb  linb_s  0 {vdd}
vphik  phik_s  0 0
vphikb phikb_s 0 {vdd}
vphix  phix_s  0 {vdd}
vphixb phixb_s 0 0
rlin   lin_s   lin_a   1k
rlinb  linb_s  linb_a  1k
rphik  phik_s  phik_a  1k
rphikb phikb_s phikb_a 1k
rphix  phix_s  phix_a  1k
rphixb phixb_s phixb_a 1k

* ---------------------------------------------------------------------------
* Reference path at S2
* ---------------------------------------------------------------------------
* The reset-drain buffer drives REFBUS, one closed REF switch puts it on a
* 4 pF row line, and M1 in triode (RST at VDD) carries it onto SN.

vvref   vref_s  0       dc 1.4 ac 1
rvref   vref_s  vref    100
ibdrv   ibdrv   0       5u
rbdrv   ibdrv   0       100meg
vtsel   tsel    0       0
xbuf    vref tsel tsel tsel refbus refbus ibdrv vdd 0 rdrbuf
vlow    low     0       0
xsw     refbus rdr_r vdd vdd low low vdd vdd 0 rdrsw
crdr    rdr_r   0       4p
xpixr   vdd rdr_r vdd col_r sn_r vdd 0 pixel
xpdr    sn_r    0       photodiode iph=1n
xloadr  col_r   ibload_r 0 colload
iloadr  vdd     ibload_r 5u
rloadr  vdd     ibload_r 100meg
ccolr   col_r   0       2p
xcl1ar  col_r   vcm_pix cap_cmim w=18.3u l=18.3u
xcl1br  col_r   vcm_pix cap_cmim w=18.3u l=18.3u

.control
set noaskquit

* ---------------------------------------------------------------------------
* Reference buffer's pair and mirror
* ---------------------------------------------------------------------------
op
let buffer_pair_gm_a_v   = @n.xbuf.xminp.nsg13_hv_pmos[gm]
let buffer_pair_id_a     = abs(@n.xbuf.xminp.nsg13_hv_pmos[ids])
let buffer_mirror_gm_a_v = @n.xbuf.xmmo.nsg13_hv_nmos[gm]
let buffer_mirror_id_a   = abs(@n.xbuf.xmmo.nsg13_hv_nmos[ids])
let refbus_v             = v(refbus)
let temperature_c        = @n.xbuf.xminp.nsg13_hv_pmos[tk] - 273.15
print buffer_pair_gm_a_v buffer_pair_id_a buffer_mirror_gm_a_v buffer_mirror_id_a refbus_v temperature_c

* ---------------------------------------------------------------------------
* Follower and sink
* ---------------------------------------------------------------------------
noise v(col) vsn dec 50 1 200k
setplot noise1
let weighted = integ(onoise_spectrum^2 * 4 * sin(pi*frequency*tsample)^2)
let flicker_pixel_v2 = weighted[length(weighted)-1]
let weighted_lin = integ(onoise_spectrum^2 * 4 * sin(pi*frequency*tsample_lin)^2)
let flicker_pixel_lin_v2 = weighted_lin[length(weighted_lin)-1]
print flicker_pixel_v2 flicker_pixel_lin_v2

noise v(col) vsn dec 20 200k 1g
setplot noise4
let follower_v = onoise_total
print follower_v

* ---------------------------------------------------------------------------
* OTA with its noise gain
* ---------------------------------------------------------------------------
noise v(out_a) vcola dec 50 1 200k
setplot noise5
let weighted = integ(onoise_spectrum^2 * 4 * sin(pi*frequency*tsample)^2)
let flicker_ota_v2 = weighted[length(weighted)-1]
let weighted_lin = integ(onoise_spectrum^2 * 4 * sin(pi*frequency*tsample_lin)^2)
let flicker_ota_lin_v2 = weighted_lin[length(weighted_lin)-1]
print flicker_ota_v2 flicker_ota_lin_v2

noise v(out_a) vcola dec 20 200k 1g
setplot noise8
let ota_v = onoise_total
print ota_v

* ---------------------------------------------------------------------------
* Reference path onto SN
* ---------------------------------------------------------------------------
* M1's channel noise spreads SN's spectrum far above the column's bandwidth,
* so each frequency is carried to COL by the follower's own response.
ac dec 20 1 1g
let follower_response = mag(v(col_r)/v(sn_r))^2
set response_plot = $curplot

noise v(sn_r) vvref dec 20 1 1g
setplot previous
let at_col = integ(onoise_spectrum^2 * {$response_plot}.follower_response)
let refbus_noise_v = sqrt(at_col[length(at_col)-1])
print refbus_noise_v

* ---------------------------------------------------------------------------
* OTA in the high-gain read
* ---------------------------------------------------------------------------
* flicker and white parts from one spectrum, split at 200 kHz
alter vlin dc = $&vdd_cs
alter vlinb dc = 0
alter vphik dc = $&vdd_cs
alter vphikb dc = 0
alter vphix dc = 0
alter vphixb dc = $&vdd_cs
noise v(out_a) vcola dec 20 1 1g
setplot previous
let flicker_band = frequency le 200k
let weighted_lin = integ(onoise_spectrum^2 * 4 * sin(pi*frequency*tsample_lin)^2 * flicker_band)
let flicker_ota_hg_v2 = weighted_lin[length(weighted_lin)-1]
let white = integ(onoise_spectrum^2 * (1 - flicker_band))
let ota_hg_v = sqrt(white[length(white)-1])
print flicker_ota_hg_v2 ota_hg_v
.endc

.end

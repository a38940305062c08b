read noise of the column after the pixel node
* ---------------------------------------------------------------------------
* noise.sp    read and reset noise estimate
* ---------------------------------------------------------------------------

.include photodiode.sp

.param vcm_level = 1.0
.param sn_level  = 2.0
.param col_dc    = 1.0
.csparam tsample = 2.5e-6
.csparam tsoft   = 4e-6
.csparam tlinear = 5.1e-6

vdd    vdd 0 {vdd}

* temperature for the kT/C terms
btemp  kelvin 0 v=temper+273.15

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
* PHIN and PHIA closed, PHIR and PHIC open. The inductor sets the charge on X
* for the operating point and is open at every frequency of interest.
vcola  col_a 0 dc {col_dc} ac 1
xsa    col_a x_a out_a vcm_a vcml_a sw_off sw_on sw_on sw_off sw_off sw_on sw_off sw_on
+ sw_off sw_on sw_on sw_off sw_on sw_off vdd 0 dssample
xota   vcm_a x_a out_a ibota vdd 0 dsota
lhold  out_a x_a 1g
cout   out_a 0 1p
vvcma  vcm_s 0 {vcm_level}
rvcma  vcm_s vcm_a 100
vvcml  vcml_s 0 2.2
rvcml  vcml_s vcml_a 100

* ---------------------------------------------------------------------------
* OTA in the linear high-gain state
* ---------------------------------------------------------------------------
* PHIN, PHIA and PHIK closed, so only C2H feeds back and C2X hangs from X to
* VCML. The low-gain state is the amplify state above.
vcolh  col_h 0 dc {col_dc} ac 1
xsh    col_h x_h out_h vcm_a vcml_a sw_on sw_off sw_on sw_off sw_off sw_on sw_off sw_on
+ sw_on sw_off sw_on sw_off sw_off sw_on vdd 0 dssample
xotah  vcm_a x_h out_h ibotah vdd 0 dsota
lholdh out_h x_h 1g
couth  out_h 0 1p
ibotah vdd ibotah 5u
rbotah vdd ibotah 100meg
ibota  vdd ibota 5u
rbota  vdd ibota 100meg
von    on_s 0 {vdd}
voff   off_s 0 0
ron    on_s sw_on 1k
roff   off_s sw_off 1k

* ---------------------------------------------------------------------------
* Reference path at S2
* ---------------------------------------------------------------------------
* The reset-drain buffer drives REFBUS, one closed REF switch puts it on a
* 4 pF row line, and M1 in triode (RST at VDD) carries it onto SN. The
* follower is selected and loaded as in the column.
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

* ---------------------------------------------------------------------------
* Sense node at the end of the soft reset
* ---------------------------------------------------------------------------
* The first pixel is soft-reset from the pseudo-flash level for tsoft and
* gives the level of SN. The second is held there by the probe source, with
* RDR and RST at VDD and SEL low as the sequencer leaves them.
vrdrs   rdr_s   0       pwl(0 0 100n {vdd})
xpixs   vdd rdr_s 0 col_s sn_s vdd 0 pixel
xpds    sn_s    0       photodiode iph=10p
vcols   col_s   0       {col_dc}
vsnp    sn_p    0       dc {vdd-0.9} ac 1
xpixp   vdd vdd 0 col_p sn_p vdd 0 pixel
xpdp    sn_p    0       photodiode iph=10p
vcolp   col_p   0       {col_dc}

* ---------------------------------------------------------------------------
* Capacitance probe
* ---------------------------------------------------------------------------
* One C1 unit pair on its own, to take the kT/C terms at the corner's value.
vprobe probe 0 dc 0 ac 1
xcpa   probe 0 cap_cmim w=18.3u l=18.3u
xcpb   probe 0 cap_cmim w=18.3u l=18.3u

.control
* ---------------------------------------------------------------------------
* Operating point and small-signal figures
* ---------------------------------------------------------------------------
op
let tk = v(kelvin)
set tkelvin = "$&tk"
echo "col_dc_v = $&v(col)"

tran 10n $&tsoft
let sn_soft = v(sn_s)[length(v(sn_s))-1]
set snsoft = "$&sn_soft"
alter vsnp dc = $snsoft

ac lin 1 10k 10k
let cunit = imag(i(vprobe))/(2*pi*10e3)
let c1 = abs(cunit)
let c2 = c1
let follower_gain = abs(v(col))
let csense = -imag(i(vsnp))/(2*pi*10e3)

* ---------------------------------------------------------------------------
* Follower and sink
* ---------------------------------------------------------------------------
noise v(col) vsn dec 50 1 200k
setplot noise1
let weighted = integ(onoise_spectrum^2 * 4 * sin(pi*frequency*tsample)^2)
let flicker_pix = weighted[length(weighted)-1]

noise v(col) vsn dec 20 200k 1g
setplot noise4
let total = onoise_total
set follower_hi = "$&total"

* ---------------------------------------------------------------------------
* OTA with its noise gain
* ---------------------------------------------------------------------------
noise v(out_a) vcola dec 50 1 200k
setplot noise5
let weighted = integ(onoise_spectrum^2 * 4 * sin(pi*frequency*tsample)^2)
let flicker_ota = weighted[length(weighted)-1]

noise v(out_a) vcola dec 20 200k 1g
setplot noise8
let total = onoise_total
set ota_hi = "$&total"

* ---------------------------------------------------------------------------
* Linear mode: OTA at high gain, follower flicker over the longer S1 to S2
* ---------------------------------------------------------------------------
noise v(out_h) vcolh dec 50 1 200k
setplot noise9
let weighted = integ(onoise_spectrum^2 * 4 * sin(pi*frequency*tlinear)^2)
let last = weighted[length(weighted)-1]
set flicker_ota_hg = "$&last"

noise v(out_h) vcolh dec 20 200k 1g
setplot noise12
let total = onoise_total
set ota_hg_hi = "$&total"

noise v(out_a) vcola dec 50 1 200k
setplot noise13
let weighted = integ(onoise_spectrum^2 * 4 * sin(pi*frequency*tlinear)^2)
let last = weighted[length(weighted)-1]
set flicker_ota_lg = "$&last"

noise v(col) vsn dec 50 1 200k
setplot noise15
let weighted = integ(onoise_spectrum^2 * 4 * sin(pi*frequency*tlinear)^2)
let last = weighted[length(weighted)-1]
set flicker_pix_lin = "$&last"

* ---------------------------------------------------------------------------
* Reference path onto SN
* ---------------------------------------------------------------------------
* M1's channel noise spreads SN's spectrum far above the column's bandwidth,
* and the raw integral keeps growing with the top frequency. Each frequency
* is therefore carried to COL by the follower's own response, not its DC gain.
ac dec 20 1 1g
let follower_response = mag(v(col_r)/v(sn_r))^2
set response_plot = $curplot

noise v(sn_r) vvref dec 20 1 1g
setplot previous
let at_col = integ(onoise_spectrum^2 * {$response_plot}.follower_response)
let refbus_col = sqrt(at_col[length(at_col)-1])
set refbus_col = "$&refbus_col"

* ---------------------------------------------------------------------------
* Terms at the output
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the read noise is the root sum
* of squares of these terms, each referred to OUT:
*   reset_x    formula   kT/(C1 + C2) frozen on X when PHIR opens, times (C1 + C2)/C2
*   phin       formula   kT on C1 in series with the 2 pF line when PHIN opens, over C2
*   ota        .noise    OTA with its noise gain of 2, above the corner
*   follower   .noise    pixel follower and column sink, sampled twice, above the corner
*   flicker    .noise    both paths below the corner, weighted by 4 sin^2(pi f T)
*   refbus     .noise    reference path onto SN at S2 (buffer, switch, row line, M1), whole band
* The corner is 1/(2 T) with T = 2.5 us between the two samples, above which
* the two samples are uncorrelated. The flicker term therefore holds the
* white noise below the corner too. The OTA term contains the closed PHIN and
* PHIA switches, so it counts part of the phin term twice and errs high.
* REFBUS reaches S2 alone, so its flicker noise is not cancelled either.
setplot ac1
let gain_ratio = c1/c2
let kt         = 1.380649e-23*$tkelvin
let reset_x    = sqrt(kt/(c1 + c2))*(c1 + c2)/c2
let cseries    = c1*2e-12/(c1 + 2e-12)
let phin       = sqrt(kt*cseries)/c2
let ota        = $ota_hi
let follower   = sqrt(2)*$follower_hi*gain_ratio
let flicker    = sqrt(noise1.flicker_pix*gain_ratio^2 + noise5.flicker_ota)
let refbus     = $refbus_col*gain_ratio
let read       = sqrt(reset_x^2 + phin^2 + ota^2 + follower^2 + flicker^2 + refbus^2)
let reset_pix  = sqrt(kt/csense)*follower_gain*gain_ratio

let reset_x_uv  = reset_x*1e6
let phin_uv     = phin*1e6
let ota_uv      = ota*1e6
let follower_uv = follower*1e6
let flicker_uv  = flicker*1e6
let refbus_uv   = refbus*1e6
let read_uv     = read*1e6
let reset_uv    = reset_pix*1e6
let c1_pf       = c1*1e12
let sn_cap_ff   = csense*1e15

* ---------------------------------------------------------------------------
* Linear mode, referred to the sense node
* ---------------------------------------------------------------------------
* C1 holds eight units, C2H two and C2X six. X sees all three while PHIR is
* closed, so its frozen charge reaches OUT over C2H at high gain and over
* C2H + C2X at low gain. S2 reads the pixel's own reset level, so REFBUS
* plays no part. The two soft resets (kT/2C each) on the sense node are given
* apart, as in the model.
let c2h        = c1/4
let c2x        = 3*c1/4
let ctotal     = c1 + c2h + c2x
let hg         = c1/c2h
let lg         = c1/(c2h + c2x)
let x_charge   = sqrt(kt*ctotal)
let phin_charge = sqrt(kt*cseries)
let lin_read_hg = sqrt((x_charge/c2h)^2 + (phin_charge/c2h)^2 + $ota_hg_hi^2 + (sqrt(2)*$follower_hi*hg)^2 + $flicker_pix_lin*hg^2 + $flicker_ota_hg)
let lin_read_lg = sqrt((x_charge/(c2h + c2x))^2 + (phin_charge/(c2h + c2x))^2 + ota^2 + (sqrt(2)*$follower_hi*lg)^2 + $flicker_pix_lin*lg^2 + $flicker_ota_lg)
let linear_hg_sn_uv = 1e6*lin_read_hg/(follower_gain*hg)
let linear_lg_sn_uv = 1e6*lin_read_lg/(follower_gain*lg)
let linear_reset_sn_uv = 1e6*sqrt(kt/csense)

echo "c1_pf = $&c1_pf"
echo "sn_soft_v = $snsoft"
echo "sn_cap_ff = $&sn_cap_ff"
echo "follower_gain = $&follower_gain"
echo "reset_x_uv = $&reset_x_uv"
echo "phin_uv = $&phin_uv"
echo "ota_uv = $&ota_uv"
echo "follower_uv = $&follower_uv"
echo "flicker_uv = $&flicker_uv"
echo "refbus_uv = $&refbus_uv"
echo "read_uv = $&read_uv"
echo "reset_uv = $&reset_uv"
echo "linear_hg_sn_uv = $&linear_hg_sn_uv"
echo "linear_lg_sn_uv = $&linear_lg_sn_uv"
echo "linear_reset_sn_uv = $&linear_reset_sn_uv"
.endc
.end

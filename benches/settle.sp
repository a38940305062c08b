settle: 1.5 V steps on the column line
* ---------------------------------------------------------------------------
* settle.sp    column step response, both directions
* ---------------------------------------------------------------------------
* The selected sense node is driven through 10 k beyond its normal window,
* because the light alone never swings COL by 1.5 V at the slow corner. The
* drive levels come from a DC sweep at the corner being run.

.include photodiode.sp
.include schematics.sp

* ---------------------------------------------------------------------------
* Supplies, bias and row levels
* ---------------------------------------------------------------------------

vdd     vdd       0        {vdd}
vvlog   vlog_src  0        {vdd-0.5}
vvcm    vcm_src   0        1.0
rvcm    vcm_src   vcm      100

ibload  vdd       ibload   5u
rbload  vdd       ibload   100meg

* selected row, integrating
rrst    vlog_src  rst      1k
crst    rst       0        4p
rrdr    vdd       rdr      1k
crdr    rdr       0        4p
rsel    vdd       sel      1k
csel    sel       0        4p

* idle rows, tied to their idle levels
ridle_rst  vlog_src  rst_idle  1k
cidle_rst  rst_idle  0         4p
ridle_rdr  vdd       rdr_idle  1k
cidle_rdr  rdr_idle  0         4p
ridle_sel  0         sel_idle  1k
cidle_sel  sel_idle  0         4p

* sense node drive, levels set below
vdrive  drive     0        dc 2.5 pulse(2.5 1.0 2u 10n 10n 4.99u 20u)
rdrive  drive     sn       10k

* ---------------------------------------------------------------------------
* Column
* ---------------------------------------------------------------------------

xpix    rst rdr sel col sn vdd 0  pixel
xpd     sn 0  photodiode  iph=1n

xpix1   rst_idle rdr_idle sel_idle col sn1  vdd 0  pixel
xpix2   rst_idle rdr_idle sel_idle col sn2  vdd 0  pixel
xpix3   rst_idle rdr_idle sel_idle col sn3  vdd 0  pixel
xpix4   rst_idle rdr_idle sel_idle col sn4  vdd 0  pixel
xpix5   rst_idle rdr_idle sel_idle col sn5  vdd 0  pixel
xpix6   rst_idle rdr_idle sel_idle col sn6  vdd 0  pixel
xpix7   rst_idle rdr_idle sel_idle col sn7  vdd 0  pixel
xpix8   rst_idle rdr_idle sel_idle col sn8  vdd 0  pixel
xpix9   rst_idle rdr_idle sel_idle col sn9  vdd 0  pixel
xpix10  rst_idle rdr_idle sel_idle col sn10 vdd 0  pixel
xpix11  rst_idle rdr_idle sel_idle col sn11 vdd 0  pixel
xpix12  rst_idle rdr_idle sel_idle col sn12 vdd 0  pixel
xpix13  rst_idle rdr_idle sel_idle col sn13 vdd 0  pixel
xpix14  rst_idle rdr_idle sel_idle col sn14 vdd 0  pixel
xpix15  rst_idle rdr_idle sel_idle col sn15 vdd 0  pixel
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

xload   col ibload 0  colload
ccol    col 0  2p

* next stage, sampling capacitor C1
xc1     col c1_bottom  cap_cmim  w=18.3u l=18.3u
rc1     c1_bottom vcm  100

* second sink, swept alone for its compliance
ibcopy  vdd       ibcopy   5u
rbcopy  vdd       ibcopy   100meg
xcopy   col_copy  ibcopy 0  colload
vcopy   col_copy  0        1.5

* ---------------------------------------------------------------------------
* Drive levels, then the steps
* ---------------------------------------------------------------------------

.control
set noaskquit

* sink compliance
dc vcopy 0 1.6 1m
let icopy = -i(vcopy)
meas dc i_ref find icopy at=1.5
let i_edge = 0.99*i_ref
meas dc compliance when icopy=i_edge cross=1

* drive levels for 0.3 V and 1.8 V on COL
dc vdrive 0 4 1m
meas dc drive_low find v(drive) when v(col)=0.3 cross=1
meas dc drive_high find v(drive) when v(col)=1.8 cross=1

* steps at 2 us (falling) and 7 us (rising), 10 ns edges
alter @vdrive[pulse] = [ $&drive_high $&drive_low 2u 10n 10n 4.99u 20u ]
save v(col)
tran 1n 12u 0 5n
meas tran col_low_v find v(col) at=6.99u
meas tran col_high_v find v(col) at=12u
let headroom_low_mv = 1000*(col_low_v - dc1.compliance)
let col_step_v = col_high_v - col_low_v

* A step off 1.5 V by more than 2 mV writes no waveform, so the post fails.
if abs(col_step_v - 1.5) < 2m
  wrdata settle.txt v(col)
else
  echo "step of $&col_step_v V is not 1.5 V, no waveform written"
end

echo "col_low_v = $&col_low_v"
echo "col_high_v = $&col_high_v"
echo "col_step_v = $&col_step_v"
echo "headroom_low_mv = $&headroom_low_mv"
echo "drive_low_v = $&dc2.drive_low"
echo "drive_high_v = $&dc2.drive_high"
.endc

.end

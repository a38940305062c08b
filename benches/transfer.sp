transfer: pixel output against photocurrent at DC
* ---------------------------------------------------------------------------
* transfer.sp    pixel and column sink, DC transfer curve
* ---------------------------------------------------------------------------

.include photodiode.sp
.include schematics.sp

* ---------------------------------------------------------------------------
* Supplies, bias and row levels
* ---------------------------------------------------------------------------

vdd     vdd       0        {vdd}
vvlog   vlog_src  0        {vdd-0.5}
vvref   vref_src  0        1.4
rvref   vref_src  vref     100

ibload  vdd       ibload   5u
rbload  vdd       ibload   100meg

* selected row, RST at VLOG and RDR at VDD for integration
vrst    rst_src   0        {vdd-0.5}
rrst    rst_src   rst      1k
crst    rst       0        4p
vrdr    rdr_src   0        {vdd}
rrdr    rdr_src   rdr      1k
crdr    rdr       0        4p
vsel    sel_src   0        {vdd}
rsel    sel_src   sel      1k
csel    sel       0        4p

* idle rows, tied to their idle levels
ridle_rst  vlog_src  rst_idle  1k
cidle_rst  rst_idle  0         4p
ridle_rdr  vdd       rdr_idle  1k
cidle_rdr  rdr_idle  0         4p
ridle_sel  0         sel_idle  1k
cidle_sel  sel_idle  0         4p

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

* second sink, swept alone for its compliance
ibcopy  vdd       ibcopy   5u
rbcopy  vdd       ibcopy   100meg
xcopy   col_copy  ibcopy 0  colload
vcopy   col_copy  0        1.5

* ---------------------------------------------------------------------------
* Sweeps and figures
* ---------------------------------------------------------------------------
* ngspice's .dc steps linearly, so the photocurrent is stepped by alter at ten
* points a decade from 1 pA to 1 uA, each point its own DC operating point.

.control
set noaskquit

* sink compliance
dc vcopy 0 1.6 1m
let icopy = -i(vcopy)
meas dc i_ref find icopy at=1.5
let i_edge = 0.99*i_ref
meas dc compliance when icopy=i_edge cross=1
setplot const
let comp_v = dc1.compliance
destroy dc1

* photocurrent steps, 1 pA to 1 uA
let points = 61
let vcol = vector(points)
let vsn = vector(points)
let supply = 0
let k = 0
while k < points
  let iph = 1e-12*10^(k/10)
  alter i.xpd.iphoto dc = $&iph
  op
  let const.vcol[k] = v(col)
  let const.vsn[k] = v(sn)
  let const.supply = v(vdd)
  destroy
  let k = k + 1
end

* slope per decade between neighbours, falling output counted positive
setplot const
let slope = vector(points - 1)
let k = 0
while k < points - 1
  let slope[k] = 10000*(vcol[k] - vcol[k+1])
  let k = k + 1
end
let slope_min_mv_dec = slope[10]
let slope_min_wide_mv_dec = slope[0]
let k = 0
while k < points - 1
  if slope[k] < slope_min_wide_mv_dec
    let slope_min_wide_mv_dec = slope[k]
  end
  if k ge 10
    if k lt 50
      if slope[k] < slope_min_mv_dec
        let slope_min_mv_dec = slope[k]
      end
    end
  end
  let k = k + 1
end

* headroom at the signal level
let col_min = vcol[0]
let k = 0
while k < points
  if vcol[k] < col_min
    let col_min = vcol[k]
  end
  let k = k + 1
end
let headroom_s1_mv = 1000*(col_min - comp_v)

* headroom at the reference level, RST at VDD and RDR at VREF
alter i.xpd.iphoto dc = 1n
alter vrst dc = $&supply
alter vrdr dc = 1.4
op
let col_s2 = v(col)
let sn_s2 = v(sn)
setplot const
let headroom_s2_mv = 1000*(op1.col_s2 - comp_v)

* figures
let col_1n = vcol[30]
let sn_1n = vsn[30]
let compliance_mv = 1000*comp_v
echo "slope_min_mv_dec = $&slope_min_mv_dec"
echo "slope_min_wide_mv_dec = $&slope_min_wide_mv_dec"
echo "headroom_s1_mv = $&headroom_s1_mv"
echo "headroom_s2_mv = $&headroom_s2_mv"
echo "compliance_mv = $&compliance_mv"
echo "col_1n_v = $&col_1n"
echo "sn_1n_v = $&sn_1n"
echo "col_s2_v = $&op1.col_s2"
echo "sn_s2_v = $&op1.sn_s2"
.endc

.end

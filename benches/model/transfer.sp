model transfer: pixel on its sink at DC, the transistors' own curve
* ---------------------------------------------------------------------------
* transfer.sp    reference DC transfer for the model
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../photodiode.sp

* ---------------------------------------------------------------------------
* Supplies and row levels
* ---------------------------------------------------------------------------
* Selected row with RST at VLOG and RDR at VDD, idle rows at their idle
* levels, as in the transfer bench.

vdd     vdd       0        {vdd}
vvlog   vlog_src  0        {vdd-0.5}

ibload  vdd       ibload   5u
rbload  vdd       ibload   100meg

vrst    rst_src   0        {vdd-0.5}
rrst    rst_src   rst      1k
vrdr    rdr_src   0        {vdd}
rrdr    rdr_src   rdr      1k
vsel    sel_src   0        {vdd}
rsel    sel_src   sel      1k

ridle_rst  vlog_src  rst_idle  1k
ridle_rdr  vdd       rdr_idle  1k
ridle_sel  0         sel_idle  1k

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

* ---------------------------------------------------------------------------
* Photocurrent steps, 1 pA to 1 uA, ten a decade
* ---------------------------------------------------------------------------

.control
set noaskquit
echo "# current sn col" > transfer.txt
let points = 61
let k = 0
while k < points
  let iph = 1e-12*10^(k/10)
  alter i.xpd.iphoto dc = $&iph
  op
  echo "$&iph $&v(sn) $&v(col)" >> transfer.txt
  destroy
  let k = k + 1
end
.endc

.end

testmode: test-mode gain from three reset-drain levels
* ---------------------------------------------------------------------------
* testmode.sp    three test levels through the column, tester fit
* ---------------------------------------------------------------------------
* The sequencer has no test mode yet, so the row and column controls come
* from bench sources with the test-mode timing. Each test row holds RST at
* VDD and RDR on REFBUS from its start; REFBUS carries Tk until 2.45 us and
* VREF after it, so S1 reads Tk and S2 reads VREF on the same pixel.

.include photodiode.sp
.include schematics.sp
.include ../levels/column.sp
.include tworows.sp
.include supplies.sp

xdut rsti0 seli0 offi0 refi0 flashi0 0 0 0 0 0
+ phini phiri phici phiai tsel0i tsel1i teni
+ out col refbus sn0 sn1 vlog vref vcm ibload ibota ibdrv
+ vddd vdd_col vdd_drv vdd_row 0  tworows

xpd0  sn0 0  photodiode  iph=1n
xpd1  sn1 0  photodiode  iph=1n

* loads
ccol  col 0  2p
cout  out 0  1p

* ---------------------------------------------------------------------------
* Controls at VDDD, test rows from 6 us, 16 us and 26 us
* ---------------------------------------------------------------------------

vrsti0   rsti0_src 0 pwl(0u 0 6u 0 6.002u {vddd} 15.5u {vddd} 15.502u 0 16u 0 16.002u {vddd} 25.5u {vddd} 25.502u 0 26u 0 26.002u {vddd} 35.5u {vddd} 35.502u 0 37u 0)
rrsti0   rsti0_src rsti0 1k
vseli0   seli0_src 0 pwl(0u 0 6u 0 6.002u {vddd} 15.8u {vddd} 15.802u 0 16u 0 16.002u {vddd} 25.8u {vddd} 25.802u 0 26u 0 26.002u {vddd} 35.8u {vddd} 35.802u 0 37u 0)
rseli0   seli0_src seli0 1k
voffi0  offi0_src 0 pwl(0u 0 6u 0 6.002u {vddd} 11.6u {vddd} 11.602u 0 16u 0 16.002u {vddd} 21.6u {vddd} 21.602u 0 26u 0 26.002u {vddd} 31.6u {vddd} 31.602u 0 37u 0)
roffi0  offi0_src offi0 1k
vrefi0  refi0_src 0 pwl(0u 0 6.1u 0 6.102u {vddd} 11u {vddd} 11.002u 0 16.1u 0 16.102u {vddd} 21u {vddd} 21.002u 0 26.1u 0 26.102u {vddd} 31u {vddd} 31.002u 0 37u 0)
rrefi0  refi0_src refi0 1k
vgndi0  flashi0_src 0 pwl(0u 0 11.1u 0 11.102u {vddd} 11.5u {vddd} 11.502u 0 21.1u 0 21.102u {vddd} 21.5u {vddd} 21.502u 0 31.1u 0 31.102u {vddd} 31.5u {vddd} 31.502u 0 37u 0)
rgndi0  flashi0_src flashi0 1k
vphini   phini_src 0 pwl(0u {vddd} 10.9u {vddd} 10.902u 0 16u 0 16.002u {vddd} 20.9u {vddd} 20.902u 0 26u 0 26.002u {vddd} 30.9u {vddd} 30.902u 0 37u 0)
rphini   phini_src phini 1k
vphiri   phiri_src 0 pwl(0u {vddd} 8.4u {vddd} 8.402u 0 16u 0 16.002u {vddd} 18.4u {vddd} 18.402u 0 26u 0 26.002u {vddd} 28.4u {vddd} 28.402u 0 37u 0)
rphiri   phiri_src phiri 1k
vphici   phici_src 0 pwl(0u {vddd} 6u {vddd} 6.002u 0 6.1u 0 6.102u {vddd} 8.4u {vddd} 8.402u 0 16.1u 0 16.102u {vddd} 18.4u {vddd} 18.402u 0 26.1u 0 26.102u {vddd} 28.4u {vddd} 28.402u 0 37u 0)
rphici   phici_src phici 1k
vphiai   phiai_src 0 pwl(0u 0 8.45u 0 8.452u {vddd} 16.05u {vddd} 16.052u 0 18.45u 0 18.452u {vddd} 26.05u {vddd} 26.052u 0 28.45u 0 28.452u {vddd} 36.05u {vddd} 36.052u 0 37u 0)
rphiai   phiai_src phiai 1k
vtsel0i  tsel0i_src 0 pwl(0u 0 6u 0 6.002u {vddd} 8.45u {vddd} 8.452u 0 26u 0 26.002u {vddd} 28.45u {vddd} 28.452u 0 37u 0)
rtsel0i  tsel0i_src tsel0i 1k
vtsel1i  tsel1i_src 0 pwl(0u 0 16u 0 16.002u {vddd} 18.45u {vddd} 18.452u 0 26u 0 26.002u {vddd} 28.45u {vddd} 28.452u 0 37u 0)
rtsel1i  tsel1i_src tsel1i 1k
vteni    teni_src 0 pwl(0u 0 6u 0 6.002u {vddd} 36.99u {vddd} 36.992u 0 37u 0)
rteni    teni_src teni 1k

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* The tester script fits the three (RDR at S1, OUT) points written below.

.control
set noaskquit

save v(out) v(col) v(xdut.rdr0) v(refbus) i(vcopy) v(col_copy)
tran 10n 37u 0 100n uic

let icopy = -i(vcopy)
meas tran i_ref find icopy at=19u
let i_edge = 0.99*i_ref
meas tran compliance find v(col_copy) when icopy=i_edge fall=1


meas tran level1 find v(xdut.rdr0) at=8.35u
meas tran level2 find v(xdut.rdr0) at=18.35u
meas tran level3 find v(xdut.rdr0) at=28.35u
meas tran out1 find v(out) at=15u
meas tran out2 find v(out) at=25u
meas tran out3 find v(out) at=35u
meas tran col_s1 find v(col) at=28.35u
meas tran col_s2 find v(col) at=30.85u
echo "$&level1 $&out1" > testmode.txt
echo "$&level2 $&out2" >> testmode.txt
echo "$&level3 $&out3" >> testmode.txt

let headroom_s1_mv = 1000*(col_s1 - compliance)
let headroom_s2_mv = 1000*(col_s2 - compliance)
echo "headroom_s1_mv = $&headroom_s1_mv"
echo "headroom_s2_mv = $&headroom_s2_mv"
.endc

.end

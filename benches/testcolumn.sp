* ---------------------------------------------------------------------------
* testcolumn.sp    whole column and sequencer set up for test passes
* ---------------------------------------------------------------------------

.include photodiode.sp
.include schematics.sp
.include ../levels/column.sp
.include ../levels/rows.sp
.include ../levels/dumrdr.sp
.include supplies.sp
.include compliance.sp


* MODE is high before START, so the pass that START opens is a test pass.
* LIN rises once that lin-log pass has ended (35.3 us), so the second START
* opens a linear test pass. The supplies' own MODE and LIN sources stay on
* their unused nodes.
vtest    test_src   0  pwl(0 0 2u 0 3u {vddd})
rtest    test_src   test_mode  1k
vtlin    tlin_src   0  pwl(0 0 36u 0 36.002u {vddd})
rtlin    tlin_src   test_lin  1k
vstart   start_src  0  pwl(0 0 5u 0 5.002u {vddd} 6u {vddd} 6.002u 0 38u 0 38.002u {vddd} 39u {vddd} 39.002u 0)
rstart   start_src  start  1k

* ---------------------------------------------------------------------------
* Column, rows and sequencer
* ---------------------------------------------------------------------------

xdut rst_n test_mode test_lin start valid gain out col refbus
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ vlog vref vcm vcml ibload ibota ibdrv vddd vdd_col 0  dumrdr

* every pixel at 1 nA, which the test rows override
xpd0   sn0   0  photodiode  iph=1n
xpd1   sn1   0  photodiode  iph=1n
xpd2   sn2   0  photodiode  iph=1n
xpd3   sn3   0  photodiode  iph=1n
xpd4   sn4   0  photodiode  iph=1n
xpd5   sn5   0  photodiode  iph=1n
xpd6   sn6   0  photodiode  iph=1n
xpd7   sn7   0  photodiode  iph=1n
xpd8   sn8   0  photodiode  iph=1n
xpd9   sn9   0  photodiode  iph=1n
xpd10  sn10  0  photodiode  iph=1n
xpd11  sn11  0  photodiode  iph=1n
xpd12  sn12  0  photodiode  iph=1n
xpd13  sn13  0  photodiode  iph=1n
xpd14  sn14  0  photodiode  iph=1n
xpd15  sn15  0  photodiode  iph=1n

* loads
ccol     col    0  2p
cout     out    0  1p

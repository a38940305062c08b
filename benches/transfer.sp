* transfer test
xp rst vdd sel col sn vdd 0 pixel
vdd vdd 0 {vdd}
vrst rst 0 {vdd-0.5}
vsel sel 0 {vdd}
il col 0 10u
iph sn 0 1n
.control
dc iph 10p 100n 10p
meas dc sn_at_1n find v(sn) at=1n
print sn_at_1n
.endc

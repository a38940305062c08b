* ---------------------------------------------------------------------------
* compliance.sp    second column sink swept for its compliance
* ---------------------------------------------------------------------------
* A second sink on its own supply is held at 1.5 V and then ramped to 0 V
* from 20 us to 30 us, slowly enough to be quasi-static. Its compliance is
* the level where it carries 1% less than at 1.5 V.

vdd_copy vdd_copy  0       pwl(0 0 2u {vdd})
ibcopy   vdd_copy  ibcopy  pwl(0 0 2u 5u)
rbcopy   vdd_copy  ibcopy  100meg
xcopy    col_copy  ibcopy  0  colload
vcopy    col_copy  0       pwl(0 0 2u 1.5 20u 1.5 30u 0)

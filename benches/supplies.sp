* ---------------------------------------------------------------------------
* supplies.sp    bench supplies, references, bias and logic inputs
* ---------------------------------------------------------------------------
* Every bench powers up from zero (tran uic): VDD and the references ramp in
* the first 2 us, VDDD follows from 2 us to 3 us and reset is released at
* 4 us. The level shifters start in their defined state, and no operating
* point of the latches is needed.

* supplies, split by block for the power figures
vdd_col  vdd_col  0  pwl(0 0 2u {vdd})
vdd_drv  vdd_drv  0  pwl(0 0 2u {vdd})
vdd_row  vdd_row  0  pwl(0 0 2u {vdd})
vddd     vddd     0  pwl(0 0 2u 0 3u {vddd})

* references
vvlog    vlog_src  0  pwl(0 0 2u {vdd-0.5})
rvlog    vlog_src  vlog  100
vvref    vref_src  0  pwl(0 0 2u 1.4)
rvref    vref_src  vref  100
vvcm     vcm_src   0  pwl(0 0 2u 1.0)
rvcm     vcm_src   vcm   100
vvcml    vcml_src  0  pwl(0 0 2u 2.2)
rvcml    vcml_src  vcml  100

* bias currents
ibload   vdd_col  ibload  pwl(0 0 2u 5u)
rbload   vdd_col  ibload  100meg
ibota    vdd_col  ibota   pwl(0 0 2u 5u)
rbota    vdd_col  ibota   100meg
ibdrv    ibdrv    0       pwl(0 0 2u 5u)
rbdrv    ibdrv    0       100meg

* reset, mode and linear mode
vrstn    rstn_src  0  pwl(0 0 4u 0 4.002u {vddd})
rrstn    rstn_src  rst_n  1k
vmode    mode_src  0  0
rmode    mode_src  mode  1k
vlin     lin_src   0  0
rlin     lin_src   lin   1k

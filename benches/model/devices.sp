model devices: sink unit, sampling switches and reset device alone
* ---------------------------------------------------------------------------
* devices.sp    single-device operating points for the model
* ---------------------------------------------------------------------------

.include header.spice

.param vcm_level  = 1.0
.param m1_w       = 4.5e-06
.param m1_l       = 4.5e-06
.param m1_current = 1e-07

vdd    vdd  0  {vdd}

* one unit of the column sink at its 5 uA
isink  vdd  dsink  5u
xsink  dsink dsink 0 0  sg13_hv_nmos w=40u l=2u ng=4

* sampling switches closed, channel at VCM
vch    ch   0  {vcm_level}
vgn    gn   0  {vdd}
vgp    gp   0  0
xswn   ch  gn  ch  0    sg13_hv_nmos w=1u l=0.45u
xswp   ch  gp  ch  vdd  sg13_hv_pmos w=2u l=0.4u

* reset device in its log region, RST at VLOG and RDR at VDD
vrst   rst  0  {vdd-0.5}
xm1    vdd rst sn 0  sg13_hv_nmos w={m1_w} l={m1_l}
isn    sn   0  {m1_current}

.control
set noaskquit
op
let sink_gm_a_v    = @n.xsink.nsg13_hv_nmos[gm]
let sink_id_a      = @n.xsink.nsg13_hv_nmos[ids]
let switch_n_cgg_f = @n.xswn.nsg13_hv_nmos[cgg]
let switch_p_cgg_f = @n.xswp.nsg13_hv_pmos[cgg]
print sink_gm_a_v sink_id_a switch_n_cgg_f switch_p_cgg_f

* M1's transconductance seen from its source
let m1_id_a    = @n.xm1.nsg13_hv_nmos[ids]
let m1_gms_a_v = @n.xm1.nsg13_hv_nmos[gm] + @n.xm1.nsg13_hv_nmos[gmb] + @n.xm1.nsg13_hv_nmos[gds]
print m1_id_a m1_gms_a_v
.endc

.end

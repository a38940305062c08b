* ---------------------------------------------------------------------------
* colmux.sp    column multiplexer onto two buses
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One select, shifted up, and its transmission gate
* ---------------------------------------------------------------------------
* The shifter's OUT rises through its weak load and falls through a strong
* pull-down, and both gate drives follow OUT through the inverters, so the
* gate opens faster than it closes. Every gate is off at power-up, because
* OUT comes up low whatever VDDD does.
.subckt colmux_switch A B SEL VDDD VDD VSS
xls    SEL   on    onb   VDDD VDD VSS lvlshift

xmi1p  gp    on    VDD   VDD  sg13_hv_pmos w=1u    l=0.4u
xmi1n  gp    on    VSS   VSS  sg13_hv_nmos w=0.5u  l=0.45u
xmi2p  gn    gp    VDD   VDD  sg13_hv_pmos w=1u    l=0.4u
xmi2n  gn    gp    VSS   VSS  sg13_hv_nmos w=0.5u  l=0.45u

xmn    A     gn    B     VSS  sg13_hv_nmos w=1u    l=0.45u     $ carries the low end of 0.8 V to 2.4 V
xmp    A     gp    B     VDD  sg13_hv_pmos w=2u    l=0.4u      $ carries the high end
.ends colmux_switch

.subckt colmux OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15
+ BUSE BUSO BUS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ EVEN ODD VDDD VDD VSS

* ---------------------------------------------------------------------------
* Even columns
* ---------------------------------------------------------------------------
xs0    OUT0  BUSE  SEL0  VDDD VDD VSS colmux_switch
xs2    OUT2  BUSE  SEL2  VDDD VDD VSS colmux_switch
xs4    OUT4  BUSE  SEL4  VDDD VDD VSS colmux_switch
xs6    OUT6  BUSE  SEL6  VDDD VDD VSS colmux_switch
xs8    OUT8  BUSE  SEL8  VDDD VDD VSS colmux_switch
xs10   OUT10 BUSE  SEL10 VDDD VDD VSS colmux_switch
xs12   OUT12 BUSE  SEL12 VDDD VDD VSS colmux_switch
xs14   OUT14 BUSE  SEL14 VDDD VDD VSS colmux_switch

* ---------------------------------------------------------------------------
* Odd columns
* ---------------------------------------------------------------------------
xs1    OUT1  BUSO  SEL1  VDDD VDD VSS colmux_switch
xs3    OUT3  BUSO  SEL3  VDDD VDD VSS colmux_switch
xs5    OUT5  BUSO  SEL5  VDDD VDD VSS colmux_switch
xs7    OUT7  BUSO  SEL7  VDDD VDD VSS colmux_switch
xs9    OUT9  BUSO  SEL9  VDDD VDD VSS colmux_switch
xs11   OUT11 BUSO  SEL11 VDDD VDD VSS colmux_switch
xs13   OUT13 BUSO  SEL13 VDDD VDD VSS colmux_switch
xs15   OUT15 BUSO  SEL15 VDDD VDD VSS colmux_switch

* ---------------------------------------------------------------------------
* Bus pair
* ---------------------------------------------------------------------------
xse    BUSE  BUS   EVEN  VDDD VDD VSS colmux_switch
xso    BUSO  BUS   ODD   VDDD VDD VSS colmux_switch

.ends colmux

* ---------------------------------------------------------------------------
* lvlshift.sp    1.2 V to 3.3 V level shifter, powers up low
* ---------------------------------------------------------------------------

.subckt lvlshift IN OUT OUTB VDDD VDD VSS

* pull-downs
* The complement comes from a common-gate device with its source on IN, so no
* slow thick-oxide inverter runs from VDDD and both sides turn off at VDDD = 0.
xmnset   OUTB IN   VSS VSS sg13_hv_nmos w=6u   l=0.45u ng=2 $ overpowers xmpb at VDDD 1.08 V, ss, -40 C
xmnreset OUT  VDDD IN  VSS sg13_hv_nmos w=4u   l=0.45u ng=2 $ overpowers the smaller xmpa, IN sinks it

* cross-coupled loads
xmpb     OUTB OUT  VDD VDD sg13_hv_pmos w=0.6u l=1u   $ stronger side, so OUTB wins at power-up
xmpa     OUT  OUTB VDD VDD sg13_hv_pmos w=0.3u l=1u   $ weak, least fight with xmnset

* power-up bias
* With VDDD at 0 both pull-downs are off, so the latch is steered by these
* capacitors as VDD rises: OUTB follows VDD and OUT stays at VSS.
xcup     VDD  OUTB cap_cmim w=5u l=5u                  $ 37 fF, lifts OUTB with VDD
xcdown   OUT  VSS  cap_cmim w=5u l=5u                  $ 37 fF, holds OUT at VSS

.ends lvlshift

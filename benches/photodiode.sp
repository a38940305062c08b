* ---------------------------------------------------------------------------
* photodiode.sp    photodiode bench model, photocurrent and dark current
* ---------------------------------------------------------------------------
* The dark current of 1 fA at 27 C doubling every 7 K is a design assumption,
* not a kit figure.
*
* The junction is the kit's n+/p-substrate diode (cards darea and dperim),
* retyped without its breakdown terms. Their soft fit (nbv 48.9) leaks about
* 170 pA at 2 V and 27 C on 20 fF, which would swamp a 10 pA photocurrent, so
* only the capacitance and saturation current are kept and the dark current
* stands on its own source.

.subckt photodiode SN VSS params: iph=1n

iphoto  SN   VSS  dc {iph}
bdark   SN   VSS  i=1f*pow(2, (temper-27)/7)

* junction, 5.45 um square, 20 fF at 1.5 V reverse bias
djarea  VSS  SN   junction_area       area=29.7
djperim VSS  SN   junction_perimeter  area=21.8

.model junction_area      d (tnom=27 is=2.315e-19 n=1.009 cj0=9.371e-16 m=0.3036 vj=0.696 fc=0.5 xti=5.039)
.model junction_perimeter d (tnom=27 is=3.851e-21 n=1.022 cj0=1.821e-17 m=0.01923 vj=0.598 fc=0.5 xti=3)

.ends photodiode

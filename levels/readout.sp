* ---------------------------------------------------------------------------
* readout.sp    column multiplexer, buffer, DAC and comparator
* ---------------------------------------------------------------------------

.subckt readout OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ EVEN ODD ON SAMP PARK B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 CLKC Q
+ ADCREFP ADCREFN VCMADC IBADC VDDD VDD VSS

* multiplexer and buses
xmux   OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15
+      buse buso bus SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+      EVEN ODD VDDD VDD VSS  colmux

* The gates, the pair and the buffer's input load each bus with up to 75 fF,
* and its wire across 16 columns takes the other 75 fF of its 0.15 pF.
cwire_buse  buse  VSS  75f
cwire_buso  buso  VSS  75f

* buffer, array and comparator
xbuf   bus ain IBADC ON VDDD VDD VSS  adcbuf
xdac   ain top ADCREFP ADCREFN VCMADC SAMP PARK B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 VDDD VDD VSS  adcdac
xcomp  top VCMADC CLKC ON Q VDDD VDD VSS  adccomp

.ends readout

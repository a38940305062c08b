* ---------------------------------------------------------------------------
* dssample.sp    dual-gain double-sampling capacitors and switches
* ---------------------------------------------------------------------------
.subckt dssample COL X OUT VCM VCML LIN LINB PHIN PHINB PHIR PHIRB PHIC PHICB PHIK PHIKB PHIA PHIAB PHIX PHIXB VDD VSS

* ---------------------------------------------------------------------------
* Capacitors
* ---------------------------------------------------------------------------
* Sixteen equal 0.125 pF units in a 4x4 common-centroid array give C1 = 8,
* C2H = 2 and C2X = 6 units, so HG is 4 and LG is 1 with no fractional unit.
* A unit is 82 um2, so C1/C2H spreads 0.09% and C1/(C2H + C2X) 0.055%.
* The top plate (PLUS) goes to X, so the bottom plate's substrate capacitance
* loads the driven nodes and not the OTA input.

* C1
xc1a   X     colp  cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc1b   X     colp  cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc1c   X     colp  cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc1d   X     colp  cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc1e   X     colp  cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc1f   X     colp  cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc1g   X     colp  cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc1h   X     colp  cap_cmim w=9.08u l=9.08u         $ 0.125 pF

* C2H
xc2ha  X     yh    cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc2hb  X     yh    cap_cmim w=9.08u l=9.08u         $ 0.125 pF

* C2X
xc2xa  X     yx    cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc2xb  X     yx    cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc2xc  X     yx    cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc2xd  X     yx    cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc2xe  X     yx    cap_cmim w=9.08u l=9.08u         $ 0.125 pF
xc2xf  X     yx    cap_cmim w=9.08u l=9.08u         $ 0.125 pF

* ---------------------------------------------------------------------------
* Reference select
* ---------------------------------------------------------------------------
* LIN is static for a frame, so these gates inject no charge into a sample.
* They are the phase switches' size, since C2 resetting through one of them
* in series with PHIC or PHIK still settles in a small part of the 2.4 us.
xsvn   vr    LINB  VCM   VSS sg13_hv_nmos w=1u l=0.45u  $ VCM at 1.0 V, nMOS does the work
xsvp   vr    LIN   VCM   VDD sg13_hv_pmos w=2u l=0.4u   $ weak at 1.0 V, keeps the gate symmetric
xsln   vr    LIN   VCML  VSS sg13_hv_nmos w=1u l=0.45u  $ near its threshold at 2.2 V and 3.0 V supply
xslp   vr    LINB  VCML  VDD sg13_hv_pmos w=2u l=0.4u   $ VCML at 2.2 V, pMOS does the work

* ---------------------------------------------------------------------------
* Phase switches
* ---------------------------------------------------------------------------
* Only PHIR and PHIN leave charge on the X side of a sample. PHIC and PHIK
* inject into yh and yx, which PHIA and PHIX later drive, so one size serves
* every switch and the array of gates stays regular.

* column to C1
xsnn   COL   PHIN  colp  VSS sg13_hv_nmos w=1u l=0.45u  $ 0.45 to 1.6 V passed, small charge
xsnp   COL   PHINB colp  VDD sg13_hv_pmos w=2u l=0.4u   $ upper column levels at 3.0 V supply

* reset of X
xsrn   X     PHIR  OUT   VSS sg13_hv_nmos w=1u l=0.45u  $ X near VCM, charge offset is common
xsrp   X     PHIRB OUT   VDD sg13_hv_pmos w=2u l=0.4u   $ balances the nMOS charge

* C2H to the reference
xscn   yh    PHIC  vr    VSS sg13_hv_nmos w=1u l=0.45u  $ passes VCM
xscp   yh    PHICB vr    VDD sg13_hv_pmos w=2u l=0.4u   $ passes VCML

* C2X to the reference
xskn   yx    PHIK  vr    VSS sg13_hv_nmos w=1u l=0.45u  $ passes VCM
xskp   yx    PHIKB vr    VDD sg13_hv_pmos w=2u l=0.4u   $ passes VCML

* C2H to the output
xsan   yh    PHIA  OUT   VSS sg13_hv_nmos w=1u l=0.45u  $ passes 0.8 to 2.3 V
xsap   yh    PHIAB OUT   VDD sg13_hv_pmos w=2u l=0.4u   $ passes the upper output levels

* C2X to the output
xsxn   yx    PHIX  OUT   VSS sg13_hv_nmos w=1u l=0.45u  $ passes 0.8 to 2.3 V
xsxp   yx    PHIXB OUT   VDD sg13_hv_pmos w=2u l=0.4u   $ passes the upper output levels

.ends dssample

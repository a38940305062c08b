* ---------------------------------------------------------------------------
* dssample.sp    double-sampling capacitors and switches
* ---------------------------------------------------------------------------
.subckt dssample COL X OUT VCM PHIN PHINB PHIR PHIRB PHIC PHICB PHIA PHIAB VDD VSS

* ---------------------------------------------------------------------------
* Capacitors
* ---------------------------------------------------------------------------
* Each capacitor is two 0.5 pF units so that C1 and C2 can be drawn as ABBA.
* Their ratio multiplies the 0.7 V to 1.1 V pedestal of a linear pixel, so
* the units are 333 um2 each for 0.055% of ratio spread.
* The top plate (PLUS) goes to X, so the bottom plate's substrate capacitance
* loads the driven nodes and not the OTA input.
xc1a   X     colp  cap_cmim w=18.3u l=18.3u         $ C1 unit, 0.5 pF
xc1b   X     colp  cap_cmim w=18.3u l=18.3u         $ C1 unit, 0.5 pF
xc2a   X     y     cap_cmim w=18.3u l=18.3u         $ C2 unit, 0.5 pF
xc2b   X     y     cap_cmim w=18.3u l=18.3u         $ C2 unit, 0.5 pF

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------
* column to C1
xsnn   COL   PHIN  colp  VSS sg13_hv_nmos w=1u l=0.45u  $ 0.45 to 1.6 V passed, small charge
xsnp   COL   PHINB colp  VDD sg13_hv_pmos w=2u l=0.4u   $ upper column levels at 3.0 V supply

* reset of X
xsrn   X     PHIR  OUT   VSS sg13_hv_nmos w=1u l=0.45u  $ X near VCM, charge offset is common
xsrp   X     PHIRB OUT   VDD sg13_hv_pmos w=2u l=0.4u   $ balances the nMOS charge

* C2 to VCM
xscn   y     PHIC  VCM   VSS sg13_hv_nmos w=1u l=0.45u  $ at VCM, charge offset is common
xscp   y     PHICB VCM   VDD sg13_hv_pmos w=2u l=0.4u   $ balances the nMOS charge

* C2 to the output
xsan   y     PHIA  OUT   VSS sg13_hv_nmos w=1u l=0.45u  $ passes 0.8 to 2.3 V
xsap   y     PHIAB OUT   VDD sg13_hv_pmos w=2u l=0.4u   $ passes the upper output levels

.ends dssample

* ---------------------------------------------------------------------------
* colload.sp    cascoded column current sink, 1:2 from IBLOAD
* ---------------------------------------------------------------------------
* IBLOAD flows through the resistor before the input cascode, so the cascode
* gates sit I*R above the mirror gates. That keeps the sink saturated down to
* about 0.17 V on COL without a second bias current.

.subckt colload COL IBLOAD VSS

* cascode bias
xr      IBLOAD   gate     VSS  rppd         w=0.5u l=60u        $ 31 k, lifts the cascode gates by 0.15 V

* input branch
xmci    gate     IBLOAD   tail_in  VSS  sg13_hv_nmos  w=40u l=2u ng=4  $ weak inversion, Vdsat about 4 UT
xmbi    tail_in  gate     VSS      VSS  sg13_hv_nmos  w=40u l=2u ng=4  $ gm/ID near 20 at 5 uA, matched unit

* output branch, two units each
xmco1   COL      IBLOAD   tail     VSS  sg13_hv_nmos  w=40u l=2u ng=4  $ same density as input cascode
xmco2   COL      IBLOAD   tail     VSS  sg13_hv_nmos  w=40u l=2u ng=4  $ same density as input cascode
xmbo1   tail     gate     VSS      VSS  sg13_hv_nmos  w=40u l=2u ng=4  $ unit of the 1:2 mirror
xmbo2   tail     gate     VSS      VSS  sg13_hv_nmos  w=40u l=2u ng=4  $ unit of the 1:2 mirror

.ends colload

dumrdr datasheet
================

Linear-logarithmic pixel column with reset-drain actuation, IHP SG13G2

1. Description
--------------

dumrdr is one column of a wide-dynamic-range image sensor for automotive and
industrial cameras. Sixteen 3T active pixels share a 2 pF column line. The
reset drain of each row (RDR) is a row line driven by the column's own
reset-drain buffer instead of a tie to VDD. During integration RDR sits at
VDD and the reset gate at VLOG, so the pixel integrates linearly until its
sense node reaches the knee and then follows the logarithm of the light,
with no signal above the supply. The same line sets the reference level
(VREF) that the second sample reads, empties the sense node in a
pseudo-flash reset before the soft reset to remove image lag, and carries
three known test levels in a test mode that needs no light.

The output is the difference of the signal sample (S1) and the reference
sample (S2), both taken through the same follower, column line and
switched-capacitor stage, so every offset of that path cancels. What is left
is the spread of the reset transistor M1, which moves the reset level and
the logarithmic level alike. The main figure is offset fixed-pattern noise
(FPN) after this reference-point correction: at the typical corner 1.25 mV
in the linear region and 0.79 mV in the logarithmic region over the 40
fixed-seed samples that CI runs, and 1.44 mV and 1.12 mV over 120
seeds (355 of the 360 runs of three corners), against limits of 2 mV and 6 mV.

The analog blocks are sg13_hv MOS, cap_cmim and rppd at 3.3 V. The sequencer
is SystemVerilog on sg13g2_stdcell at 1.2 V. The pixel, the column sink and
the sampling stage are drawn, and the column is simulated on their
extracted netlists.

2. Block diagram
----------------

The blocks of the column and the signals between them are shown below.

.. code-block:: text

             row r (x16)                                 column
   sequencer --buf--lvlshift--> RST_r  (VDD | VLOG) ------+
   sequencer --buf--lvlshift--> SEL_r  (VDD | VSS) -------+----+
   sequencer --buf--lvlshift--> rdrsw_r: VDD | GND | REFBUS --> RDR_r (4 pF)
                                                          |    |
   VREF, T1..T3 --> mux --> rdrbuf --> REFBUS             |    |
                                                     +--pixel_r--+   (x16 on COL)
                                                     | M1  M2  M3 |
                                       SN_r (photodiode)
                                             COL (2 pF) --> dssample + dsota --> OUT
                                              |
                                           colload <-- IBLOAD

The leaf cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Contents
   * - pixel
     - M1 reset (4.5 um / 4.5 um), M2 follower (1 um / 0.45 um), M3 select
       between M2's source and COL, drawn at 15 um by 15 um
   * - colload
     - cascoded nMOS sink and its mirror, 10 uA from 5 uA at IBLOAD
   * - dssample
     - C1 (eight 0.125 pF cap_cmim units), C2H (two) and C2X (six) in one
       common-centroid array, the switches PHIN, PHIR, PHIC, PHIK, PHIA and
       PHIX, and the VCM or VCML reference select
   * - dsota
     - folded-cascode OTA with a pMOS input pair
   * - rdrbuf
     - VREF and T1 to T3 multiplexer, rppd ladder, 4 pF from the buffer's
       non-inverting input to VDD, two-stage Miller buffer in unity gain,
       its inverting gate brought out as FB and tied to REFBUS
   * - rdrsw
     - break-before-make switches VDD, GND and REFBUS onto RDR_r
   * - rowdrv
     - RST level switch (VDD, VLOG or VSS), SEL driver and their level
       shifters
   * - lvlshift
     - 1.2 V to 3.3 V level shifter with a defined power-up state

3. Ports
--------

The ports of the IP are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Port
     - Kind
     - Description
   * - VDD, VSS
     - supply
     - 3.3 V (3.0 V to 3.6 V)
   * - VDDD
     - supply
     - 1.2 V logic (1.08 V to 1.32 V)
   * - IBLOAD, IBOTA
     - bias in
     - 5 uA each, sunk by the IP from the pin to VSS
   * - IBDRV
     - bias in
     - 5 uA, drawn out of the pin (a pMOS diode to VDD)
   * - VLOG
     - reference in
     - VDD minus 0.5 V, sets the linear-logarithmic knee
   * - VREF
     - reference in
     - 1.4 V, reference level of the reset drain
   * - VCM
     - reference in
     - 1.0 V, output reference of the sampling stage
   * - VCML
     - reference in
     - 2.2 V, output reference of the sampling stage in linear mode
   * - CLK
     - logic in
     - 40 MHz clock; the row logic moves on every fourth edge (a 100 ns
       step)
   * - RST_N
     - logic in
     - asynchronous reset, active low
   * - MODE
     - logic in
     - high for a test pass, read when START opens a pass from idle
   * - LIN
     - logic in
     - high for linear mode (section 10), read like MODE
   * - START
     - logic in
     - frame start, asynchronous (two-flop synchroniser)
   * - OUT
     - analog out
     - VCM + G (S1 minus S2), valid while VALID is high, loaded by 30 fF
       to 1 pF; read noise is met with 1 pF and fails the specification's
       500 uV with 30 fF
   * - VALID
     - logic out
     - high while OUT holds a sample of a readout or test row, twice a
       linear row
   * - GAIN
     - logic out
     - high while OUT holds the high-gain reading of a linear row
   * - COL, REFBUS
     - analog, probe
     - column line and reset-drain bus
   * - SN0 to SN15
     - analog
     - sense nodes, where the photodiodes attach

The logic inputs are read at VDDD/2. In the SPICE level (levels/dumrdr.sp)
CLK is an XSPICE digital node that goes straight into the co-simulated
sequencer, whose outputs follow their clock edge by 10 ns. That delay is a
setting of the co-simulation, not of the IP.

4. Operating conditions
-----------------------

Every figure of this datasheet is taken at one of the corners below, with
the bias currents and references of section 3 from ideal sources through
100 ohm (references) or 100 Mohm (bias currents).

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 12 50

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Passives and logic supply
   * - typ
     - tt
     - 3.3 V
     - 27 C
     - typical, VDDD 1.2 V
   * - slow
     - ss
     - 3.0 V
     - -40 C
     - resistors, capacitors and bipolars wcs, VDDD 1.08 V
   * - fast
     - ff
     - 3.6 V
     - 85 C
     - resistors, capacitors and bipolars bcs, VDDD 1.32 V

Rows that need the other end of the temperature range (settling, read noise,
power-up) are run there as well, as section 6 states.

5. Row timing
-------------

The sequencer runs one row in 100 steps of 100 ns. START passes a two-flop
synchroniser on CLK, and a pass opens one step after a step at which the
synchronised START is high while the sequencer is idle. With MODE low the
pass is a reset pass of the 16 rows, followed at once by a readout frame.
While START stays high, readout frames follow back to back, so every pixel
integrates for one frame (152.9 us). With MODE high the pass is a test pass
of rows 0, 1 and 2, after which the sequencer is idle again. MODE must be
steady from a step before START is first seen high until the pass has
begun.

The lines of one row are given below in microseconds from the row's start,
the step at which PHIR closes. Every output but PHIA and TSEL moves at the
start of a step, and those two move half a step (50 ns) later.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Line
     - Readout row
     - Reset row
     - Test row k (row k - 1)
   * - SEL_r
     - high 0.0 to 5.0, and from 5.1 in row r - 1
     - only row 15, 0.0 to 5.0
     - high 0.0 to 5.0, and rows 1 and 2 from 5.1 of the row before
   * - RST_r at VDD
     - 2.5 to 9.5
     - 2.5 to 9.5
     - 0.0 to 9.5
   * - RDR_r off VDD
     - 2.5 to 5.6
     - 2.5 to 5.6
     - 0.0 to 5.6
   * - RDR_r on REFBUS
     - 2.6 to 5.0
     - 2.6 to 5.0
     - 0.1 to 5.0
   * - RDR_r to GND (pseudo-flash)
     - 5.1 to 5.5
     - 5.1 to 5.5
     - 5.1 to 5.5
   * - PHIR closed
     - 0.0 to 2.4 (S1 at 2.4)
     - always
     - as readout
   * - PHIC closed
     - 0.1 to 2.4
     - always
     - as readout
   * - PHIA closed
     - 2.45 to 10.05
     - never
     - as readout
   * - PHIN closed
     - 0.0 to 4.9 (S2 at 4.9)
     - always
     - as readout
   * - VALID
     - 5.0 to 9.9
     - low
     - as readout
   * - TEN
     - low
     - low
     - high for the whole pass
   * - REFBUS
     - VREF
     - VREF
     - Tk from 0.05 to 2.45, VREF after it

Each sample is taken one step before the row lines move, and the drain
switches of a row change with a dead step between them, so they break
before they make. Row r is selected from 5.1 us of row r - 1, a step after
that row has taken its reference sample, so its follower settles for 7.3 us
before S1. The last row of a reset pass is selected as a readout row would
be. VALID falls one step before OUT is reset. In a test row RST is at VDD and
RDR on REFBUS from the start, so M1 in triode forces the sense node to Tk
for S1 and to VREF for S2, and the output is VCM + G (Tk minus VREF) plus
the column's offset.

The diagram below shows a readout row and the first test row as the
sequencer RTL drives them in Icarus (``make timing-plot``).

.. image:: timing_rows.png
   :alt: Row timing of a readout row and a test row

6. Electrical characteristics
-----------------------------

The figures below come from run K, ``.ci/run`` on a clean clone of
f553e30, the whole ``signoff run`` of signoff/dumrdr.toml. In it the
pixel, the column sink and the sampling stage are simulated from their
extracted layouts (parasitic capacitance) and every other block from its
schematic, which the source column calls the extracted core. Each corner's
figure is the worst of its temperatures where the row names two, and the
margin is the distance of the worst corner from the limit. Rows marked
stretch are printed and gate nothing. The model rows compare the model of
section 7 with the transistors at the same corner, and the logic and flow
rows are taken once (typ) for the RTL and the routed sequencer.

.. include:: results_dumrdr.rst

The buffer's rows of run K (driver_stability, driver_stability_cold) were
taken with VREF selected, before its input capacitor. The loop is now broken
at FB with VREF, T1 and T3 selected, with and without a row on REFBUS. With
the capacitor the worst case is VREF with a row: 69.6 deg at typ, 66.5 deg
at fast, 69.7 deg at typ and -40 C and 66.6 deg at fast and -40 C, where a
tap keeps 70.3, 66.8, 70.4 and 67.2 deg (stability on b262513, extracted
pixel, schematic buffer). Run O had the same capacitor returned to VSS,
which gives the same small-signal loop, and kept 73.3 deg on a tap and
72.3 deg on VREF at slow (design note 39).

The sampling stage's output drives the next stage directly. Its OTA keeps
at least 60 deg of phase margin in reset, amplify and hold with any OUT load
from its own 30 fF to 1 pF. The table below gives its output range and the
time in which OUT, in hold, settles a 0.15 pF load (a selected bus) that
starts 0.6 V away to within 0.6 mV, at gain 1 (the stage as drawn) and at a
feedback factor of 0.12 (the stage's own HG state), from the otasettle and stability benches of run K
(schematic OTA, extracted stage). The bus joins OUT through a transmission
gate, and the worse of the two directions is given. The output range is
where the stage at gain 1 stays within 1 mV of its straight line.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typ
     - slow
     - fast
   * - OUT range, low end (V)
     - 0.463
     - 0.446
     - 0.513
   * - OUT range, high end (V)
     - 2.917
     - 2.661
     - 3.165
   * - bus settling at gain 1 (ns)
     - 50.0
     - 48.1
     - 51.1
   * - bus settling in the stage's HG state, feedback factor 0.12 (ns)
     - 539.0
     - 511.8
     - 547.1
   * - OTA phase margin, worst of every state and load (deg)
     - 74.3
     - 73.6
     - 74.6
   * - the same at -40 C (deg)
     - 73.7
     - 73.6
     - 73.8

The high-gain case settles within the 575 ns of two conversion slots and
gain 1 within the 275 ns that the first column of a row has, both as project
rows. The OTA draws 18.0 uA from VDD at typ.

The rows of the drawn core, each on its own extracted block after zero DRC
errors and an LVS match in the same run, are listed below.

.. include:: results_core.rst

The sequencer's own checks are listed below from run P, ``.ci/run`` on a
clean clone of 7dede96, after the SAR and the column scan joined the digital
block and its clock rose to 40 MHz (run K's logic and flow rows above are of
the sequencer alone). The testbench compares all 155 outputs of the digital
block (rows, SAR and column scan) with a reference model written from the
row-timing table, 5 ns after every rising and falling CLK edge, over reset
passes, readout frames with START held and released, single and back-to-back
test passes, linear passes and resets in mid-pass (401,604 compared instants
and 4,289 codes). The flow routes the block in 243 um by 243 um (1,244
cells, 194 flip-flops) and times it at 40 MHz with only one corner loaded at
a time, with a 5% derate. Its violation count is the detailed router's DRC
count, the antenna check and the kit's KLayout rule deck on the routed GDS
with the density rules left out, because metal and fill density belong to
the chip's fill.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - Figure
     - Corners
   * - Testbench failures
     - 0
     - RTL
   * - Outputs unknown after reset
     - 0
     - RTL
   * - Worst setup slack
     - 0.70 ns (slow)
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
   * - Worst hold slack
     - 0.13 ns (fast)
     - slow and fast
   * - Routing and rule violations
     - 0
     - routed GDS

Power-up (powerup_cold_low) is taken at 3.0 V and -40 C at each corner's
process, settling at -40 C and 85 C, and read noise at 85 C, as the rows
state.

7. Offset FPN before and after correction
-----------------------------------------

Offset FPN is the sigma of a pixel's output over fixed-seed mismatch
samples of the column, two rows as transistors and the other fourteen tied
to their idle levels. The linear pixel reads 10 pA and the logarithmic one
1 nA, after one frame. Before correction the figure is the signal sample
alone, which carries the follower's threshold and every other offset of the
path. After correction it is the output, S1 minus S2 through the sampling
stage, in which the offsets of the follower, the select switch, the line and
the stage cancel. What is left is the spread of the reset transistor M1, the
part of the follower's length spread that differs between the two samples,
the capacitor ratio on the pedestal S1 minus S2, and the reset-drain
buffer's offset, which every row of the column shares.

The locked rows take 40 samples (seeds 1 to 40) at each corner, which CI
runs (run K). ``make fpn-many`` runs the same bench over 120 samples (seeds
1 to 120) at each corner outside CI (run M). In run M five of the 360 runs
stopped with a time step too small (typ seeds 57, 67 and 101, fast seeds 47
and 52, design note 29), and the make target fails on them. Its figures
below are taken over the 117, 120 and 118 samples that ran, by
``python3 -m dumrdr.fpn`` on the outputs that those runs printed. A sigma from 40 samples carries
about 11% of standard error and one from 120 about 6.5%, and the three
corners share their seeds. Both runs use the extracted core. The figures and
the model's predictions at the same corners (model bench, run K) are listed
below, in mV.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typ
     - slow
     - fast
   * - Linear (10 pA), after correction, 40 samples (run K)
     - 1.08
     - 1.02
     - 1.17
   * - Linear, after correction, run M
     - 1.44
     - 1.30
     - 1.55
   * - Linear, after correction, model
     - 1.40
     - 1.25
     - 1.56
   * - Logarithmic (1 nA), after correction, 40 samples (run K)
     - 1.16
     - 1.11
     - 1.24
   * - Logarithmic, after correction, run M
     - 1.12
     - 1.02
     - 1.26
   * - Logarithmic, after correction, model
     - 1.26
     - 1.17
     - 1.38
   * - Linear, before correction, 40 samples (COL at S1, run K)
     - 8.46
     - 8.15
     - 8.75
   * - Linear, before correction, run M
     - 10.38
     - 10.05
     - 10.58
   * - Linear, before correction, model (COL)
     - 9.81
     - 9.44
     - 10.17
   * - Logarithmic, before correction, 40 samples (COL at S1, run K)
     - 10.08
     - 9.69
     - 10.45
   * - Logarithmic, before correction, run M
     - 10.12
     - 9.76
     - 10.58
   * - Logarithmic, before correction, model (COL)
     - 9.68
     - 9.31
     - 10.05

Against run M the model of run K (the split stage) gives corrected linear
FPN within -3.3% to +0.3% at the three corners and uncorrected FPN within
-6.0% to -3.8%, inside the 10% that the model is held to. Before the follower's
length term (design note 28) the model read the corrected linear figure
about 17% low and the uncorrected one about 13% low. The corrected
logarithmic figure of the model is +9.6% to +13.7% off run M. The
40 locked samples read the logarithmic FPN low and the uncorrected FPN high
against run M (design note 26), so the model is compared with run M.

The model's terms at typ (model bench, run I) are listed below in mV, before
the correction at COL and after it at OUT. The follower's threshold, which
dominates before, cancels but for the change of the follower's gain between
the two samples. The follower's length spread (design note 28) moves its
threshold by roll-off, which depends on its drain voltage and so differs
between S1 and S2, and it scales the select kick, which reaches S1 alone.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Term
     - Linear, before (COL)
     - Linear, after (OUT)
     - Log, before (COL)
     - Log, after (OUT)
   * - M1 threshold
     - 1.12
     - 1.11
     - 1.11
     - 1.11
   * - M1 current factor
     - 0.03
     - 0.03
     - 0.03
     - 0.03
   * - M2 threshold
     - 8.94
     - 0.18
     - 8.89
     - 0.13
   * - M2 current factor, without its length
     - 0.88
     - 0.01
     - 0.88
     - 0.01
   * - M2 length
     - 3.33
     - 0.57
     - 3.07
     - 0.31
   * - M3 threshold
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - column sink
     - 1.84
     - 0.02
     - 1.83
     - 0.01
   * - C1/C2 ratio on the pedestal
     - 0.00
     - 0.41
     - 0.00
     - 0.25
   * - reset-drain buffer offset
     - 0.00
     - 0.42
     - 0.00
     - 0.42
   * - switch charge
     - 0.00
     - 0.01
     - 0.00
     - 0.01
   * - Sum (root of the sum of squares)
     - 9.81
     - 1.40
     - 9.68
     - 1.26

8. Curves and layout
--------------------

The curves against photocurrent, from 1 pA to 1 uA, come from the model,
characterised by its block simulations at each corner by ``make
model-curves`` on the design of run K, whose model bench gives the same
figures. The plots were drawn from those parameter files and DC transfers,
with the fpn figures of run M (on 4ef5f2b, before the stage was split) as
points (``python3 -m dumrdr.model ... --plots doc --fpn VALUES``). The model holds the pixel's linear region (the
sense node falls by I T / C from its soft-reset level over the 152.9 us of
integration), its logarithmic region (M1 with its gate at VLOG, UT ln 10
per decade in weak inversion and steeper in moderate inversion, from M1's
specific current in its own block run), the knee where the two meet, the
follower's gain against the sense node, the sampling stage's gain C1/C2
(C2 = C2H + C2X)
with its OTA's finite gain, each offset term and each noise term. The
transfer plot below shows the model's DC level of COL as lines and the
transistors' DC transfer of the same run as points, and the output after
one integration time below it.

.. image:: model_transfer.png
   :alt: Transfer against photocurrent, model and transistors

The FPN plot shows the model before and after correction as lines, and the
fpn bench's 120-sample figures of run M at 10 pA and 1 nA as points.

.. image:: model_fpn.png
   :alt: Offset FPN against photocurrent, model and transistors

The SNR plot comes from the model alone. It holds the shot noise of the
photocurrent and the dark current, the read noise of the model's noise
terms at the corner's temperature, the soft reset's kT/2C, and in the
logarithmic region the noise of the log pixel referred through its slope.
No transistor simulation gives SNR against light, because ngspice's devices
are silent in a transient.

.. image:: model_snr.png
   :alt: SNR against photocurrent from the model

The drawn core is shown below (``make layout-plots``), the pixel at a pitch
of 15 um with its photodiode corner left open, the column sink with its
interdigitated mirror and dummies, and the sampling stage with C1, C2H and
C2X from sixteen equal units in common centroid. Below them is the routed sequencer (``make flow-plot``).

.. list-table::
   :widths: 33 33 34

   * - .. image:: layout_pixel.png
     - .. image:: layout_colload.png
     - .. image:: layout_dssample.png

.. image:: layout_sequencer.png
   :alt: Routed sequencer

9. Test mode and tester procedure
---------------------------------

In test mode the reset drain carries three levels from the reset-drain
buffer's rppd ladder instead of the light signal, so each column's gain and
offset are measured without light. Test row k (rows 0, 1 and 2) holds its
pixel's RST at VDD and its RDR on REFBUS for the first half of the row. M1
is then in triode and forces the sense node to Tk for S1 and to VREF for S2,
so the output of row k is

.. code-block:: text

   OUT_k = VCM + offset + G (Tk - VREF)

The taps are fixed fractions of VDD, given below as the testmode bench reads
them on RDR at S1 (the same at typ, slow and fast within 0.0001).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Level
     - Fraction of VDD
     - At VDD = 3.3 V
     - Test row
   * - T1
     - 0.4696
     - 1.550 V
     - row 0
   * - T2
     - 0.5201
     - 1.716 V
     - row 1
   * - T3
     - 0.5706
     - 1.883 V
     - row 2

The tester runs these steps for every column:

1. Power the IP with VDD forced and measured, the references and bias
   currents of section 3, and the clock running. The array may be dark or lit,
   because the test rows do not read the light.
2. Hold RST_N low for at least one clock, then release it.
3. Set MODE high, then raise START for at least two steps (eight CLK
   periods) and lower it again within the first test row (10 us), because a
   START still high at the end of the test pass opens another. MODE must
   stay high until VALID first rises.
4. Sample OUT once in each of the three VALID windows that follow (for
   example 4 us after VALID rises), in the order T1, T2, T3.
5. Set MODE low. The next START runs the normal reset pass and readout
   frames.
6. Fit the gain and offset with the tester script, one line of three
   outputs a column:

   .. code-block:: text

      python3 -m dumrdr.tester OUTPUTS --vdd 3.3 [--vref 1.4] [--vcm 1.0]

   It prints each column's gain and offset and marks a column whose gain
   lies outside 0.7 V/V to 0.95 V/V as FAIL. It exits with 2 when any column
   fails and with 1, and a message, on a missing or garbled file or a supply
   outside 3.0 V to 3.6 V.

A worked example follows, with the three outputs of the testmode bench at
typ (run I, the whole column and sequencer with the extracted core). The file
holds one line::

   1.12827 1.26917 1.41089

and ``python3 -m dumrdr.tester outputs.txt --vdd 3.3`` prints::

   column     gain  offset_mv  result
        0   0.8479       1.21  pass
   failed_columns = 0

The gain is the slope of the three outputs against T1, T2 and T3. The offset
is the output at VREF less VCM, what remains of the column's offsets after
the correction. The testmode bench fits the same outputs against the levels
read on RDR and gives 0.848 V/V, the testmode_gain figure of
section 6. The bench also runs the tester's own fit against the taps of
the VDD that the corner forces, so a drift of the ladder or of the
reset-drain buffer reaches a row. In run I that fit gives 0.848, 0.842 and
0.854 V/V at typ, slow and fast (testmode_ladder_gain), within 0.04% of the
fit on the measured levels (testmode_ladder_agreement, at most 1%). The
crossings of the design review (run X2) keep the two within 0.22%.

10. Dual-gain linear mode
-------------------------

In linear mode the knee is switched off and each pixel integrates linearly
over its whole swing. RST_r sits at VSS while its row integrates, so M1 stays
off until the next reset. A row is reset with the same pseudo-flash and soft
reset as in lin-log operation, after which RST_r falls to VSS and the second
sample (S2) reads that new reset level. S1 minus S2 is therefore the signal
integrated since the previous reset,

.. code-block:: text

   S1 - S2 = -g I T / C_SN

with g the follower's gain, T = 315.3 us and C_SN the sense node's
capacitance (21.8 fF at typ). M1's threshold cancels with the follower's,
and what is left of the reset is the noise of two resets (delta-reset
sampling).

Each row is read twice from the one pair of samples. The sampling stage
splits C2 into C2H (two units) and C2X (six units) beside C1 (eight units),
all 0.125 pF cap_cmim units drawn in one common-centroid array. While the
high-gain reading (HG) is held, C2X's free plate stays at the reference and
only C2H feeds back, so OUT = VCML + 4 (S1 - S2). PHIX then moves C2X's
plate onto OUT, and charge conservation on X gives the low-gain reading (LG)
from the same charge, OUT = VCML + (S1 - S2). Because S1 minus S2 is
negative, C2's plates are reset to VCML (2.2 V) instead of VCM, so OUT
starts near the top of its range in the dark and falls with light. In
lin-log operation PHIK and PHIX move with PHIC and PHIA, so C2 = C2H + C2X
and the stage is as before.

10.1 Row timing
~~~~~~~~~~~~~~~

LIN is read like MODE when START opens a pass from idle, and holds for the
pass and the frames that follow it while START stays high. A linear row lasts
200 steps (20 us), so a linear frame integrates for 315.3 us. The lines of
a linear readout row and a linear test row are given below in microseconds
from the row's start.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Line
     - Linear readout row
     - Linear test row k (row k)
   * - SEL_r
     - high 0.0 to 7.6, and from 7.7 in row r - 1
     - 0.2 to 7.6
   * - RST_r at VDD
     - 2.6 to 7.1
     - 0.2 to 7.8
   * - RST_r at VSS
     - whole frame except 2.5 to 7.2
     - never (VLOG)
   * - RDR_r off VDD
     - 2.6 to 3.2
     - 0.2 to 7.7
   * - RDR_r on REFBUS
     - never
     - 0.3 to 7.6
   * - RDR_r to GND (pseudo-flash)
     - 2.7 to 3.1
     - never
   * - PHIR closed
     - 0.0 to 2.4 (S1 at 2.4)
     - as readout
   * - PHIC closed
     - 0.1 to 2.4
     - as readout
   * - PHIK closed
     - 0.1 to 13.0
     - as readout
   * - PHIA closed
     - 2.45 to 20.05
     - as readout
   * - PHIX closed
     - 13.05 to 20.05
     - as readout
   * - PHIN closed
     - 0.0 to 7.5 (S2 at 7.5)
     - as readout
   * - VALID
     - 7.6 to 13.0 (HG) and 13.2 to 18.1 (LG)
     - as readout
   * - GAIN
     - 7.6 to 13.0
     - as readout
   * - REFBUS
     - VREF
     - VREF until 2.45, Tk after it (T0 is VREF)

Each window holds OUT for at least 4.9 us. The HG window is 5.4 us long,
because its first conversion waits 600 ns for the bus to settle at high
gain before 15 more conversions of 300 ns (section 11). No sampling edge
shares a step with a row line, and RST_r leaves VSS a step before it rises
to VDD and returns to VSS a step after it leaves VDD (RST_r is at VLOG for
that step). PHIK closes only once PHIX is open, so C2X never ties VCML to OUT. The diagram below shows a
linear readout row and the first linear test row as the sequencer RTL drives
them in Icarus (``make timing-plot``).

.. image:: timing_linear.png
   :alt: Row timing of a linear readout row and a linear test row

The row driver gives RST its third level through an nMOS switch to VSS
(rowdrv). The VLOG switch is on only while both the VDD and the VSS enables
are low, through a NAND of their shifters' complements, and each switch
gate follows the shifter side that moves last as it turns on, so the three
switches break before they make. At power-up both shifters come up low and
RST sits at VLOG, as before (powerup_cold_low). In the rowline bench RST
reaches VSS 18 ns after its enable at typ, and the current through the VSS
switch and the VDD or VLOG switch at once peaks at 0.4 pA.

10.2 Figures
~~~~~~~~~~~~

The linframe bench runs the column in linear mode, its rows and phase
shifters driven by the sequencer's own transitions (Icarus writes them from
the RTL before the run), over a linear reset pass and the read pass that
follows. Rows 0 to 4 are transistor rows with a dark pixel and pixels at
5, 10, 20 and 40 pA, and each is read at HG and at LG 4 us into its window.
The figures below come from run K (extracted core) unless another source is
named. After the windows moved for the ADC (section 11), linframe was run
again by hand at the three corners with a node shunt (design note 37), and
its figures equal run K's within 0.1 mV and 0.0001 V/V.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typ
     - slow
     - fast
   * - Smallest LG step between neighbours, dark to 40 pA (mV, at least 30)
     - 61.9
     - 60.4
     - 64.0
   * - Smallest HG/LG ratio, 5 to 20 pA (V/V, at least 3.8)
     - 3.9689
     - 3.9714
     - 3.9658
   * - Largest HG/LG ratio, 5 to 20 pA (V/V, at most 4.2)
     - 3.9689
     - 3.9715
     - 3.9659
   * - High-gain windows with GAIN low (at most 0)
     - 0
     - 0
     - 0
   * - LG FPN of a 10 pA pixel, 40 samples (mV, at most 2)
     - 0.500
     - not run
     - not run
   * - HG FPN of the same pixel over 4, 40 samples (mV, at most 2)
     - 0.498
     - not run
     - not run
   * - LG FPN of the same pixel, 120 samples, make linfpn-many (mV)
     - 0.428
     - 0.405
     - 0.456
   * - HG FPN over 4, 120 samples, make linfpn-many (mV)
     - 0.447
     - 0.424
     - 0.477
   * - Linear test pass, HG gain (V/V, 2.8 to 3.8)
     - 3.370
     - 3.362
     - 3.375
   * - Linear test pass, LG gain (V/V, 0.7 to 0.95)
     - 0.851
     - 0.846
     - 0.823
   * - Model's HG/LG ratio against the transistors' (%, at most 2)
     - 0.69
     - 0.63
     - 0.77

``make linfpn-many`` ran all 360 runs (seeds 1 to 120 at each corner) by
hand after the windows moved for the ADC, with no stall, and wrote
doc/results_linfpn_many.rst. The 40 seeds of CI read 17 % and 11 % above
the 120 at typ, within two standard errors of a 40-sample sigma.

The 40 pA pixel drives HG below the stage's output range (its HG reading
clips near 0.26 V), so the ratio is taken over the 5, 10 and 20 pA pixels.
The ratio sits 0.8 % below 4 on the extracted stage, because the floating
C1 plate couples to yh and yx (design note 31). In the linear test pass HG
reads 3.37 V/V and LG 0.851 V/V at typ, the test-mode gain of section 9
times 4 and times 1.

10.3 Saturated pixel
~~~~~~~~~~~~~~~~~~~~

A pixel that integrates more than its swing falls toward 0 V, where its
photodiode junction and M1 (gate at VSS, drain at VDD) clamp it a few tenths
of a volt below ground. Its own reading clips at LG, and at HG from about
0.4 V of sense-node swing. The next row reads as if it were not there:
an unselected pixel reaches the column only through its select switch,
whose gate is at VSS, and the saturated node is reset by the next
pseudo-flash and soft reset like any other. While a row is flashed between
S1 and S2, OUT at HG runs to the supply and X moves between 0.53 V and
1.15 V, so no switch junction conducts and LG is read from the intact
charge (dsstage, by hand on the working tree: the LG reading moves by
0.001 mV at typ and slow and 0.034 mV at fast).

10.4 Noise and SNR
~~~~~~~~~~~~~~~~~~

The noise bench estimates the linear mode's read noise from .noise of the
amplify states at HG and LG plus the sampled kT/C terms, referred to the
sense node. S2 reads the pixel's own reset level, so REFBUS plays no part.
The two soft resets add kT/2C each on the sense node, given apart. ngspice
has no periodic noise analysis, so these figures are estimates.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typ
     - slow
     - fast
   * - HG read noise at the sense node, 85 C (uV rms, at most 500)
     - 240
     - 209
     - 265
   * - LG read noise at the sense node, 85 C (uV rms, at most 500)
     - 285
     - 247
     - 316

HG gains little at the sense node over LG, because the follower's noise and
the pixel's flicker are raised by the stage's gain too. HG lifts a dark
pixel above the noise of what follows the stage (an ADC's quantisation and
buffer), which the model does not yet hold. The SNR plot of section 8 shows
both gains beside lin-log from the model, up to the clipping of HG and the
full scale of LG. The model gives a dynamic range in linear mode of 68.0,
65.9 and 69.1 dB (typ, slow, fast, run K's model bench parameters).

10.5 Tester procedure for both gains
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With MODE and LIN both high, START opens a linear test pass of four rows.
Row k holds its pixel's RST at VDD and RDR on REFBUS, which carries VREF
until PHIA closes and Tk after it (T0 is VREF itself), so S1 reads VREF and
S2 reads Tk, and

.. code-block:: text

   OUT_HG,k = VCML + offset_HG + G_HG (VREF - Tk)
   OUT_LG,k = VCML + offset_LG + G_LG (VREF - Tk)

The zero-difference row (k = 0) gives each offset directly, so the ladder
needs no finer taps: HG is fitted on the levels within 0.35 V of VREF, which
are T0 and T1 at every supply and T2 below about 3.4 V, and LG on all four.
The tester runs the steps of section 9 with LIN high beside MODE, samples
OUT in both windows of each of the four rows (for example 4 us after each
rise of VALID, GAIN high in the first), and fits both gains:

.. code-block:: text

   python3 -m dumrdr.tester --linear POINTS [--vcml 2.2]

POINTS holds one line a row, ``S1 S2 OUT_HG OUT_LG`` in volts, with S1 and
S2 the levels the ladder gives (VREF and Tk). The script prints
linear_gain_hg, linear_gain_lg, their offsets and their ratio, and exits with
a message on a missing or garbled file or fewer than two HG levels. The
testmode bench writes this file from its linear pass at every corner, and
the rows testmode_linear_hg (2.8 to 3.8 V/V) and testmode_linear_lg
(0.7 to 0.95 V/V) hold the fit.

11. Shared ADC and readout path
-------------------------------

Sixteen columns share one 10-bit SAR ADC. The column multiplexer (colmux)
puts each column's OUT on one of two buses, BUSE for even and BUSO for odd
columns, through a transmission gate at 3.3 V, and a second pair of gates
hands one bus to the input buffer (adcbuf). The buffer is a class-AB
follower with complementary input pairs over 0.8 V to 2.4 V, and it drives
the bottom plates of the DAC (adcdac) while they sample. The DAC is a binary
array of 1,024 cap_cmim units of 1.3 um by 1.3 um (2.8 pF), sampled on its
bottom plates with the top plate at VCMADC and parked at VCMADC after each
conversion, so that the buffer sees at most half the range as a step. The
comparator (adccomp) is a static preamplifier and a latch at 3.3 V whose
decision is held at VDDD. The SAR register and the column scan are part of
the digital block (rtl/sar.sv in rtl/sequencer.sv), clocked at 40 MHz, and
the row logic moves on every fourth clock, so the row timing of sections 5
and 10 is unchanged. One LSB is (ADCREFP - ADCREFN)/1024 = 1.5625 mV.

11.1 Ports
~~~~~~~~~~

The readout path (levels/readout.sp) has the ports below. Controls and Q
are at VDDD, and each block shifts its own controls to 3.3 V.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Port
     - Function
   * - OUT0 to OUT15
     - column outputs
   * - SEL0 to SEL15
     - column k onto its bus
   * - EVEN, ODD
     - BUSE or BUSO to the buffer
   * - ON
     - buffer and comparator powered, from 50 ns before a window
   * - SAMP, PARK
     - bottom plates on the buffer, or on VCMADC
   * - B0 to B9
     - bottom plate of bit k on ADCREFP (high) or ADCREFN
   * - CLKC, Q
     - comparator clock, and its held decision (high when the trial is above the input)
   * - ADCREFP, ADCREFN, VCMADC
     - references, 2.4 V, 0.8 V and 1.6 V
   * - IBADC
     - 5 uA bias current into the buffer

The digital block adds DOUT[9:0], DVALID, COLIDX[3:0] and GAIN at VDDD.
DVALID is high for one clock with each code, and GAIN is high for every
code of an HG window.

11.2 Conversion timing
~~~~~~~~~~~~~~~~~~~~~~

A conversion is 12 clocks of 25 ns: the sample, ten bits and the hand-over.
Its MSB edge is E_k = W + LEAD + 0.3 us k for column k, and the selects
move on falling clock edges, 12.5 ns off every sampling edge. Column k is
connected 562.5 ns before E_k (at most 12.5 ns after the window opens) and
released 12.5 ns after it, so the columns of one bus have a dead clock
between them. The windows are given below in microseconds from the row's
start.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Window
     - W
     - LEAD
     - Samples end (E_0 to E_15)
   * - lin-log row
     - 5.0
     - 0.3
     - 5.3 to 9.8
   * - linear row, HG
     - 7.6
     - 0.6
     - 8.2 to 12.7
   * - linear row, LG
     - 13.2
     - 0.3
     - 13.5 to 18.0

The last code of a lin-log row is handed over at 10.075 us, in the next
row, from the charge the DAC holds.

11.3 Figures
~~~~~~~~~~~~

The block figures below come from each block's bench at schematic, by hand
in the working tree before the landing run, and CI runs the same benches.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typ
     - slow
     - fast
     - limit
   * - bottom plates settled at the end of SAMP (adcfront), mV
     - 0.263
     - 0.231
     - 0.289
     - 0.6
   * - buffer's static transfer off its line (adcfront), mV
     - 0.057
     - 0.060
     - 0.184
     - 0.4
   * - buffer's loop phase margin (stability), deg
     - 68.7
     - 78.9
     - 65.2
     - 60
   * - buffer supply while on, uA
     - 252
     - 232
     - 269
     -
   * - bit weight against the bits below (adcdac), LSB
     - 0.017
     - 0.0065
     - 0.018
     - 0.5
   * - TOP settled after a bit edge (adcdac), ns
     - 5.35
     - 6.12
     - 5.33
     - 11.5
   * - comparator delay at 0.8 mV (adccomp), ns
     - 1.77
     - 2.44
     - 1.47
     - 10
   * - comparator input noise (adccomp), uV rms
     - 449
     - 432
     - 459
     -

The comparator's offset sigma is 4.0 mV over 20 fixed seeds at typ, a
common offset that the tester removes. The DAC's settling and power-up
figures are now printed by their own decks (adcdacsettle and adcdacup),
whose figures equal the single deck's within 0.1 ns and 0.01 uA.

The adc bench converts 16 levels from 0.851 V to 2.3615 V through the whole
path, the columns being Thevenin sources that the heldcolumn bench shows
equal to a held column OTA (design note 36). The figures below were run by
hand with ``make adc`` at schematic before the landing run, which runs the
same bench, and the model's figures come from the bench's post. The CPU
time is that of one run of all 16 levels. The bench now runs as four runs
side by side, each on a share of the levels (design note 40), whose codes
and sampled levels equal run O's at typ, slow and fast, in 23 to 25 minutes
of wall time and 84 to 93 CPU-minutes a corner beside other runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ
     - slow
     - fast
   * - largest code off the best line (adc_typ, adc), LSB, at most 1
     - 0.49
     - 0.49
     - 0.29
   * - gain error, %
     - +0.030
     - +0.030
     - +0.072
   * - offset at 0.8 V, LSB
     - +9.7
     - +6.7
     - +13.1
   * - sampled AIN, held OTA against its source (heldcolumn), uV, at most 156
     - 25
     - 61
     - 83
   * - model's codes against the transistors', mean removed (adc_model), LSB, at most 1.5
     - 0.75
     - 0.88
     - 0.94
   * - mean of the transistors' codes less the model's, LSB
     - 10.3
     - 7.1
     - 13.9
   * - CPU time of one run, minutes
     - 36.5
     - 40.2
     - 40.8

The codes at typ are 42, 107, 171, 236, 300, 365, 429, 494, 558, 623, 687,
752, 816, 880, 945 and 1009, each 3 lower at slow and 4 higher at fast. The
offset is common to the ADC's 16 columns and leaves the model, which lacks
the top-plate switch's charge injection (design note 38).

11.4 Model
~~~~~~~~~~

The model (dumrdr/adcmodel.py) reads the array from cells/adcdac.sp, draws
each unit with the kit's cap_cmim coefficient (0.77 % a unit) over 40 fixed
seeds, takes the buffer's static transfer, the comparator's offset and
noise and the array's top-plate attenuation from block runs at the corner,
and finds every code's transition from a fine ramp. The figures below come
from the adc bench's post at each corner, run by hand as above.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ
     - slow
     - fast
   * - worst DNL over every code, 40 seeds (adc_model_dnl), LSB, at most 1
     - 0.84
     - 0.88
     - 0.88
   * - worst INL over every code, 40 seeds (adc_model_inl), LSB, at most 1
     - 0.48
     - 0.49
     - 0.48
   * - ENOB, median of 40 seeds, bits
     - 9.44
     - 9.47
     - 9.43
   * - comparator noise, LSB rms
     - 0.29
     - 0.28
     - 0.29
   * - buffer and comparator, mean over a lin-log row, uW
     - 572
     - 454
     - 732

The ENOB is held down by the comparator's noise. The array's drivers and
references are left to the adc bench. ``make adc-curves`` draws the figure
below from the bench's runs: DNL and INL of three seeds at typ, and the 16
codes of the transistors and of the model, each off its best line.

.. image:: adc_linearity.png

12. What stays open
-------------------

Every row of the column's lin-log operation and of its dual-gain linear mode
is built and met in run K. The ADC's blocks and the conversion through the
whole readout path are built and their rows met at schematic (section 11),
at a CI time above the plan's bar. signoff/pending lists the CI time, the
16-column slice that comes next, the column strip and the rest of the IP
drawn, and the stall of the fpn bench in a few of the 360 runs of make
fpn-many. The points below are not covered by a row, or are covered with a
caveat.

- Read noise is an estimate from .noise of each sampling phase plus the
  sampled kT/C terms, because ngspice has no periodic noise analysis and its
  devices are silent in a transient. The SNR curve of section 8 comes from
  the model alone.
- The model's logarithmic slope agrees with the transistors' DC slope over
  10 pA to 100 nA. Its corrected logarithmic FPN is +12.1% off the
  120-sample figure at typ (section 7), and the locked 40 seeds read low.
- The routed sequencer's metal and fill density rules are left to the
  chip's fill and are not counted in flow_violations. Its port budgets
  (20 ns in, 20 ns out, 30 fF a pin) are the flow's assumptions, not figures
  measured on the analog rows.
- The OTA's margin at the crossed corners of the design review (run X2,
  60.7 deg to 62.0 deg) comes from the stage's schematic, which lacks the
  capacitance of the drawn stage on OUT. The column's own runs use the
  extracted stage.
- The bus settling and the output range of section 6 come from a bench
  bus behind one transmission gate, and the ADC blocks of section 11 from
  their own benches. The adc bench's columns are sources shown equal to a
  held OTA, not 16 transistor columns.
- The ADC's offset of 7 to 14 LSB is left out of its model (design note
  38).
- The linear mode's read noise is an estimate from .noise as above, and its
  SNR curves come from the model alone. The model leaves out what follows
  the stage (an ADC's quantisation and buffer), against which HG is meant.
- The linframe, linfpn and testmode benches replay the sequencer's
  transitions instead of co-simulating it, and tie the idle rows at their
  idle levels (design notes 30 and 40). The frame bench co-simulates the
  sequencer.
- The extracted stage's HG/LG ratio is 0.8 % below the capacitor ratio,
  from the C1 plate's coupling to C2's plates (design note 31).


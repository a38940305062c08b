Design review
=============

1. Review of the plan
---------------------

The plan was reviewed once before any design work by reviewers who had no part
in it and read only the specification and the plan. They worked cases by hand
with the kit's model files. Their nine findings were folded into the plan
before the first cut. A second review of the plan, again by reading only,
added four cases (R2-1 to R2-4). The table below gives each case, its
severity, the fix and the run that covers it, with the figure that run gave
on the code as it is now. The runs are named in section 7. In runs A, B and
C the pixel, the sink and the sampling stage are simulated from their
extracted layouts and every other block from its schematic, which signoff
labels schematic because not every block is drawn. Run X is schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 28 31

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - DR-1
     - Samples taken on the clock edge that moves the row lines, so a 1 ns
       skew between level shifters lets COL move 4 mV before S2 closes.
     - serious
     - Every sample is taken one clock before the row lines move, and the
       reset-drain switches break before they make.
     - The sequencer's transitions from Icarus (``make rtl``): PHIR and PHIC
       open at 2.4 us, PHIN at 4.9 us, RST and RDR leave VDD at 2.5 us, RDR
       leaves REFBUS at 5.0 us. The drain enables are one-hot with a dead
       clock between them (CR review, section 3). The sequencer's own
       testbench checks that no sample shares an edge with a row line, run
       H: 0 failures (logic_bench), and the planted fault
       sample_on_row_edge is caught with 830 failures.
   * - DR-2
     - Test mode kept RDR at VDD until 2.5 us, so every test step
       soft-reset SN to the same level and the fitted gain was zero.
     - serious
     - RDR is on REFBUS from 0.0 us of a test row, REFBUS carries Tk until
       2.45 us and VREF after it.
     - testmode on the sequencer's own test pass, with the tester script,
       run H: gain 0.848 (typ), 0.842 (slow), 0.853 (fast).
   * - DR-3
     - COL at S2 fell under the sink's range at slow, so the follower ran at
       two currents between the samples.
     - serious
     - VREF 1.4 V, T1 to T3 at 0.47, 0.52 and 0.57 of VDD, VLOG = VDD - 0.5 V,
       a sink saturated down to 0.2 V at slow.
     - Headroom above the sink's compliance at slow in the frame bench, run
       A: 299 mV at S1 and 243 mV at S2 (the least over the five rows).
   * - DR-4
     - A 1.5 V column step cannot be formed from normal SN levels at slow
       and typical.
     - serious
     - The settle bench drives SN through the photodiode node from 10 k
       between two levels found at each corner for exactly 1.5 V on COL,
       prints both, and the settling script fails any step that is not
       1.5 V within 2 mV.
     - settle, run A, worst of -40 C and 85 C: 0.565 us (typ),
       0.581 us (slow), 0.550 us (fast).
   * - DR-5
     - The noise budget under-counted the sampling stage (260 uV against
       about 330 uV).
     - minor
     - Budget corrected.
     - noise at 85 C, run A: 272 uV (typ), 270 uV
       (slow), 276 uV (fast), against 500 uV.
   * - DR-6
     - Linear FPN budget left out the select drop and the buffer's load
       mirror.
     - minor
     - See DR-15, which recomputes the budget.
     - fpn, 40 samples, run C: 1.25 mV (typ), 1.18 mV
       (slow), 1.34 mV (fast).
   * - DR-7
     - One FPN run with every row driver as transistors took 120 s to 240 s.
     - minor
     - Two read rows as transistors, fourteen tied.
     - See DR-14.
   * - DR-8
     - Level shifters with a random power-up state could short VDD through
       the row switches.
     - minor
     - Every level shifter powers up with OUT low, which leaves RDR on VDD.
       Each reset-drain switch is a stack gated by the other enables, so no
       state of the enables closes two switches (CR-1).
     - Block bench ``powerup`` (rows.sp, VDDD held at 0 V), crossings run X:
       no row in a wrong state at any of the four crossings, and the project
       row powerup_cold_low at 3.0 V and -40 C at every corner.
   * - DR-9
     - Sense-node slope and soft-reset level misstated, so the margin at
       slow was overstated.
     - minor
     - Section 4 corrected; the follower gain must stay above 0.65 at slow.
     - transfer, run A: 38.98 mV/dec smallest slope at slow.
   * - R2-1
     - With M3 in M2's drain an unselected follower's channel stays on to
       COL, so the column's swing couples into SN of the next row.
     - serious (held)
     - M3 sits between M2's source and COL, 12 um wide so its drop barely
       changes between the samples.
     - Project rows coupling_1n and coupling_100p, run A:
       0.000, 0.000, 0.000 mV and
       0.096, 0.253, 0.170 mV
       (typ, slow, fast).
   * - R2-2
     - START reads pixels whose integration time is undefined or that were
       never reset.
     - serious (held)
     - START runs a reset-only pass of 16 rows, then the readout frame, and
       frames follow back to back while START is held. VALID flags OUT only
       in readout frames.
     - frame and fpn read the frame after the reset pass (run A).
   * - R2-3
     - The OTA's stability was not judged in hold, its fastest loop.
     - moderate (held)
     - The stability bench judges reset, amplify and hold, each at OUT loads
       of 30 fF, 0.15 pF, 0.5 pF and 1 pF, and reports the worst (DR-21).
     - stability, run I: 72.3, 71.5 and 73.2 deg (typ, slow, fast), worst of every
       state and load.
   * - R2-4
     - No run judges the drawn core after extraction.
     - serious (held)
     - The pixel, the sink and the sampling stage are drawn, each with a
       configuration of kind analog, and the column runs on their
       extracted netlists.
     - Run A: signoff/pixel.toml, colload.toml and dssample.toml with zero
       DRC errors, an LVS match and their rows met (section 7).

2. Review of the first cut
--------------------------

The first cut was reviewed by reading its code and rerunning its benches
(DR-10 to DR-18). Each finding is listed below with its fix and the run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 28 31

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - DR-10
     - Selecting a row took its follower's channel charge off SN, and a
       100 pA pixel in its log region had restored only to 25 mV below its
       level at S1, so the 100 pA to 1 nA step read 29.3 mV at typ and
       24.2 mV at slow.
     - serious
     - The next row is selected one clock after S2 of the row before, 7.3 us
       before its own S1 instead of 2.4 us, and the follower is 1 um /
       0.45 um instead of 4 um / 0.6 um (design note 17). Reviewed before it
       was built as part of the change in section 3.
     - SN residual at S1 of a 100 pA pixel, block bench ``coupling``
       (``select_residual_100p_mv``) on 6157e4f: 4.1 mV (typ), 2.8 mV
       (slow), 5.7 mV (fast). frame, run F: 47.8 mV (typ), 37.3 mV
       (slow), 57.4 mV (fast), against 30 mV (run A with the analog clock:
       47.7, 37.4 and 57.4 mV). The aim of 36 mV at slow, a 20% margin, is
       met.
   * - DR-11
     - The frame bench took 72 to 90 minutes a corner, and CI 95 minutes.
     - serious
     - The reset-drain switch is four stacks driven straight from the row's
       level shifters (58 devices a row before, 9 now), with break-before-make
       from the sequencer's dead clocks. The column's phases rest outside
       readout rows. The bench sets a relative tolerance of 1e-3 for itself
       (design note 21). CLK is a digital node driven by a digital clock, the
       deck keeps the configured trtol of 5 that ngspice lowers to 1 beside
       XSPICE devices, and the sequencer's outputs follow their clock edge by
       10 ns, the deck's largest step, so that d_cosim never cuts a step back
       (design note 24).
     - frame, one corner on one core with the sequencer co-simulated: 8.8
       minutes a corner in run F (three corners side by side). The analog
       clock of runs A and B took 22.8 minutes at typ (run T0) and 35 to 39
       minutes on a machine running about eleven simulations. Before these
       changes the frame took 72 to 90 minutes and CI 95.
   * - DR-12
     - The noise bench took REFBUS noise as a fixed 80 uV and pixel reset
       noise from a fixed 25 fF.
     - moderate
     - REFBUS noise comes from .noise of the reset-drain buffer through a
       closed switch onto a 4 pF row line, M1 in triode and SN, weighted by
       the follower's response and integrated. SN's capacitance comes from
       an AC probe after a soft reset.
     - noise at 85 C, run A: read noise 272, 270 and 276 uV, REFBUS term
       64.1, 65.7 and 65.2 uV, SN 21.9, 22.5 and 21.3 fF, pixel reset noise
       404, 395 and 412 uV (typ, slow, fast, extracted pixel).
   * - DR-13
     - No run showed that the lag bench can see lag.
     - moderate
     - The three runs of the review were repeated on the project's code, a
       10 pA pixel after the 100 nA frame at typ, with the sequencer patched
       in a copy (``tests/faults/lag_no_flash.patch``,
       ``tests/faults/lag_soft_only.patch``). In this sequence the
       pseudo-flash is the second of two hard resets: RDR at VREF with RST at
       VDD already forces SN to 1.4 V.
     - Schematic core, typ: 0.000 mV as designed, 0.000 mV without the
       pseudo-flash, 13.93 mV with neither the reference set nor the
       pseudo-flash (a plain soft reset), 12.95 mV for the last on the
       extracted core.
   * - DR-14
     - One fpn run took 105 s against 60 s.
     - minor
     - The leaner row circuits, and the column's phases at rest through the
       reset pass (design note 18).
     - One fpn run: 50 s at typ (the median of run C's 40 samples, with
       six other simulations on the machine).
   * - DR-15
     - Linear FPN was 1.43 to 1.68 mV, with no margin at fast, and the
       capacitor ratio was missing from its budget.
     - moderate
     - The C1/C2 units are 333 um2 (0.5 pF) instead of 166 um2, the
       reset-drain buffer's input pair 400 um2 and its mirror 200 um2
       instead of 100 um2 each. The budget is recomputed in section 5.
     - fpn, 40 samples, run C: 1.25 mV (typ), 1.18 mV (slow), 1.34 mV
       (fast), against the 1.6 mV aim.
   * - DR-16
     - The locked lag row at 1 nA cannot fail, since the log region erases
       any history.
     - moderate
     - A row of the project's own, lag_dim, reads a 10 pA pixel after a
       100 nA frame against its steady value, within 1 mV.
     - lagdim, run A: 0.000 mV at every corner. The plain soft reset of
       DR-13 fails it with 12.95 mV.
   * - DR-17
     - VALID fell on the edge that resets OUT.
     - minor
     - VALID ends one clock before PHIR closes.
     - frame prints OUT at VALID's fall against OUT 4 us after VALID rises:
       at most 0.005 mV over the five rows at every corner (run A).
   * - DR-18
     - The README and the review table contradicted their own figures.
     - minor
     - Every figure names its run on the committed code.
     - This table and the README's results, from runs A, B, C and X.

3. Review of the change to the architecture
-------------------------------------------

The repairs of DR-10, DR-11, DR-15 and DR-17 change the row timing and two
cells of the plan, so the change was read by one reviewer who had no part in
it, with the specification, the plan and the built change. The reviewer
worked the logic's sequences in Icarus (START pulsed, held for three frames,
dropped at each tick from 40 to 62 of row 15, pulsed inside a readout pass,
reset in mid-frame) and ran short schematic benches. Four faults were shown,
and each is mended.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - With the interlock gone, flip-flops that wake in any state before
       RST_N closed the VDD and ground switches of a row at once: 1.78 mA at
       typ, up to 35 mA for 16 rows at fast.
     - moderate
     - Each switch is a series stack gated by all the enables that must be
       low for it (VDD by OFF, REF and FLASH; ground by FLASH and not REF;
       REFBUS by REF and not FLASH), so no state closes two.
     - ``rowline`` with OFF held low and REF and FLASH both high for 0.4 us
       at fast: RDR holds at 1.40 V and at most 0.12 pC flows through two
       switches at once, against 700 pC for the short.
   * - CR-2
     - The frame bench still made about 372 points a microsecond, about
       41 minutes a corner.
     - moderate
     - A digital clock into the co-simulated sequencer, the configured
       trtol kept, and a 10 ns output delay (design note 24).
     - DR-11, run F: 8.8 minutes a corner.
   * - CR-3
     - In the reset pass no row is selected, so COL is at 0 V when row 0 is
       selected, and row 0 of the first frame read 3 mV off its later
       value in the linear region at slow.
     - minor
     - The last row of the reset pass is selected for ticks 0 to 49, as a
       readout row is.
     - The sequencer's transitions (``make rtl``).
   * - CR-4
     - When a readout pass ends, PHIR and PHIC closed on the same edge and
       PHIA opened half a clock later, tying OUT to VCM through C2's
       switches for 50 ns.
     - minor
     - Outside readout rows PHIC closes only once PHIA is open.
     - The sequencer's transitions (``make rtl``).

The cases that held include: never two drain enables on and always a dead
clock between them; no sampling edge on a row-line edge; every row selected
73 clocks before its S1 and integrating for 152.9 us, row 0 of the first
frame included; RDR floating only 100 ns at a time; RDR settling on REFBUS
within 1 mV in 0.05 us at slow; the held OUT unmoved by the next row's level
on COL; the buffer's phase margin of 67.9 deg at ff, 3.0 V, -40 C.

The digital clock and the sequencer's 10 ns output delay (design note 24)
were read by one reviewer after they were built and before they landed. The
reviewer ran the sequencer alone in ngspice with the old pulse clock and with
the new clock and delay: every traced output made the same transitions 6.9 ns
later, so the dead clocks, VALID's end and the read times taken from VALID
hold, and START still gives one reset pass and then the readout frame. No
other bench, script or planted fault instantiates the column with a clock.
The faults found were in the documents (stale clock text in the README and in
DR-11, the port table stating the delay as a property of the IP, and the
place of the time reversals in design note 24), and each is mended.

4. Review of the additions and of the built column
--------------------------------------------------

The plan of the additions (dual-gain linear mode, shared ADC, 16-column
slice) was reviewed once by one reviewer who had no part in it and read only
the specification and the plan, with the built column for reference
(DR-19 to DR-23). The column as built in run H was then read by one reviewer
who ran two short benches (DR-24 to DR-27). Each finding is listed below with
its fix and the run that covers it. A case whose part is not built yet is
held by the plan and stands in signoff/pending under the part's key.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 28 31

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - DR-19
     - A linear test row that reads Tk for S1 and VREF for S2 drives LG and
       HG above the ADC's 2.4 V top at every supply, so the three-point fit
       fails.
     - serious
     - A linear test row reads VREF for S1 and Tk for S2, and HG is fitted
       only on levels within 0.35 V of VREF. The pass reads four rows, the
       first with VREF for both samples (T0), which gives each offset
       directly, so T0 and T1 serve HG at every supply and no finer tap is
       added (datasheet section 10.5).
     - testmode, linear pass, run K: HG 3.370, 3.362, 3.375 V/V and LG 0.851, 0.846, 0.823 V/V
       (typ, slow, fast) through the tester script, rows
       testmode_linear_hg and testmode_linear_lg.
   * - DR-20
     - The column multiplexer put OUT_0 on its bus on the edge on which
       PHIN opens, leaving up to 75 mV in OUT_0.
     - serious
     - No column reaches a bus before the clock after S2, and the slice
       bench compares each code with OUT before the multiplexer first
       connects it.
     - The logic bench's model checks at every window that no select or
       bus pair moves with a sampling edge or SAMP and that no column is
       connected before the clock after S2 (0 failures over 266 windows);
       the planted fault select_overlap is caught. Selects move on falling
       edges, 12.5 ns off every sampling edge. The slice bench is not built
       yet (pending ``slice-16``).
   * - DR-21
     - The OTA's hold loop kept 42 deg to 44 deg at 30 fF on OUT and 50 deg
       to 53 deg at 0.15 pF, and restoring 0.5 pF on OUT slowed a bus in HG
       to 552 ns.
     - serious
     - A faster non-dominant pole at equal current: a short input pair and
       a small output mirror (design note 27). Even and odd columns will
       use their own bus.
     - stability over reset, amplify and hold, lin-log and linear (HG and
       LG), at 30 fF, 0.15 pF, 0.5 pF and 1 pF, run K: 74.3, 73.6, 74.6 deg (typ,
       slow, fast), and 73.7, 73.6, 73.8 deg at -40 C (ota_stability_cold).
       otasettle, run K: a 0.15 pF bus from 0.6 V away settles to 0.6 mV in
       50, 48, 51 ns at gain 1 and 539, 512, 547 ns in the stage's HG state
       (design note 33). The slice bench is not built yet.
   * - DR-22
     - A 2 pF DAC has units below the kit's MIM rules, and its buffer took
       the power budget.
     - serious
     - A DAC of about 2.7 pF with its bottom plates reset to VCMADC, adcbuf
       and the comparator powered down outside the conversion windows.
     - adcdac: 1,024 units of 1.69 um2 (0.77 % a unit, 2.8 pF), parked at
       VCMADC, bit weights within 0.018 LSB. adcfront: the bottom plates
       settle to 0.26, 0.23, 0.29 mV in one 25 ns sample (typ, slow, fast)
       with adcbuf at 252, 232, 269 uA while on and 0.02 uA off. Model over
       40 seeds: worst DNL 0.84, 0.88, 0.88 LSB and worst INL 0.48, 0.49,
       0.48 LSB. adc bench by hand (make adc, schematic): 16 codes within
       0.49, 0.49, 0.29 LSB of their best line (rows adc_typ and adc), and
       in CI since, at 36 to 41 CPU-minutes a corner (design note 36).
   * - DR-23
     - CI closed its budget only by cutting the 40-sample FPN rows.
     - serious
     - Every fpn run stays. One fpn run is cheaper (design note 29), and
       linframe and linfpn replay the sequencer's transitions.
     - CI log of run K: 51.9 minutes on 8 cores and 358
       CPU-minutes with all 120 fpn runs, linframe at 8.9 CPU-minutes
       for its three corners and linfpn at 74.8 for its 40 samples. This
       misses the 40 minutes and 290 CPU-minutes that the linear mode was
       to keep, because the solver settings that end the idle-junction
       stalls (design note 30) made fpn and linfpn runs 50 % and 40 %
       dearer; it stands in signoff/pending as ci-time.
   * - DR-24
     - The test-mode gain row fitted OUT against RDR as measured, so a drift
       of the ladder or of the buffer never reached it.
     - minor
     - The testmode bench also prints the tester's own fit against the
       ladder taps of the forced VDD, held by the project rows
       testmode_ladder_gain and testmode_ladder_agreement.
     - testmode, run I: 0.848, 0.842 and 0.854 (typ, slow, fast), within
       0.04 % of the measured-level fit. Crossings run X2: within
       0.22 % at every crossing.
   * - DR-25
     - At ff, 3.6 V and -40 C the OTA kept 64.9 deg and the buffer 68.0 deg,
       below every corner, and the crossings ran ff cold only at 3.0 V.
     - minor
     - The crossings add ff at 3.6 V and -40 C (fast_cold_high) for the
       stability bench and the test pass, and the rows ota_stability_cold
       and driver_stability_cold hold every corner at -40 C in CI.
     - Run I at fast and -40 C: OTA 72.4 deg, buffer
       68.0 deg. Run X2 (schematic stage): OTA 60.7 deg, buffer
       68.0 deg (section 6).
   * - DR-26
     - This table still said that the sequencer had no bench and no test
       mode, and the README that VALID rose only in readout rows.
     - minor
     - The texts are brought up to date.
     - DR-1 and DR-2 above, and README section 2.
   * - DR-27
     - The locked FPN figures came from a low draw, and the model read the
       linear FPN about 17 % low and the uncorrected FPN about 13 % low.
     - minor
     - ``make fpn-many`` runs 120 fixed seeds a corner outside CI, and the
       model gains the length spread of the pixel follower (design note
       28).
     - Run M (120 samples) against the model, corrected linear and
       uncorrected: -3.4% to +0.1% and -6.0% to -3.8% (datasheet section 7).
   * - DR-28
     - With a ladder tap selected the buffer keeps 44 to 50 deg, unseen with
       TEN low.
     - serious
     - The loop is broken at FB with VREF, T1 and T3, and 4 pF from the
       buffer's input to VDD holds a tap at the crossover.
     - stability at typ: 70.3 deg on a tap, 69.6 deg on VREF (note 39).
   * - DR-29
     - The datasheet gave CLK as 10 MHz and no node or load for read noise.
     - minor
     - Timing in 100 ns steps of a 40 MHz CLK, read noise at OUT with 1 pF.
     - Datasheet sections 3, 5, 6, 9 and 10.
   * - DR-30
     - The plan gave the adc bench 5 CPU-minutes a corner; one run took 80
       minutes and CI 142.
     - serious
     - adc and adcdac run as four runs side by side, stability one
       amplifier at a time, testmode replayed.
     - Run P and design note 40; ci-time stays pending.

5. Linear FPN budget
--------------------

The corrected output of a linear pixel carries a pedestal, S1 minus S2, of
0.44 V at slow, 0.74 V at typ and 1.07 V at fast at OUT. Every term of the
budget below was read from 40-sample fpn runs at fast on the schematic core
and from 20-sample mismatch runs of the block benches, with the design before
the capacitor change (build/exp runs on 209b616 and its successors, not
committed).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Term
     - At OUT, fast
     - How it was found
   * - C1/C2 ratio on the pedestal, 166 um2 units
     - 1.22 mV
     - ``dsstage`` gain, 20 samples: 0.114% sigma
   * - the same, 333 um2 units
     - 0.53 mV
     - ``dsstage`` gain, 20 samples: 0.050% sigma
   * - Common to both pixels of a column, 166 um2 units
     - 1.0 mV
     - covariance of the linear and log outputs, 40 samples
   * - Each pixel's own (M1, select kick)
     - 0.71 mV
     - the rest of the linear variance, 40 samples
   * - Linear FPN, 166 um2 units
     - 1.41 mV
     - fpn, 40 samples, schematic

With the 333 um2 units the budget gives about 0.9 mV at fast, and run C gives
1.34 mV.

6. Crossings
------------

Each block's shortest bench and the whole column's test pass ran once at
the four crossings that the ranges allow (run X2, ``make crossings``): ss MOS
at 3.0 V and 85 C (slow_hot), ff MOS at 3.0 V and -40 C (fast_cold_low), and
tt MOS at 3.3 V and 27 C with resistors and capacitors at wcs and at bcs. The
loops and the test pass also ran at ff, 3.6 V and -40 C (fast_cold_high), the
crossing of DR-25. The crossings configuration (``benches/crossings.toml``)
simulates every block from its schematic, the sampling stage included. The
table gives the figures against the limits that the column's rows set, held
by rows of that configuration's own.

With the dual-gain linear mode the stage, the row driver and the OTA's new
states ran again at the crossings (run X3: dsstage, stability, rowline and
powerup at the four crossings, and stability at fast_cold_high). The OTA
kept 63.3 deg to 64.8 deg over every lin-log and linear state and load
(63.3 deg at fast_cold_high), the reset-drain buffer 67.95 deg to 73.6 deg,
no row left its idle level at power-up, and the schematic stage's HG/LG
ratio was 3.998 at every crossing. The column's test pass, its linear pass
included, was not run at the crossings in X3, so its crossing figures below
are those of run X2, before the linear mode. The table below is run X2's.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 12 11 11 13

   * - Figure
     - Limit
     - slow_hot
     - fast_cold_low
     - passives_wcs
     - passives_bcs
     - fast_cold_high
   * - transfer slope, smallest (mV/dec)
     - at least 30
     - 57.6
     - 39.4
     - 50.6
     - 50.6
     - not run
   * - settling of a 1.5 V column step (us)
     - at most 2
     - 0.575
     - 0.495
     - 0.545
     - 0.524
     - not run
   * - driver phase margin (deg)
     - at least 60
     - 73.5
     - 68.0
     - 73.6
     - 68.4
     - 68.0
   * - OTA phase margin (deg)
     - at least 60
     - 62.0
     - 60.7
     - 61.5
     - 61.6
     - 60.7
   * - rows in a wrong state at power-up
     - 0
     - 0
     - 0
     - 0
     - 0
     - not run
   * - coupling into a 1 nA pixel (mV)
     - at most 1
     - 0.001
     - 0.000
     - 0.000
     - 0.000
     - not run
   * - coupling into a 100 pA pixel (mV)
     - at most 1
     - 0.050
     - 0.291
     - 0.080
     - 0.080
     - not run
   * - select residual at S1, 100 pA (mV, printed)
     -
     - 5.76
     - 2.59
     - 4.09
     - 4.09
     - not run
   * - sampling-stage gain (dsstage, printed)
     -
     - 0.9996
     - 0.9996
     - 0.9996
     - 0.9996
     - not run
   * - test-mode gain, measured levels (V/V)
     - 0.7 to 0.95
     - 0.832
     - 0.851
     - 0.847
     - 0.847
     - 0.860
   * - test-mode gain, the tester's fit on the ladder taps (V/V)
     - 0.7 to 0.95
     - 0.831
     - 0.852
     - 0.847
     - 0.848
     - 0.862
   * - difference of the two fits (%)
     - at most 1
     - 0.16
     - 0.21
     - 0.08
     - 0.11
     - 0.22

A first run on bb85e3e found 16 rows in a wrong state at power-up at
fast_cold_low: the ground stack of the reset-drain switch leaked while VDDD
was still at 0 V (design note 23). The stack was mended in 4fd6059, and the
case is kept as the project row powerup_cold_low. The table above is run X2. The block benches ``dsstage`` and ``rowline`` ran at every
crossing with no failed measure. Run X2 repeats run X with the OTA of design
note 27. Its OTA margins are lower than those of the column's own runs,
because the crossings simulate the sampling stage from its schematic, which
lacks the capacitance that the extracted stage puts on OUT (the worst state,
hold at 30 fF, crosses over at 108 MHz at fast_cold_high against 63 MHz with
the extracted stage). Every crossing still holds 60 deg.

7. Runs
-------

The figures above come from the runs below, all in ngspice 45 with the kit's
models.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command and commit
     - What it gave
   * - A
     - ``.ci/run`` on a clean clone of f15e34b: ``signoff run`` on
       signoff/dumrdr.toml (pixel, colload and dssample extracted, every
       other block schematic), pixel.toml, colload.toml and dssample.toml
     - every row marked run A. Its FPN rows did not finish: one of 120
       samples (typ, seed 29) stopped with a time step too small as a
       reset-drain switch turned on, which design note 22 mends. Its planted
       capacitor fault was not caught, because the stage it damages is
       simulated from its layout there; it now sits in dssample.toml for LVS.
   * - B
     - ``signoff sim signoff/dumrdr.toml frame`` at typ, slow and fast on
       95555fd (2 ns clock edges, the code as it is now but for the long
       device in each reset-drain stack, 4fd6059)
     - the readout figures, the same as run A's to 0.01 mV
   * - C
     - ``signoff sim signoff/dumrdr.toml fpn --corner typ,slow,fast`` on
       4fd6059, 40 samples each, extracted core
     - the FPN rows
   * - X
     - ``make crossings`` on 4fd6059 (schematic)
     - section 6
   * - T0
     - ``signoff sim signoff/dumrdr.toml frame --corner typ`` on 3df8a74
       (analog clock), beside two other simulations
     - 22.8 minutes, readout 47.72 mV
   * - F
     - ``signoff sim signoff/dumrdr.toml frame --corner typ,slow,fast -j 3``
       on 8765dad (digital clock, 10 ns output delay)
     - the readout figures, 8.8 minutes a corner
   * - frame_eq
     - the frame deck of run F by hand with the 88 sequencer outputs saved,
       against the sequencer alone in ngspice with the same clock and inputs
     - the same 236 output transitions, each within 0.4 ns
   * - G
     - ``.ci/run`` on a clean clone of 9d1fac2 with an empty HOME
     - every row of run A again, to the same figures but for the readout
       rows, which equal run F's; 19.4 minutes on 8 cores (144 CPU-minutes),
       the frame bench 8.8 to 9.0 minutes a corner
   * - H
     - ``.ci/run`` on a clean clone of 5fa0947 with an empty HOME, with the
       model, the sequencer's test mode, testbench, reset test and flow
     - every row of signoff/dumrdr.toml and the three core configurations,
       each SIGNOFF PASS, five planted faults caught; 34.3 minutes on
       8 cores (226 CPU-minutes)
   * - fpninv
     - fpn decks of run C and 20 further seeds (41 to 60) at typ by hand,
       with M1's threshold shifts printed (design note 26)
     - the 40 fixed seeds draw the log pixel's M1 low, and 20 fresh seeds
       give 1.25 mV of log FPN
   * - X2
     - ``make crossings`` on 88d4970 (schematic), with ff at 3.6 V and
       -40 C and the test pass added
     - section 6
   * - M
     - ``make fpn-many`` on 4ef5f2b: the fpn bench over 120 fixed
       seeds at typ, slow and fast, extracted core
     - the 120-sample FPN figures of the datasheet, section 7
   * - I
     - ``.ci/run`` on a clean clone of 4ef5f2b with an empty HOME
     - every row of signoff/dumrdr.toml and the three core configurations,
       colload, dssample and pixel SIGNOFF PASS and dumrdr SIGNOFF OPEN, its seven failing rows all pending (the linear mode and the ADC); 22.7 minutes on 8 cores (152
       CPU-minutes)

   * - J
     - ``.ci/run`` on a clean clone of ba74b42 with an empty HOME, the first
       with the dual-gain linear mode
     - colload, dssample and pixel SIGNOFF PASS; dumrdr SIGNOFF FAIL: 2 of
       120 fpn runs stopped with a time step too small (typ seeds 23 and
       36, design note 30), and the OTA fault was not caught, because the
       model bench stopped on the clipped linear read instead of printing a
       low gain; 38.8 minutes on 8 cores (265 CPU-minutes). Every linear-mode
       row was met.
   * - X3
     - ``signoff sim benches/crossings.toml`` with dsstage, stability,
       rowline and powerup at the four crossings and stability at
       fast_cold_high, on e34d9c2, whose blocks f553e30 keeps (schematic)
     - section 6
   * - K
     - ``.ci/run`` on a clean clone of f553e30 with an empty HOME
     - colload, dssample and pixel SIGNOFF PASS; dumrdr: every built row
       met (spec OPEN, its three failing rows the pending ADC rows), all
       160 fpn and linfpn runs finished, but SIGNOFF FAIL because the OTA
       fault was still not caught at slow, where the model's stage deck
       divided by a zero LG gain. The ratio is now taken in Python and left
       out when LG gives no change, after which the fault fails model_gain
       at all three corners (model bench by hand on a patched copy).
       51.9 minutes on 8 cores (358 CPU-minutes). The figures of every
       other row are run K's.
   * - O
     - ``.ci/run`` on a clean clone of 65b51aa with an empty HOME, on a
       slower machine, with a 4 pF capacitor on the reset-drain buffer's
       input that is since taken out
     - colload, dssample and pixel SIGNOFF PASS; dumrdr SIGNOFF FAIL: the
       frame runs passed their 30-minute time-out, 4 of 120 fpn runs
       stalled (design note 39), and the lag figure of 0.001 mV was read as
       a unit slip. Every other row met, driver_stability at 69.6, 72.3 and
       66.5 deg, and 6 of 6 faults caught. 142.4 minutes on 8 cores (947
       CPU-minutes).

The figures of the README and the datasheet are those of runs K and M.

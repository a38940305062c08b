Design review
=============

1. Review of the plan
---------------------

The plan was reviewed once before any design work by reviewers who had no part
in it and read only the specification and the plan. They worked cases by hand
with the kit's model files. Their nine findings were folded into the plan
before the first cut. A second review of the plan, again by reading only,
added four cases (R2-1 to R2-4). The table below gives each case, its
severity, the fix and the run that covers it, with the figure that run gave.
Every figure is a schematic simulation unless it says otherwise, and the run
is named as ``signoff sim signoff/dumrdr.toml BENCH --corner C`` or as the
whole ``signoff run signoff/dumrdr.toml`` (section 3).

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
     - Every sample is taken one clock before the row lines move (S1 at
       2.4 us, PHIA at 2.45 us, S2 at 4.9 us), and rdrsw breaks before it
       makes.
     - The sequencer's transitions from Icarus (``make rtl``): PHIR and PHIC
       open at 2.4 us and PHIN at 4.9 us of each row, RST and RDR move at
       2.5 us and 5.0 us. Row-line overlap current in ``rowline`` at most
       0.2 nA. fpn at slow: 1.43 mV linear FPN (40 samples, run C); lag at slow: 0.000 mV. The sequencer's own bench that
       checks every edge is not built yet (pending ``logic-bench``).
   * - DR-2
     - Test mode kept RDR at VDD until 2.5 us, so every test step
       soft-reset SN to the same level and the fitted gain was zero.
     - serious
     - RDR is on REFBUS from 0.0 us of a test row, REFBUS carries Tk until
       2.45 us and VREF after it.
     - testmode bench with the tester script: three distinct outputs
       (1.127 V, 1.265 V, 1.404 V at typ) and a fitted gain of 0.831 (typ), 0.825 (slow) and 0.837 (fast). The sequencer has no
       test mode yet, so the bench drives the rows (pending
       ``test-mode-sequencing``).
   * - DR-3
     - COL at S2 fell under the sink's range at slow, so the follower ran at
       two currents between the samples.
     - serious
     - VREF 1.4 V, T1 to T3 at 0.47, 0.52 and 0.57 of VDD, VLOG = VDD - 0.5 V,
       a sink saturated down to 0.2 V at slow.
     - Sink compliance 164 mV at slow (transfer). Headroom at S1 and S2,
       transfer at slow: 267 mV and 301 mV. The smallest headroom over the 39 fpn samples at slow was 399 mV at S1 and 259 mV at S2, The frame bench has not finished yet.
   * - DR-4
     - A 1.5 V column step cannot be formed from normal SN levels at slow
       and typical.
     - serious
     - The settle bench drives SN through the photodiode node from 10 k
       between two levels found at each corner for exactly 0.3 V and 1.8 V
       on COL, prints both, and the settling script fails any step that is
       not 1.5 V within 2 mV.
     - settle at every corner and at -40 C and 85 C: every step was 1.500 V (0.300 V to 1.800 V), settled within 0.46 us to 0.51 us, the falling step the slower.
   * - DR-5
     - The noise budget under-counted the sampling stage (260 uV against
       about 330 uV).
     - minor
     - Budget corrected.
     - noise at 85 C, each term printed: 299.6 uV (typ), 293.9 uV (slow),
       306.6 uV (fast), against 500 uV.
   * - DR-6
     - Linear FPN budget left out the select drop and the buffer's load
       mirror.
     - minor
     - Budget held at 1.5 mV. The select switch has moved again since, see
       R2-1.
     - fpn, 40 samples (run C): 1.56 mV (typ), 1.43 mV (slow), 1.68 mV (fast) linear, after the fixes of design note 15.
   * - DR-7
     - One FPN run with every row driver as transistors took 120 s to 240 s.
     - minor
     - Two read rows as transistors, fourteen tied.
     - One fpn run takes 105 s at typical on this machine with the
       sequencer's transitions as PWL sources, over the 60 s budget. With
       the sequencer co-simulated it took 8.5 minutes.
   * - DR-8
     - Level shifters with a random power-up state could short VDD through
       the row switches.
     - minor
     - rdrsw decodes a two-bit code on the 3.3 V side and every level
       shifter powers up with OUT low.
     - Block bench ``powerup`` (rows.sp, VDDD held at 0 V): peak supply
       current 0.195 mA (typ), 0.226 mA (slow), 0.205 mA (fast), no row in
       a wrong state.
   * - DR-9
     - Sense-node slope and soft-reset level misstated, so the margin at
       slow was overstated.
     - minor
     - Section 4 corrected; the follower gain must stay above 0.65 at slow.
     - transfer at slow: 38.3 mV/dec smallest slope (follower gain about
       0.83).
   * - R2-1
     - With M3 in M2's drain an unselected follower's channel stays on to
       COL, so the column's swing couples into SN of the next row.
     - serious (held)
     - M3 moved between M2's source and COL, 12 um wide so its drop barely
       changes between the samples.
     - Block bench ``coupling`` at fast: 35.6 mV at 1 nA and 188 mV at
       100 pA before, 0.004 mV and 0.045 mV after (M1 at 16 um2). Project rows coupling_1n and coupling_100p, M1 at 20 um2: at most 0.025 mV and 0.58 mV over the corners. lag: 0.000 mV at every corner.
   * - R2-2
     - START reads pixels whose integration time is undefined or that were
       never reset.
     - serious (held)
     - START runs a reset-only pass of 16 rows, then the readout frame, and
       frames follow back to back while START is held. VALID flags OUT only
       in readout frames.
     - frame and fpn read the frame after the reset pass. fpn: all 120 samples read their frame (run C). The frame bench has not finished yet (run B).
   * - R2-3
     - The OTA's stability was not judged in hold, its fastest loop.
     - moderate (held)
     - The stability bench judges reset, amplify and hold, and hold again at
       the smallest OUT load of 0.5 pF, and reports the worst.
     - stability: 67.4 deg (typ), 66.4 deg (slow), 68.3 deg (fast), each set by hold at 0.5 pF. Hold at 1 pF gave 75.4 deg to 76.7 deg.
   * - R2-4
     - No run judges the drawn core after extraction.
     - serious (held, not built)
     - A configuration of kind analog for the drawn core, with DRC, LVS and
       the transistor rows on its extracted netlist.
     - Pending (``layout-core``, ``extracted-core``).

2. Changes to the plan
----------------------

The first cut departs from the plan in the points below.

- The select switch sits in M2's source, not its drain (R2-1). The plan had
  moved it into the drain for headroom and for its drop, but an unselected
  follower then couples the column into its sense node. With a 12 um switch
  the headroom at S2 is still 301 mV at slow.
- The photodiode's junction cannot be the kit's ``dantenna`` cell. Its
  breakdown fit leaks 170 pA at 2 V and 27 C. The bench model keeps the
  kit's capacitance and saturation current and drops the breakdown terms.
- Every column bench powers up from zero with ``uic``. The DC operating point
  of the column with its latches does not converge, and a transient fallback
  would leave the latches in an arbitrary state.
- The fpn, lag and power benches take the sequencer's transitions from its
  RTL, written by Icarus at build time, instead of co-simulating it. The
  frame bench co-simulates the sequencer with an analog clock.

3. Runs
-------

The figures above come from the runs below, all schematic simulations in
ngspice 45.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command and commit
     - What it gave
   * - A
     - ``.ci/run`` on a clean clone of ffa41f2, the whole ``signoff run``
       (GMIN 1e-15)
     - every row but the frame, which stopped at its 30-minute time-out, and
       one fpn sample at slow (seed 19), which stopped at power-up
   * - B
     - ``signoff sim signoff/dumrdr.toml frame`` at typ, slow and fast on
       29a5f5c
     - nothing yet: still running after 77 minutes a corner
   * - C
     - ``signoff sim signoff/dumrdr.toml fpn`` at typ, slow and fast on
       29a5f5c (GMIN 1e-14), 40 samples each
     - the FPN rows
   * - D
     - ``signoff sim signoff/dumrdr.toml BENCH --corner C`` for the block
       benches ``coupling``, ``powerup``, ``rowline`` and ``dsstage``, and
       ``transfer`` with GMIN 1e-14
     - the coupling, power-up and row-line figures

Not run yet: the corner crossings (slow and hot, fast at low supply), any
extracted netlist, and the sequencer's own bench.

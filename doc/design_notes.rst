Design notes
============

Each entry is a failure met while building the first cut of the column, with
its cause and the fix that is in the design now. Figures are schematic
simulations at the corner named.

1. Kit photodiode junction leaks
--------------------------------

The photodiode bench model first used the kit's ``dantenna`` n+/p-substrate
diode. Its area card carries a soft breakdown fit (bv 11.64 V, nbv 48.9) that
leaks 18 pA at -40 C, 170 pA at 27 C and 600 pA at 85 C on 20 fF at 2 V. That
swamps the 10 pA pixel, and the transfer slope read 3 mV/dec at typical. The
bench model now retypes the kit's area and perimeter cards with their junction
capacitance and saturation current but without the breakdown terms, and the
dark current stands on its own source.

2. GMIN across the sense node
-----------------------------

With the junction fixed the transfer slope still fell to 36 mV/dec at typical
and 29.5 mV/dec at slow at the bottom decade. ngspice places GMIN (1e-12 S)
across every junction, a 2 pA leak at 2 V. The sign-off configuration sets
``gmin=1e-14`` (20 fA at 2 V), and the slope is 49.8 mV/dec at typical and
38.2 mV/dec at slow. A first setting of 1e-15 stopped one fpn mismatch sample
at slow (seed 19) with a time step too small at 2.7 us, during power-up.

3. Column swing coupled into the next row
-----------------------------------------

With the select switch in M2's drain, an unselected follower keeps its channel
on to COL. The pseudo-flash swing of row r-1 coupled into SN of row r and 1 nA
could not remove it before the sample: 35.6 mV at 1 nA and 188 mV at 100 pA
(fast corner, block bench ``coupling``). The select switch now sits between
M2's source and COL (12 um / 0.45 um), and the error is 0.004 mV at 1 nA and
0.045 mV at 100 pA.

4. Column sink left saturation above 0.2 V
------------------------------------------

With 1 um cascodes and 20 um bottom devices the sink lost 2% of its current
before COL reached 0.2 V at slow. All sink devices are now 40 um / 2 um and
the cascode lift resistor is 31 k, giving a compliance of 164 mV at slow.

5. OTA loop polarity
--------------------

The first OTA had its inverting input on the mirror side of the fold, so the
loop was positive and OUT went to 0 V. The INN device now folds into the
output-side node.

6. Finger width of the kit's MOS
--------------------------------

IHP's ``w`` is the total width, not the width per finger. The first OTA sized
``w`` per finger, which starved the IBOTA diode (1.35 V) and squeezed the top
sources. Every ``w`` is now the total width.

7. Stability bench copies shared VCM
------------------------------------

All loop copies of the OTA shared one VCM node through 100 ohm, so one copy's
1 A injection drove the others and the loop read 100 kHz and 10 degrees. Each
copy now has its own VCM source.

8. Floating column plate in hold
--------------------------------

In the hold state C1's column plate floats behind the open switch and the
operating point of the stability bench was singular. The bench sets
``rshunt=1e12``, far above any impedance in the loop.

9. Long instance lines lose param-named nodes
---------------------------------------------

On an instance line of about 100 nodes or more, ngspice disconnected nodes
named like a ``.param`` (``vdd``, ``vddd``). The first power-up run of
``rows`` left all 16 rows with a floating supply and 32 rows in the wrong
state. Supplies reach long instance lines through nodes of their own (through
an estimated rail resistance in ``dumrdr.sp``).

10. Power-up of the row drivers
-------------------------------

The 5 uA IBDRV sink, running with VDD at 0 V, pulled IBDRV below ground and
the operating point failed. VREF ramping with VDD rose above the still-low
supply and forward-biased the mux junctions. Every bench now powers up from
zero with the bias currents and references ramping with VDD, and VDDD after
it.

11. RDR glitch at the pseudo-flash
----------------------------------

The code change 01 to 10 flips both bits, and the level-shifter skew passed
briefly through the VDD state: RDR glitched to 1.74 V at typical. The VDD
decode of ``rdrsw`` is slowed on its selecting edge only (a weak stack and
54 fF, about 10 ns), and each switch enable is a NOR of its own decode and the
sensed gates of the other two. RDR now peaks at 1.401 V and the overlap
current is at most 0.2 nA.

12. Unknown band of the logic bridges
-------------------------------------

The first ``adc_bridge`` into the sequencer had an unknown band between 0.5 V
and 0.7 V. A clock edge passed through 0-x-1, which Verilog counts as two
rising edges, and the row ran 90 clocks instead of 100. The bridges now switch
at VDDD/2 with no unknown band.

13. Operating point of the whole column
---------------------------------------

The DC operating point of the column with its latches and bridges failed in
gmin and source stepping, and the transient fallback then failed too. Every
column bench now starts from zero with ``uic`` and ramps its supplies, so the
level shifters take their defined power-up state.

14. Bench run time
------------------

The fpn bench first ran the sequencer by co-simulation with a 10 MHz analog
clock, whose corners stop the solver four times a period: 8.5 minutes a run.
A digital clock made Icarus see time run backwards after rejected steps. The
fpn, lag and power benches now take the sequencer's own transitions, written
from its RTL by Icarus at build time, as PWL sources at VDDD: 1.75 minutes a
run. The frame bench keeps the co-simulated sequencer and the analog clock.

15. Reference buffer offset in every sample
-------------------------------------------

The first fpn run at typical (15 samples) gave 4.5 mV sigma in the linear
region and 4.7 mV in the log region, more than the uncorrected 4.0 mV. The two
pixels of one sample moved together (correlation 0.94), so the error was
common to the column. The reset-drain buffer's nMOS load mirror was 4 um2,
which gave REFBUS an offset of 5.8 mV sigma (20 seeds, DC), and S2 carries it
into every corrected output. The mirror is now 10 um / 10 um (100 um2 at a
gm/ID near 10), and the offset is 1.06 mV sigma. The driver's phase margin
went from 87 to 78 degrees at typical.

With the larger mirror a 10-sample fpn run at typical gave 1.89 mV in the
linear region and 1.64 mV in the log region (``signoff sim ... fpn --corner
typ --samples 10``), close to the 2 mV limit. M1 grew from 16 um2 to 20 um2
(4.5 um square), the size the plan allows, to widen that margin.

16. A row line named like ground
--------------------------------

The first lean reset-drain switch named its ground enable ``GND``. ngspice
takes a node called ``gnd`` as ground in every subcircuit, so the enable was
tied to 0 V and RDR stayed at 1.40 V through the pseudo-flash (block bench
``rowline`` at typ, ``gnd_error`` 1.399 V). The enable is now ``FLASH``, and
RDR reaches ground within 0.02 us.

17. Select kick of a dim log pixel
----------------------------------

Selecting a pixel forms its follower's channel, and that charge comes off the
sense node. At 100 pA M1 gives it back with a time constant of several
microseconds, and a large kick recovers no faster than a kick of about n UT,
so the residual at S1 is roughly n UT exp(-t I / (C n UT)). With the select at
the start of the row it was 25 mV at typ (the review's DR-10). Selecting the
next row one clock after S2 of the row before gives 7.3 us instead of 2.4 us,
and the residual fell to 8.2 mV (typ), 5.2 mV (slow) and 10.7 mV (fast) with
the follower at 4 um / 0.6 um. The follower at 1 um / 0.45 um takes about
half the channel charge and left 4.1 mV, 2.8 mV and 5.7 mV (block bench
``coupling``, ``select_residual_100p_mv``). Read noise at 85 C and fast rose
from 305 uV to 323 uV with the smaller follower.

18. Column phases in the reset pass
-----------------------------------

The sequencer ran the column's sampling phases in every active row, also in
the reset pass, where nothing is read. One fpn run spent 520 time points on
each such row, 57% of its 12,900 points. The phases now rest in their reset
state outside readout rows, and one fpn run fell from 93 s to 47 s at typ on
a loaded machine with the same outputs to 0.1 mV.

19. Reference buffer against its own phase margin
-------------------------------------------------

The buffer's offset reaches every corrected output through S2. A 400 um2
input pair with a 400 um2 load mirror (four times the first cut) cut the
driver's phase margin to 58.8 deg at fast, because the mirror's gate
capacitance brings its pole near the crossover. The mirror is now 200 um2 and
the Miller capacitor 3.7 pF instead of 3 pF: 67.0, 69.9 and 68.0 deg at typ,
slow and fast (``stability``).

20. Layout traps of the kit's PCells
------------------------------------

The drawn core met these, each mended in ``layout/core.py``:

- A multi-finger ``nmosHV`` is not wired inside. LVS first split the sink's
  ``tail_in`` in two. Every source and drain strip group and the gate fingers
  are joined by hand.
- The PCell's largest width is 10 um, so the 12 um select switch is two
  fingers of 6 um, which LVS merges.
- A one-cut ``via_stack`` leaves metal pads of 0.29 um by 0.2 um, under the
  minimum area of M2 to M4. Single-cut stacks get 0.4 um pads. Its counts
  must be Python integers, not strings.
- Thick oxide drawn short of the cell edge leaves abutted pixels with a gap
  under its 0.86 um minimum, so it runs to the edges.
- A TopMetal1 joiner that overlaps a capacitor plate by 1 um leaves a step
  that fails TM1.a. It overlaps by 1.75 um.
- After the follower shrank, the Metal1 pad on SN's poly contact sat 0.17 um
  from the follower's strips (M1.b). The contact is left unpadded, since the
  sense column's drop covers it.

21. Frame bench run time
------------------------

With the lean row circuits the frame bench still took 39 minutes at typ on a
loaded machine. A 30 us window of it (``tran`` to 30 us, ``rusage``) took
267 s and 11,100 time points, 37 a clock period, most of them restarting
after the four corners of each clock pulse. A sine clock without breakpoints
cut that window to about 190 s, but a full run stopped at 170 us with ``time
reversal in Icarus Shim VPI``: a clock crossing that fell inside a time step
was passed to the co-simulated sequencer, and the solver then rejected that
step. Clock edges of 10 ns gave 224 s and, with a relative tolerance of 1e-3,
162 s, but a full run with 10 ns edges at the default tolerance stopped the
same way at 175.4 us, as the next row was selected. With 2 ns edges the
crossing lies 1 ns before the edge's closing breakpoint, and no full run with
them has stopped this way (the first cut at three corners, and the runs of
DR-11 in the review). The frame deck therefore keeps 2 ns edges and sets a relative
tolerance of 1e-3 for itself alone (202 s for the window). The same option in
a copy of the fpn deck moved the linear output by 0.34 mV to 0.38 mV and the
log output by 0.06 mV at the three corners, the same at every sample, so it
leaves the FPN rows as they are. Its effect on the frame's figures is given
with DR-11 in the review. Note 24 found the cause of the time reversal and
replaced the analog clock.

22. Time step too small at a reset-drain switch
-----------------------------------------------

Two of 40 fpn mismatch samples at fast, and one of 20 row-line samples, stopped
with a time step too small about 1 ns after OFF fell, as the VDD switch of a
row turned on. The first lean switch turned on within a nanosecond. Smaller
VDD and ground switches (2 um and 1 um) made it rarer but not absent, and a
node tolerance of 3 uV only moved the failure to another seed. A truncation
tolerance of 5 instead of the default 7 let every one of these samples
through and tightens the solution, at about 8% more time. Every configuration
sets it.

23. Power-up at the fast and cold crossing
------------------------------------------

With VDDD at 0 V the level shifters' outputs are held low only by their
power-up capacitors, and at ff, 3.0 V and -40 C they drift to 0.5 V to 0.7 V
over 15 us. The first reset-drain stacks had their long device on REFB in the
ground stack, so FLASH at 0.7 V opened the short device and pulled RDR 0.15 V
under VDD in all 16 rows (crossings, block bench ``powerup``). The long device
now takes FLASH, and RDR stays within 15 mV of VDD. The case is kept as the
project row powerup_cold_low, at 3.0 V and -40 C at every corner.

24. Frame bench time: the clock, the truncation tolerance and d_cosim's delay
------------------------------------------------------------------------------

The frame bench took 22.8 minutes at typ beside two other simulations
(frame_typ_t0, ``signoff sim`` on 3df8a74), over the 20-minute aim. A 25 us
window with ``rusage`` took 155 s and 8,410 time points, 34 a clock period:
about ten after each of the clock pulse's four corners, where the solver cuts
its step to a tenth. Three findings:

- CLK reaches nothing but the co-simulated sequencer, so its analog edges
  bought only those restarts. CLK is now a digital node driven by a digital
  10 MHz oscillator (``d_osc``). The window took 73 s and 4,137 points.
- ngspice lowers trtol to 1 in any deck that holds XSPICE devices
  ("Reducing trtol to 1"), so the frame deck never ran at the configured 5.
  It now sets ``xtrtol`` to 5, the configuration's value.
- With the digital clock, every run printed a few "time reversal in Icarus
  Shim VPI" errors (4 to 19 a run), which signoff rightly counts as a failed
  run. They came at edges where the sequencer's outputs change while a row
  line or the column moves: SELECT_NEXT in the last reset row and in readout
  rows, and where PHIA opens and PHIC closes. d_cosim runs
  the sequencer only over a time step that the solver has accepted; an output
  that came more than d_cosim's delay (1 ns) before the step's end made it
  cut the step back to just after that output, and when the solver rejected
  the shorter step too, the sequencer was already past its start. The 2 ns
  pulse edges had hidden this, since the steps around them are far shorter
  than 1 ns. The sine clock and the 10 ns edges of note 21 failed the same
  way. The sequencer's outputs now follow their clock edge by 10 ns (d_cosim
  ``delay=10n``, before 1 ns), and the frame deck sets its largest step to
  10 ns (ngspice's default there too), so every output goes out directly and
  no step is cut back. With the new delay and the oscillator's phase every
  output moves 6.9 ns later together, so the dead clocks and the read times,
  which the bench takes from VALID's edges, are unchanged.

Whole runs at typ, each beside two or three other simulations:

==============================================  =======  ===========  ==========  =========
run                                             minutes  min_step_mv  out_10p_v   reversals
==============================================  =======  ===========  ==========  =========
pulse clock, trtol 1 (before)                   22.8     47.720       1.75370     0
digital clock, trtol 1                          11.8     47.716       1.75371     19
digital clock, trtol 5                          9.1      47.703       1.75371     4
digital clock, trtol 5, 40 ns largest step      5.7      47.713       1.75418     17
digital clock, trtol 5, 10 ns delay (adopted)   8.9      47.760       1.75370     0
==============================================  =======  ===========  ==========  =========

The adopted run's five output levels are within 0.05 mV of the pulse clock's.
A 40 ns largest step moved the 10 pA output by 0.47 mV and is not adopted.
The fpn deck holds no XSPICE device and already ran at trtol 5, so its
figures are unchanged. In the adopted run all 88 outputs of the sequencer
made the same 236 transitions, each within 0.4 ns, as a run of the sequencer
alone with the same clock and inputs and no analog circuit (frame_eq).

25. Test ladder taps off their drawn ratios
-------------------------------------------

Once the testmode bench ran on the sequencer's own test pass, the tester's
fit from the three outputs and the drawn ladder ratios (0.47, 0.52 and 0.57
of VDD) gave a gain of 0.8564 at typ, where the fit against the levels read
on RDR at S1 gave 0.8479. The taps sit at 0.4696, 0.5201 and 0.5706 of VDD at
typ, slow and fast alike (within 0.0001), so the step between them is 1%
wider than drawn. Each rppd segment adds its end resistance, which weighs
most in the two short 21.4 um segments. The tester script now holds the
ratios that the bench reads, and gives 0.8479 from the outputs alone.

26. Log FPN below the model, a draw of the fixed seeds
------------------------------------------------------

The column model predicts 1.22, 1.16 and 1.29 mV of corrected log FPN at
typ, slow and fast, and the fpn bench gives 0.79, 0.77 and 0.90 mV over its
40 fixed-seed samples. The bench is not at fault. Over seeds 1 to 40 the
threshold shift of the log pixel's M1 has a sigma of 1.071 mV, where the
kit's coefficient gives 1.556 mV for its 4.5 um by 4.5 um, a draw with a
chance of about 0.2%. The other fifteen pixel positions give 1.33 mV to
1.77 mV over the same seeds and 1.552 mV pooled. The three corners draw the
same 40 samples, so the three figures are one low draw seen three times
(their outputs correlate by 0.93 to 0.96 sample by sample). Moving M1's
threshold by 10 mV in the bench moves OUT by 0.718 mV per mV, the model's
0.711. With the kit's sigma put back, run C's typ samples give 1.235 mV, and
20 fresh seeds (41 to 60) give 1.248 mV, beside the model's 1.216 mV. The
locked row stays on its 40 seeds, and the log FPN is read as about 1.2 mV
to 1.3 mV, still far inside 6 mV. The runs are by hand, in build/fpninv of
the working tree, and are not part of CI.

27. OTA phase margin at a light OUT load
----------------------------------------

With only its own 30 fF on OUT, the OTA's hold loop crossed over at 18 MHz
to 21 MHz and kept 45.8 deg to 48.1 deg at typ, slow, fast and ff at 3.6 V
and -40 C. Two poles sat close to that crossover. The output mirror (8 um by
4 um at 3 uA) put 210 fF of gate on its mirror node against 17 uS, a pole
near 13 MHz, and the input pair (40 um by 2.5 um) had a transit frequency
near 24 MHz. Shrinking the mirror alone reached only about 61 deg. The
mirror is now 1.4 um by 0.7 um at the same gm/ID of 6, the pair 16 um by
1 um at gm/ID 13.5 and the cascodes 3 um by 0.5 um, with the fold nodes
raised to about 0.5 V. At equal current (18.00 uA against 17.95 uA) the
worst margin over every state and OUT loads from 30 fF to 1 pF is 71.5 deg
(slow, hold at 30 fF). The open-loop gain fell from 83.1 dB to 78.2 dB,
which moves the stage gain in the fourth decimal, the read noise stayed at
272.3 uV, and the low end of OUT's range rose from 0.39 V to 0.46 V at typ.
The pair's smaller area raises its offset, which the stage's reset cancels.
The runs are by hand with the schematic OTA and the extracted stage
(stability, otasettle, dsstage, noise, power and model at typ), and are
not part of CI.

28. Length spread of the pixel follower, missing from the model
----------------------------------------------------------------

The column model read the corrected linear FPN about 17% low against 80
samples of the fpn bench. Each device of the fpn deck was shifted alone
(typ, extracted core, the kit's mismatch off, 63 runs by hand) and the
change of each figure was scaled by the kit's own sigma. The 3 nm length
spread of M2, drawn at 0.45 um, was missing. M2's threshold follows its
length by 1.1 mV per nm at COL, 15% less at S2 than at S1 because its drain
voltage differs, and a longer M2 kicks SN harder at select. This leaves
0.57 mV after correction in the linear pixel and 3.35 mV before it. The model
had counted the length only in M2's current factor, about 0.7 mV before
correction and nothing after. A 10 mV threshold shift on any device of rdrsw
or rowdrv moved no figure by more than 0.01 mV, because RDR and RST carry no
DC current at the soft reset or at S2. The model now takes the term from a
follower pair with M2 10 nm shorter and longer in its dc bench, and gives
1.40, 1.25 and 1.55 mV at typ, slow and fast, beside 1.41 mV from the summed
sensitivities at typ. The sensitivity runs are in build/modelfpn of the
working tree and are not part of CI.

29. Run time of the fpn bench
-----------------------------

One fpn run took about 50 s at typ, and its 120 mismatch runs were about 100
of CI's 226 CPU-minutes. Device evaluation took 85% of a run and the matrix
solver 12%. The 17 sg13g2_buf_1 bench buffers in tworows.sp were a quarter
of each Newton iteration, and their sharp output edges held the step near
10 ps after every control edge. The fpn deck now sets buffers=0, which puts
470 ohm in series in place of each buffer, so that with the controls' 1 k
each line sees a buf_1's own drive (1.1 k pulling low, 1.8 k pulling high).
The run also stops at 184.5 us, just after the last read. A run takes
about 30 s at each corner on a loaded machine, against 51 s to 62 s before.
Over 40 fixed seeds at typ the corrected outputs moved by -0.06 mV
(standard deviation 0.02 mV) and the raw samples by under 0.04 mV,
so no row moved by more than 0.3% of its figure. ngspice still draws the
buffers' mismatch with buffers=0, so each seed keeps its draw for every other
device. KLU cut the solver's share by a third, but over 120 seeds at typ it
stopped 4 runs (seeds 51, 63, 84 and 88) with a time step too small 140 ns
after row 0 is selected, as COL rises from 0 V, and the default solver runs
those seeds to the end in the same time, so the fpn deck keeps the default.
Over 360 samples (make fpn-many) the default solver still stopped 5 runs:
fast seeds 47 and 52 during power-up (0.68 us) and typ seeds 57, 67 and 101
as a select lifts COL (160.5 us and 175.4 us). Each names a photodiode
junction. With the largest step held to 50 ns those five ran to the end,
but 3 others stopped during power-up (typ seeds 2 and 96, fast seed 88),
seed 2 among the 40 that CI runs, so the deck keeps its 100 ns step. The
stall is not mended. It stands in signoff/pending, and the 120-sample
figures of the datasheet are taken over the 355 runs that finished. The
40 seeds of the locked rows finish at every corner.
With the OTA of design note 27 the lag bench, whose controls still
went through the buffers, stopped at typ with a time step too small, so the
lag and lagdim benches drive their rows the same way. They keep KLU, with
which each of their one run a corner finishes at typ, slow and fast, but
the stall above may reach them too after a change. The power bench keeps
the buffers, whose supply it counts. The runs are by hand in build/fpnprof
of the working tree (the extracted core) and are not part of CI.

30. Stalls of the linear frame
------------------------------

The first linframe deck held the idle rows' RST at VSS, as a linear frame
leaves them, with 1 nA on their pixels. Those sense nodes saturated onto
their photodiode junctions, and the run stopped at typ with a time step too
small at 405.5 us, naming the junction of row 5. Dark idle pixels stopped in
the same place, because with the zero-time start a dark sense node sits at
0 V on its junction, and idle nodes preset to 2.2 V stopped the run at fast
during power-up (0.68 us, node VLOG). The idle rows are now tied at their
lin-log idle levels (RST at VLOG, 1 nA), as in the fpn bench, because an
unselected row's RST never reaches the column. The default solver then
stopped at typ at 409 us, in the pseudo-flash of row 4. A 50 ns largest
step, trtol 3, dark idle pixels and KLU each ran that corner through, and
KLU also ran slow and fast and was the quickest (155 s at typ against about
200 s), so the linframe deck uses KLU. The figures of the four variants at
typ agree within 0.03 mV in the smallest step and 0.0001 in the ratio. The
runs are by hand in build/me of the working tree and are not part of CI.
The linfpn deck drives its rows as the fpn bench does. With the default
solver and trtol 5, 2 of its 40 samples at typ stopped with a time step too
small at an idle row's photodiode junction (seed 40 at power-up, 0.73 us,
and seed 24 as row 1 starts, 345.5 us). trtol 3 ran both through, while KLU
stopped both and a 50 ns step stopped seed 40. trtol 3 then stopped seed
10 as row 1 starts, and trtol 1 ran all 40 (twice, once in CI run J) at
about 80 s a run under CI's load, so the linfpn deck sets trtol 1. In run J
(ba74b42) the fpn bench, whose draw the new devices had changed, stopped
seeds 23 (as row 1 is selected) and 36 (power-up) at typ, and trtol 3 moved
the stall to seed 17. Every stall named an idle pixel's photodiode
junction. An idle pixel's follower source floats while its select is off,
and only subthreshold currents define it. A shunt of 1e14 ohm from every
node to ground (rshunt, 20 fA at 2 V, beside GMIN's 1e-14 S across each
junction) ran seeds 17, 23 and 36 of fpn and 10, 24 and 40 of linfpn
through at trtol 5, within 0.3 mV of the trtol 1 and 3 outputs, but over
120 fpn runs it stopped seed 7 at power-up, as it did linfpn's seed 7. The
fpn deck therefore sets the shunt and trtol 3 together, which ran seed 7
through. These runs are by hand in build/me of the working tree. In run K
all 120 fpn runs and all 40 linfpn runs finished, at 52.7 s and 112 s a run
under CI's load against 36 s and 80 s before, which costs CI 50 CPU-minutes.
The stall is mended only seed by seed, and it stays in signoff/pending.

31. High-gain over low-gain ratio of the drawn stage
----------------------------------------------------

The schematic stage gives an HG/LG ratio of 3.997, within 0.03 % of the
model's capacitor equation with the OTA's finite gain. The extracted stage
gives 3.969 (linframe and the model bench at typ). After PHIN opens, the
plate node between PHIN and C1 floats, and the drawn array couples it to
yh (5.2 fF) and to yx (8.3 fF). When PHIX closes, yx moves and the floating
plate follows it, which raises LG by about 0.66 %. With those two extracted
capacitances deleted the model bench's ratio error falls from 0.70 % to
0.008 %. The ratio stays inside 3.8 to 4.2 with a margin of 0.17, and the
model's own ratio row (at most 2 %) holds, so the layout is kept. A shield
of the C1 plate's wiring, or its routing away from yh and yx, would remove
the term when the stage is redrawn for the pixel pitch.

32. PHIK and PHIX closed together
---------------------------------

The first linear row closed PHIK at the row's first edge, half a clock
before PHIX opened. With both closed, C2X's plate ties OUT to VCML through
two switches while the OTA drives OUT in reset. PHIK now closes one clock
into the row, once PHIX is open, as PHIC waits for PHIA, and the logic
bench holds the rule that PHIK and PHIX are never closed together.

33. High-gain bus settling with the drawn split
-----------------------------------------------

The otasettle bench's high-gain case used an ideal capacitor network with a
feedback factor of 0.12 and gave 488, 462 and 499 ns (typ, slow, fast). Run
on the stage in its real HG state it gives 539, 512 and 547 ns against the
575 ns of two conversion slots. The ideal network still gives about 497 ns
at fast with the new stage, and a PHIA switch of twice the width gave
553 ns, so the extra 50 ns is the switch and plate capacitance on OUT. The
margin at fast is 5 %. A wider PHIA switch does not help, so a slice that
needs more margin must give the first columns of a linear row a third
conversion slot or lower the bus capacitance.

34. Co-simulation clock and step of the column benches
-------------------------------------------------------

With CLK at 40 MHz, an XSPICE clock driving the co-simulated block made the
frame bench 15 % slower than at 10 MHz, because ngspice stops at each of the
clock's 80 edges a microsecond. The block is now clocked inside the
co-simulation (rtl/bench/clocked.sv), so the solver only meets the edges of
outputs that move, and the level has no CLK port. The outputs follow their
edge by the d_cosim delay, which bounds the largest step. A delay and step
of 50 ns would halve the frame bench's time, and 25 ns cut it to 528 s at
typ against about 780 s, but at 50 ns the frame bench stopped with a time
step too small at a photodiode junction at typ and the testmode bench at
66.7 us, and at 25 ns the frame bench stopped at fast (195.4 us) in a CI
run of 9d1fa9e. The level keeps 10 ns, the step at which every corner had
run, and the replayed transitions carry the same 10 ns (rtl/controls.sv).
The runs are by hand in build/me of the working tree.

35. Light on an unpowered pixel
-------------------------------

Every bench powers up from zero, and a photocurrent present from t = 0
drives its sense node below VSS until M1 conducts: about 0.4 V at 10 pA and
0.6 V at 100 nA, past the junction model's forward-capacitance knee. The
frame bench at a 50 ns step stopped there at 0.70 us. Raising the light
from 2 us to 3 us, once VDD was up, ran that corner through, but in the CI
run of 9d1fa9e it moved an fpn stall onto seed 15 at typ (175.4 us, an idle
row's junction), where all 120 seeds had finished with constant light. The
light is constant again, and the stall stays pending (fpn-many-stalls).

36. Run time of the ADC's transistor benches
--------------------------------------------

The adc bench first held 16 column OTAs, the multiplexer, the buffer, the
DAC and the comparator: 9,049 equations at 8.1 ms a Newton iteration at
typ, three quarters of it in device evaluation. Each 25 ns clock of a
conversion takes about 500 time points, with 27 % of the steps rejected.
About 170 fall within 3 ns of CLKC's rise, while the latch regenerates, and
about 290 within 2 ns of its fall, where the DAC's interlocks and plates
switch at steps of 2 to 8 ps. With 0.2 ns bridge edges the solver stalled
on the VDDD source at the first select; 1 ns edges, as a logic gate gives,
run through.

The 16 held OTAs are now Thevenin sources of 49.2 kohm and 0.6 pF, the held
OTA's output impedance at typ, which removes 300 transistors and 2,400
equations. The heldcolumn bench drives one held OTA and its source through
the same switch, bus, buffer and sampling charge from the far end of the
range, and the sampled AIN agrees within 25, 61 and 83 uV at typ, slow and
fast (row adc_sources, at most 0.1 LSB). KLU factors the matrix three times
faster and moves the sampled level by 2 uV. Looser step control is not
equal, because AIN rings while the array's 2.8 pF lands on it: the sampled
level moved by 0.84 mV with xtrtol 5, 0.49 mV with reltol 3e-4 and 0.24 mV
with trap, and reltol 1e-3 stopped at power-up. A corner still takes 36 to
40 CPU-minutes against the 5 that the plan gave the bench, because the cost
is in the DAC's and comparator's own switching. The bench runs in CI, first
in the configuration so that its three runs start at once, and CI's time
bar stays open (ci-time).

The DAC's block bench had the same cost: 296 s of its 314 s at typ went to
a 1.48 us transient at 14,270 accepted time points. It is split into the
bit weights (adcdac), the settling trials (adcdacsettle) and the power-up
(adcdacup), so that the planted fault reruns only the weights, at 222, 559
and 241 CPU-seconds at typ, slow and fast. A charge tolerance of 1e-11 C
halved the weights' cost and moved the bit steps by under 0.4 uV, but
stalled at REFP at slow and on the fault at typ, so the default stays.

The stability bench spends 145 s of its run at typ finding the operating
point by dynamic gmin stepping (3,404 iterations), 3.9 s in the AC
analysis. A lone diode-connected nMOS fed by an ideal 5 uA source fails
from 0 V, and converges in a few iterations from any node set, but the
adcbuf copies converge directly only from their exact operating point. An
operating point by transient (optran, 2 us) took 122 s and left two OTA
copies at another point, moving their crossover by 0.8 %, so the bench is
unchanged.

37. Linear frame after the windows moved
----------------------------------------

With the linear windows moved for the ADC (high gain to tick 130), the
linframe bench stopped at typ with a time step too small at 409 us, as row
4's reset drain rose after its pseudo-flash. The solver named the junction
of idle row 5, whose sense node sat steady at 1.93 V, so the trouble was a
failed Newton step of the whole column rather than that junction. A node
shunt of 1e14 ohm (option rshunt) runs all three corners through in 181 s
at typ, against 268 s with trtol 1, and the three agree within 1 mV at high
gain. The shunt leaks 20 fA from a sense node at 2 V, as much as the dark
current at 57 C. The same shunt with a 25 ns co-simulation step stopped the
frame bench at 2.6 us, during power-up, so it is not a cure for every stall
of this kind (fpn-many-stalls).

38. Offset of the whole readout path
------------------------------------

The adc bench's codes sit 9.7, 6.7 and 13.1 LSB above the ideal line at
typ, slow and fast, a constant offset of 10 to 20 mV with gain within
0.07 %. The model's codes sit within 0.03 LSB of the line, so the model
leaves out a constant of the path, most likely the charge that the
top-plate switch (40 um nMOS and pMOS) injects when it opens, which is the
same at every code because TOP is then at VCMADC. The offset is common to
all 16 columns of the ADC and is removed with the black level, so the
comparison row (adc_model) sets the model's codes against the transistors'
with their mean difference removed, and prints that difference
(adc_model_offset, 10.3, 7.1 and 13.9 LSB).

The model's array deck (benches/model/adcarray.sp) started with every
supply up and its operating point gave NaN at slow, which voided the adc
bench's post there. It now ramps every source from 0 V, as the DAC's block
bench does.


39. Reset-drain buffer on a ladder tap
--------------------------------------

In a test row the buffer's non-inverting gate sits on a tap of the rppd
ladder, about 55 kohm, through a transmission gate. The tail follows the
feedback gate, and the gate capacitance of the 400 um2 input device carries
that motion onto the tap, which can't hold it near the 2 MHz crossover. Part
of the returned signal so reappears at the non-inverting input with a lag.
With T1 or T3 selected and a row on REFBUS the margin was 50.2 deg at typ
and 47.7 deg at typ and -40 C (stability on 729146b, extracted pixel), and
44.3 deg at ff, 3.6 V and -40 C by hand, against 69.6 deg on VREF at typ.
A code step from T1 to T2 overshot by 17.5 % at typ. The stability bench
had held TEN low and taken the loop gain as REFBUS / (vin - REFBUS), which
is the loop gain only while vin sits on a stiff source. rdrbuf now brings
its inverting gate out as FB, and the bench breaks the loop between REFBUS
and FB, with VREF, T1 and T3, with and without a row.

A 4 pF cap_cmim on the non-inverting input holds it at the crossover. By
hand a tap then kept 67.2 deg at ff, 3.6 V and -40 C, against 63.3 deg with
2 pF and 66.0 deg with 3 pF, and a code step settled without overshoot. A
ladder of a quarter of the length gave only 59.4 deg there and would draw
four times the ladder's 15 uA. Returned to VSS, the capacitor met both rows
in run O (70.3, 73.3 and 66.8 deg on a tap at typ, slow and fast) but 4 of
its 120 fpn runs stopped with a time step too small at a photodiode
junction (typ seeds 1 and 34, fast seeds 29 and 32). With its plate on VDD
the small-signal loop and the mismatch draw are the same. signoff sim of
stability on b262513 gives 70.3 deg on a tap and 69.6 deg on VREF at typ,
and 66.8 and 66.5 deg at fast (67.2 and 66.6 deg at -40 C), and signoff sim
of fpn ran all 40 samples through at each corner: fpn_lin 1.339, 1.242 and
1.449 mV and fpn_log 1.415, 1.320 and 1.532 mV at typ, slow and fast (fast
on a copy of b6c3607 with the capacitor added). Above about 0.7 MHz a test
level follows VDD rather than its fraction of VDD, which a tester forcing a
quiet VDD does not see.


40. Run time of CI's longest benches
------------------------------------

A clean run of CI took 142.4 minutes and 947 CPU-minutes on the machine of
run O, past CI's 120 minutes, with the adc bench's three runs of 78 to
82 minutes as its longest path. Four benches were cut.

One run of the adc bench spent about 96,000 time points on its 6.7 us,
4,300 before the first code and 5,800 for each conversion. Each conversion
samples its column afresh, so dumrdr/adcbench.py now runs benches/adc.sp
four times side by side, each with its share of the levels on the columns
that the scan converts first. Four runs of four levels each from power-up
read level 12 at fast one code low (819 against 820, adc.inl_lsb 0.601
against 0.288 LSB), because its bus, the buffer's input and the array had
not carried level 11 the conversion before. A run that does not start at
level 0 therefore first converts the level before its share and drops
that code. The runs convert 5, 5, 5 and 4 levels, a quarter more time
points in all than one run, and at typ and fast the 16 codes and sampled
levels equal run O's, in about 23 minutes of wall time a corner. The DAC's
weight bench is split the same way over its 11 cycles (dumrdr/dacbench.py).
At typ its worst weight error reads 0.021 LSB against 0.016 LSB in one run,
and the planted missing unit 0.996 LSB, in 4.9 minutes.

The stability bench's operating point took 360 s of its 440 s. Every loop
needs gmin stepping, and one netlist takes as many iterations as its
slowest part: the ADC buffer's six copies need 3,558, so all 96 OTA copies
were carried through them, where alone they need 1,119. The three
amplifiers now run one after the other (alterparam and reset), every
printed figure is unchanged, and a run at typ takes 2.5 minutes instead of
6.4.

The testmode bench co-simulated the sequencer at a 10 ns largest step, and
the drivers of rows 4 to 15, which a test pass never moves, held 492 of its
1,150 devices. The sequencer's two test passes are now replayed from its
RTL (build/rtl/controls_test.sp), those rows' drivers are replaced by their
idle outputs, and the largest step is 50 ns (100 ns stopped at a
photodiode junction). A run at typ takes 7.9 minutes instead of 20.6, and
the gains move by at most 0.0001 V/V at typ, slow and fast.

The fpn and linfpn benches spend most of their time at control edges and
at their 100 ns largest step. Only the soft resets need a short step,
since the sense node's weak-inversion creep there sets the level that is
read later. A 1 us step elsewhere, with a source that holds the step under
200 ns across each soft reset, cut the Newton iterations by a third and
moved each sample by under 0.2 mV (linfpn under 0.7 mV), but typ seed 8
stopped as a select lifted COL in both benches until the charge tolerance
was 0.1 fC, which gave most of the gain back. Both benches are unchanged.

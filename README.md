# dumrdr

dumrdr is a linear-logarithmic pixel column for wide-dynamic-range automotive
and industrial cameras on IHP SG13G2. Sixteen 3T pixels share a 2 pF column
line. The reset drain of each row (RDR) is a driven row line instead of a tie
to VDD, and it does four jobs: it sets the reference point that cancels offset
FPN, it applies a pseudo-flash reset that removes image lag, it lets the pixel
run linear-logarithmic with no signal above the supply, and it gives a tester
an electrical test mode without light. The column output is the difference of
the signal sample (S1) and the reference sample (S2) taken through the same
follower, line and sampling stage, so every offset of that path cancels. The
main figure is offset FPN after this reference-point correction.

The IP is transistor level on sg13_hv MOS, cap_cmim and rppd at 3.3 V, with a
SystemVerilog sequencer on sg13g2_stdcell at 1.2 V. Every block is a
hand-written SPICE subcircuit in `cells/`, sized from gm/ID tables that the
project makes in ngspice (`doc/gmid/`, `make gmid`). The column core (pixel,
column sink, sampling stage) is drawn with the kit's PCells by one KLayout
script, `layout/core.py`, and the column is simulated on its extracted
netlist.

## 1 Block diagram

```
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
```

The pixel holds M1 (reset, 4.5 um / 4.5 um), M2 (follower, 1 um / 0.45 um)
and M3 (select, between M2's source and COL). It is drawn at a pitch of
15 um by 15 um with a 5.6 um square corner left open for the photodiode. The
leaf cells are pixel, colload, dssample, dsota, rdrbuf, rdrsw, rowdrv and
lvlshift. `levels/column.sp`, `levels/rows.sp` and `levels/dumrdr.sp` are
plain includes that assemble them, the last with the sequencer co-simulated
by ngspice's d_cosim and Icarus.

The drawn cells are shown below (from `make layout-plots`).

| pixel | colload | dssample |
|---|---|---|
| ![pixel](doc/layout_pixel.png) | ![colload](doc/layout_colload.png) | ![dssample](doc/layout_dssample.png) |

## 2 Ports

The IP's ports are listed below.

| port | kind | value |
|---|---|---|
| VDD, VSS | supply | 3.3 V (3.0 V to 3.6 V) |
| VDDD | supply | 1.2 V logic (1.08 V to 1.32 V) |
| IBLOAD, IBOTA | bias current in | 5 uA each, sunk by the IP from the pin to VSS |
| IBDRV | bias current in | 5 uA, drawn out of the pin by the bench (a pMOS diode to VDD) |
| VLOG | reference in | VDD minus 0.5 V, sets the linear-logarithmic knee |
| VREF | reference in | 1.4 V, reference level of the reset drain |
| VCM | reference in | 1.0 V, output reference of the sampling stage |
| VCML | reference in | 2.2 V, output reference of the sampling stage in linear mode |
| CLK | logic in | 40 MHz clock; the row logic moves on every fourth edge (a 100 ns step) |
| RST_N, MODE, LIN, START | logic in | active-low reset, test pass when high at START, linear mode when high at START, frame start; analog pins at VDDD levels, read at VDDD/2 |
| OUT | analog out | VCM + G (S1 minus S2), valid while VALID is high (5.1 us to 10.0 us of each row), loaded by 30 fF to 1 pF; read noise is met with 1 pF and fails the specification's 500 uV with 30 fF |
| VALID | logic out | high while OUT holds a sample of a readout or test row (twice in a linear row), falls one step before OUT is reset |
| GAIN | logic out | high while OUT holds the high-gain reading of a linear row |
| COL, REFBUS | analog, probe | column line and reset-drain bus |
| SN0 to SN15 | analog | sense nodes, where the photodiodes attach |

In the SPICE level (levels/dumrdr.sp) the co-simulated digital block runs
its own 40 MHz clock (rtl/bench/clocked.sv), so the level has no CLK port.
The co-simulated outputs follow the clock edge that makes them by 10 ns, a
setting of the co-simulation rather than of the IP, and a deck that holds
the level must keep its largest time step at 10 ns or less. The shared ADC's
readout path is levels/readout.sp (datasheet section 11), and its SAR
register and column scan are in the same digital block (rtl/sar.sv).

A START pulse runs one reset-only pass of the 16 rows and then one readout
frame. While START stays high, readout frames follow back to back, so every
pixel integrates for one frame (152.9 us). Each row is selected one step
after the row before it has taken its reference sample, so its follower
settles for 7.3 us before S1. OUT rises with the sense node, so it falls as
light grows. With MODE high, START opens a test pass instead: rows 0, 1
and 2 read the ladder levels T1, T2 and T3 (0.47, 0.52 and 0.57 of VDD) in
place of light, and the tester fits each column's gain and offset to the
three outputs (`doc/datasheet.rst`, section 9).

With LIN high, START opens the dual-gain linear mode instead. RST sits at
VSS while a row integrates, so the knee is off, and a row lasts 200 steps
(20 us), so a frame integrates for 315.3 us. S2 reads the new reset level
after the pseudo-flash and soft reset, so S1 minus S2 is the integrated
signal. The sampling stage's C2 is split into C2H and C2X, and each row is
read twice from the one charge: at high gain (HG, C1/C2H = 4) while GAIN is
high, then at low gain (LG, C1/(C2H + C2X) = 1). OUT starts near VCML in the
dark and falls with light. MODE and LIN both high give a linear test pass of
four rows (VREF, T1, T2 and T3 at S2), and the tester fits both gains
(`doc/datasheet.rst`, section 10).

## 3 Results

Run K, `.ci/run` on a clean clone of commit f553e30 with an empty HOME,
covered the lin-log column and its dual-gain linear mode. signoff/pixel.toml,
colload.toml and dssample.toml ended in SIGNOFF PASS. In
signoff/dumrdr.toml every built row was met and the only failing rows were
the three of the shared ADC, not built yet and listed in `signoff/pending`,
but it ended in SIGNOFF FAIL. The planted OTA fault was not caught at slow,
because the model's stage deck divided by the broken stage's zero gain.
That is mended after run K (the model bench then fails model_gain at every
corner on the patched copy), and no full CI has been run since. In run K
the pixel, the column sink and the sampling stage are simulated from their
extracted layouts and every other block from its schematic (signoff labels
the column's figures schematic, since not every block is drawn). The
datasheet, `doc/datasheet.rst`, gives every row at each corner with its
limit, margin, source and run, the row timing of both modes, the model's
curves and the tester procedures. The main figures of run K, and of run M
(`make fpn-many` on 4ef5f2b, before the stage was split, 120 fixed seeds a
corner outside CI), are listed below with their limits.

| figure | limit | typ | slow | fast |
|---|---|---|---|---|
| readout, smallest output step 10 pA to 100 nA, whole column and sequencer | at least 30 mV | 47.68 | 37.30 | 57.56 |
| offset FPN after correction, log region (1 nA), 40 samples | at most 6 mV | 1.16 | 1.11 | 1.24 |
| offset FPN after correction, linear region (10 pA), 40 samples | at most 2 mV | 1.08 | 1.02 | 1.17 |
| the same over 120 seeds (run M, 117, 120 and 118 ran), log and linear | printed | 1.12, 1.44 | 1.02, 1.30 | 1.26, 1.55 |
| offset FPN before correction, log and linear, 40 samples | printed | 10.08, 8.46 | 9.69, 8.15 | 10.45, 8.75 |
| test-mode gain, on the sequencer's own test pass | 0.7 to 0.95 V/V | 0.848 | 0.843 | 0.854 |
| OTA phase margin, every lin-log and linear state, OUT from 30 fF to 1 pF | at least 60 deg | 74.3 | 73.6 | 74.6 |
| linear mode, smallest LG step, dark to 40 pA, whole column | at least 30 mV | 61.9 | 60.4 | 64.0 |
| linear mode, HG/LG ratio over 5 to 20 pA, smallest and largest | 3.8 to 4.2 | 3.969 | 3.971 | 3.966 |
| linear mode, FPN of a 10 pA pixel at LG and at HG over 4, 40 samples | at most 2 mV (project) | 0.50, 0.50 | | |
| linear test pass, HG and LG gain from the tester script | 2.8 to 3.8, 0.7 to 0.95 V/V (project) | 3.370, 0.851 | 3.362, 0.846 | 3.375, 0.823 |
| model's log slope against the transistors' DC slope, 10 pA to 100 nA | at most 3 mV/dec | 0.08 | 0.11 | 0.11 |
| model's HG/LG ratio against the transistors' | at most 2 % (project) | 0.69 | 0.63 | 0.77 |
| shared ADC, 16 codes through the whole readout path, largest off the best line (by hand, `make adc`) | at most 1 LSB | 0.49 | 0.49 | 0.29 |
| shared ADC, offset at 0.8 V and gain error (by hand) | printed | 9.7 LSB, +0.03 % | 6.7 LSB, +0.03 % | 13.1 LSB, +0.07 % |
| ADC model, worst DNL and INL over every code, 40 seeds | at most 1 LSB (project) | 0.84, 0.48 | 0.88, 0.49 | 0.88, 0.48 |
| ADC model's codes against the transistors', mean removed | at most 1.5 LSB (project) | 0.75 | 0.88 | 0.94 |
| ADC buffer loop phase margin driving the DAC | at least 60 deg | 68.7 | 78.9 | 65.2 |

The column model predicts corrected FPN of 1.40, 1.25 and 1.56 mV linear
and 1.26, 1.17 and 1.38 mV log, within -3.3% to +0.3% of run M (corrected
linear) and -6.0% to -3.8% (uncorrected). In run P (below) the digital block's
testbench finds 0 failures against its row-timing model of both modes and
the reset test 0 unknown outputs. The routed block, with the SAR and the
column scan, has a worst setup slack of 0.70 ns at 40 MHz and a worst hold
slack of 0.13 ns over the slow and fast corners with a 5% derate, and 0
violations. Eight planted faults are in place: a narrow Miller
capacitor (driver_stability), a slip in the OTA's mirror (the model's
test-mode gain, model_gain), S1 moved onto the row-line edge, PHIX made
with PHIA in linear rows and a column select that falls a clock late (all
three the logic bench), a missing unit in the ADC's DAC (adcdac_weights), a
missing via in the pixel layout and a missing capacitor unit in the
sampling stage (LVS).

Run N, `.ci/run` on a clean clone of 5e8b262 with an empty HOME, ended in
SIGNOFF PASS for all four configurations, with every row met at every
corner, the ADC's included, and all six planted faults caught. It took
78.9 minutes on 8 cores and 508 CPU-minutes. Run O, on a clean clone of
65b51aa on a machine about 1.7 times slower, took 142.4 minutes and 947
CPU-minutes, past CI's 120 minutes, with the adc bench's three runs of 78
to 82 minutes as its longest path (design note 40).

Run P, `.ci/run` on a clean clone of 7dede96 with an empty HOME on the
machine of run O, ended in SIGNOFF PASS for all four configurations, with
every row met at every corner and all eight planted faults caught, in
119.8 minutes and 856 CPU-minutes. Other simulations shared its 8 cores
for its first 38 minutes. CI on 031212c, the same design, passed in 116.5
minutes. The adc and adcdac benches run as four runs side by side, the
stability bench simulates its amplifiers one after the other, and the
testmode bench replays the sequencer. CI still misses the 40 minutes and
320 CPU-minutes set for it (pending `ci-time`). The longest run of each
bench in run P, wall time under CI's load, is listed below.

| bench | runs | longest run, minutes |
|---|---|---|
| frame | 3 | 64.4 |
| adc | 3 | 57.1 |
| linframe | 3 | 15.3 |
| testmode (dssample.toml) | 3 | 10.7 |
| flow | 1 | 8.8 |
| testmode | 3 | 8.6 |
| lagdim | 3 | 7.8 |
| adcdac | 3 | 7.7 |
| lag | 3 | 6.5 |
| adcdacsettle | 3 | 6.4 |
| fpn | 120 | 4.7 |
| the other 17 benches | 96 | under 4 |

Rows and parts that are not met or not built stand in `signoff/pending`,
which CI prints. The review of the plan, of the first cut, of the change to
the row timing and of the additions is in `doc/design_review.rst`, and each
failure met while building is in `doc/design_notes.rst`.

## 4 Use

Two commands set up a fresh machine and run the main job, the whole column
with its sequencer reading its decade ladder (10 pA to 100 nA) at typical:

```
python3 -m pip install -r requirements.txt && make frame
```

and the tests:

```
python3 -m pip install -r requirements.txt && make test
```

`make sim BENCH=settle CORNER=slow` runs one bench at one corner, `make layout`
draws the core into `build/gds/`, and `make crossings` runs each block's
shortest bench at the four crossed corners (outside CI). `make logic-bench`
runs the sequencer's own testbench and reset test in Icarus, `make flow` the
stock OpenROAD flow on the sequencer (`make flow-plot` draws it), and
`make model-curves` characterises the model at the three corners and draws
its curves, and `make fpn-many` runs the fpn bench over 120 fixed seeds a
corner and, when every run finishes, writes its datasheet table
(`doc/results_fpn_many.rst`), and `make linfpn-many` does the same for the
linear mode's FPN (`doc/results_linfpn_many.rst`). `make timing-plot` draws
the row timing of both modes from the RTL, and `make results RESULTS_RUN=name`
writes the datasheet's row table from a whole `make signoff`. `make adc` runs the shared ADC's
whole-path bench alone at the three corners (four runs side by side each) and
`make adc-curves` draws its DNL, INL and codes (`doc/adc_linearity.png`).
`.ci/run` installs what it uses, runs the tests and the whole sign-off, with
the sign-off configurations side by side.

The scripts below serve the tester and the benches alike. Each fails with a
clear message on a missing or garbled input.

| command | input | prints |
|---|---|---|
| `python3 -m dumrdr.tester POINTS` | three lines of reset-drain level and output, in V | `gain`, `offset_mv` |
| `python3 -m dumrdr.tester OUTPUTS --vdd 3.3` | one line of three test-mode outputs a column, in V | each column's gain, offset and pass or fail |
| `python3 -m dumrdr.tester --linear POINTS` | four lines of S1, S2, HG and LG output of the linear test pass, in V | `linear_gain_hg`, `linear_gain_lg`, their offsets and ratio |
| `python3 -m dumrdr.model PARAMS` | a parameter file that the `model` bench writes | the model's figures (see `--help`) |
| `python3 -m dumrdr.results VALUES ROWS... --run R --source S --out F [--note ROW TEXT]` | a run's `spec/values.csv` and the files holding its rows | the datasheet's table of rows, a note joined to a row's description |
| `python3 -m dumrdr.fpn TABLE --raw COLUMN --corrected COLUMN` | CSV, one pixel a row | sigma before and after correction |
| `python3 -m dumrdr.settling WAVE --edges 2u 7u --step 1.5` | time and level columns | settling time of each step, `time_us` the worst |

## 5 Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Python 3.11
with NumPy, Matplotlib and pytest, KLayout with its Python module, Magic and
Netgen, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command on this
machine. `signoff` judges every row of `signoff/dumrdr.limits.toml` (a copy of
the locked limits) at the typical, slow and fast corners, and the drawn
core's DRC, LVS and rows through `signoff/pixel.toml`, `colload.toml` and
`dssample.toml`. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## 6 Files

| path | contents |
|---|---|
| `cells/` | leaf cells, one subcircuit a file |
| `levels/` | column, rows and the whole IP as includes |
| `layout/` | the drawing script of the column core |
| `rtl/` | sequencer (`sequencer.sv`) and the run that prints its transitions |
| `rtl/bench/` | the sequencer's testbench, its row-timing reference model and the reset test |
| `flow/` | configuration, constraints and script of the OpenROAD flow of the sequencer |
| `benches/` | one ngspice deck per bench, the photodiode model, shared supplies, the crossings configuration |
| `benches/blocks/` | block benches run while designing |
| `benches/model/` | block decks of the model's characterisation |
| `dumrdr/` | the column model and its characterisation, gm/ID tables, settling, FPN, tester and datasheet scripts |
| `tests/` | pytest cases, planted faults and lag records in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, gm/ID tables, layout, timing and model plots |
| `signoff/` | sign-off configurations, locked limits, pending list |

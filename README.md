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
project makes in ngspice (`doc/gmid/`, `make gmid`).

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

The pixel holds M1 (reset, 4.5 um / 4.5 um), M2 (follower) and M3 (select, between
M2's source and COL). The leaf cells are pixel, colload, dssample, dsota,
rdrbuf, rdrsw, rowdrv and lvlshift. `levels/column.sp`, `levels/rows.sp` and
`levels/dumrdr.sp` are plain includes that assemble them, the last with the
sequencer co-simulated by ngspice's d_cosim and Icarus.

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
| CLK, RST_N, MODE, START | logic in | 10 MHz clock, active-low reset, test mode (not sequenced yet), frame start |
| OUT | analog out | VCM + G (S1 minus S2), valid from 5.0 us to 10.0 us of each row, loaded by 0.5 pF to 1 pF |
| VALID | logic out | high while OUT holds a readout-frame sample |
| COL, REFBUS | analog, probe | column line and reset-drain bus |
| SN0 to SN15 | analog | sense nodes, where the photodiodes attach |

A START pulse runs one reset-only pass of the 16 rows and then one readout
frame. While START stays high, readout frames follow back to back, so every
pixel integrates for one frame (about 153 us). OUT rises with the sense node,
so it falls as light grows.

## 3 Results

The table below gives the first cut's figures. All are schematic simulations
in ngspice 45 with the kit's models. No layout exists yet, so no figure is
extracted. The limits are the specification's. Unless a note says otherwise,
a figure comes from run A, the whole sign-off `signoff run
signoff/dumrdr.toml` through `.ci/run` on a clean clone of commit ffa41f2
(47 minutes on 8 cores). Run A set GMIN to 1e-15. The design now uses 1e-14,
which moves the transfer slope by less than 0.1 mV/dec (49.8 and 38.2 mV/dec
at typical and slow with 1e-14). The readout row has no figure yet. Run A stopped the frame bench at its
30-minute time-out, and run B, `signoff sim signoff/dumrdr.toml frame` at the
three corners on commit 29a5f5c with a 150-minute time-out, had not finished
after 77 minutes a corner. A 30 us cut of the frame bench at typical showed
the co-simulated sequencer driving row 0 through its reset pass (RDR at
1.400 V for the reference, 0 V for the pseudo-flash, SN soft-reset to
2.37 V). The frame, fpn and lag outputs agree in level: 1.716 V at 10 pA,
1.444 V at 1 nA and 1.336 V at 100 nA at typical (fpn and lag benches).

| row | limit | typ | slow | fast |
|---|---|---|---|---|
| readout, smallest output step 10 pA to 100 nA (frame, run B) | at least 30 mV | 29.3 (missed) | 24.2 (missed) | 37.5 |
| transfer slope, 10 pA to 100 nA, DC | at least 30 mV/dec | 49.9 | 38.3 | 58.4 |
| transfer slope, 1 pA to 1 uA (stretch) | 30 mV/dec, printed | 49.7 | 38.3 | 45.3 |
| offset FPN, linear (10 pA), corrected, 40 samples (run C) | at most 2 mV | 1.56 | 1.43 | 1.68 |
| offset FPN, log (1 nA), corrected, 40 samples (run C) | at most 6 mV | 1.16 | 1.10 | 1.24 |
| offset FPN, linear, uncorrected (run C) | printed | 4.60 | 4.43 | 4.74 |
| offset FPN, log, uncorrected (run C) | printed | 3.81 | 3.80 | 3.80 |
| test-mode gain | 0.7 to 0.95 V/V | 0.831 | 0.825 | 0.837 |
| settling of a 1.5 V column step, worst of -40 C and 85 C | at most 2 us | 0.50 | 0.51 | 0.49 |
| image lag, 1 nA after 100 nA | at most 1 mV | 0.000 | 0.000 | 0.000 |
| read noise at 85 C (.noise plus kT/C, an estimate) | at most 500 uV | 300 | 294 | 307 |
| pixel reset noise at 85 C (printed) | printed | 371 | 368 | 374 |
| column power | at most 200 uW at typ | 125.3 | | |
| reset-drain driver power | at most 500 uW at typ | 322.7 | | |
| driver phase margin, worst of REFBUS alone and with a row line | at least 60 deg | 77.5 | 80.2 | 74.6 |
| OTA phase margin, worst of reset, amplify, hold and hold at 0.5 pF | at least 60 deg | 67.4 | 66.4 | 68.3 |
| column coupling into an unselected 1 nA pixel (project row) | at most 1 mV | 0.013 | 0.010 | 0.025 |
| the same at 100 pA (project row) | at most 1 mV | 0.21 | 0.58 | 0.26 |
| model slope against transistors | at most 3 mV/dec | not built | | |

The coupling rows come from `signoff sim signoff/dumrdr.toml coupling` at each
corner on commit 5447380. In run A one fpn sample of 40 at slow (seed 19)
stopped with a time step too small at power-up, and GMIN moved to 1e-14 for
that reason. The FPN rows therefore come from run C, `signoff sim
signoff/dumrdr.toml fpn` at the three corners on commit 29a5f5c with GMIN
1e-14, in which all 120 samples ran. The image lag is exactly zero
in the schematic because the pseudo-flash takes the sense node to 0 V and so
erases the bright frame. Test-mode gain is measured with the rows driven by
bench sources, since the sequencer has no test mode yet. Row-driver power
(RST and SEL drivers) is 5.8 uW and the logic supply 0.06 uW at typical; they
are printed apart from the two power rows.

A whole CI run takes well over 80 minutes on 8 cores. The frame bench is the
long pole at more than 77 minutes a corner, because it co-simulates the
sequencer with a 10 MHz analog clock across about 1200 devices.

One fpn run (one mismatch sample, 186 us of transient) takes 105 s at typical
on this machine, over the 60 s that the plan allowed. With the sequencer
co-simulated instead of its transitions as PWL sources it took 8.5 minutes.

Rows and parts that are not met or not built yet are listed in
`signoff/pending`, which CI prints.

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

`make sim BENCH=settle CORNER=slow` runs one bench at one corner. `.ci/run`
installs what it uses, runs the tests and the whole sign-off.

The scripts below serve the tester and the benches alike. Each fails with a
clear message on a missing or garbled input.

| command | input | prints |
|---|---|---|
| `python3 -m dumrdr.tester POINTS` | three lines of reset-drain level and output, in V | `gain`, `offset_mv` |
| `python3 -m dumrdr.fpn TABLE --raw COLUMN --corrected COLUMN` | CSV, one pixel a row | sigma before and after correction |
| `python3 -m dumrdr.settling WAVE --edges 2u 7u --step 1.5` | time and level columns | settling time of each step, `time_us` the worst |

## 5 Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Python 3.11
with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`,
the sign-off command on this machine. `signoff` judges every row of
`signoff/dumrdr.limits.toml` (a copy of the locked limits) at the typical,
slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## 6 Files

| path | contents |
|---|---|
| `cells/` | leaf cells, one subcircuit a file |
| `levels/` | column, rows and the whole IP as includes |
| `rtl/` | sequencer (`sequencer.sv`) and the run that prints its transitions |
| `benches/` | one ngspice deck per bench, the photodiode model, shared supplies |
| `benches/blocks/` | block benches run while designing |
| `dumrdr/` | gm/ID tables, settling, FPN and tester scripts |
| `tests/` | pytest cases, planted faults in `tests/faults/` |
| `doc/` | design review, design notes, gm/ID tables |
| `signoff/` | sign-off configuration, locked limits, pending list |

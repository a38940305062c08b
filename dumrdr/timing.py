# ---------------------------------------------------------------------------
# timing.py    row timing diagram from the sequencer RTL
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from dumrdr.controls import SIGNALS, ControlsError, transitions

ROW_US = 10.0
SAMPLE_SIGNAL_US = 2.4

LINEAR_ROW_US = 20.0

TRACES = (("SEL0", "seli0"), ("RST0 at VDD", "rsti0"), ("RDR0 off VDD", "offi0"),
          ("RDR0 on REFBUS", "refi0"), ("RDR0 to GND", "flashi0"), ("SEL1", "seli1"),
          ("PHIR", "phiri"), ("PHIC", "phici"), ("PHIA", "phiai"), ("PHIN", "phini"),
          ("VALID", "valid"), ("TEN", "teni"), ("TSEL0", "tsel0i"), ("TSEL1", "tsel1i"))

LINEAR_TRACES = (("SEL0", "seli0"), ("RST0 at VDD", "rsti0"), ("RST0 at VSS", "lowi0"),
                 ("RDR0 off VDD", "offi0"), ("RDR0 on REFBUS", "refi0"), ("RDR0 to GND", "flashi0"),
                 ("SEL1", "seli1"), ("PHIR", "phiri"), ("PHIC", "phici"), ("PHIK", "phiki"),
                 ("PHIA", "phiai"), ("PHIX", "phixi"), ("PHIN", "phini"), ("VALID", "valid"),
                 ("GAIN", "gain"), ("TSEL0", "tsel0i"), ("TSEL1", "tsel1i"))


def row_origin(changes):
    """Start of the first sampled row: PHIR's first opening less 2.4 us."""
    column = SIGNALS.index("phiri")
    for (_, before), (time, after) in zip(changes, changes[1:]):
        if before[column] == 1 and after[column] == 0:
            return time / 1000.0 - SAMPLE_SIGNAL_US
    raise ControlsError("PHIR never opens, so no row was sampled")


def waveform(changes, name, origin):
    """Times (us from the row start) and levels of one line."""
    column = SIGNALS.index(name)
    times = [(time / 1000.0) - origin for time, _ in changes]
    levels = [levels[column] for _, levels in changes]
    return times, levels


def draw(panels, out, traces=TRACES, row_us=ROW_US):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(panels), figsize=(9.6, 5.4), dpi=100, sharey=True)
    for axis, (title, changes) in zip(axes, panels):
        origin = row_origin(changes)
        for index, (label, name) in enumerate(traces):
            times, levels = waveform(changes, name, origin)
            base = (len(traces) - 1 - index) * 1.5
            axis.step(times, [base + 0.9 * level for level in levels], where="post", linewidth=1.1)
        axis.set_xlim(-0.5, row_us + 0.5)
        axis.set_xticks(range(0, int(row_us) + 1, int(row_us) // 10))
        axis.grid(axis="x", linewidth=0.4, alpha=0.6)
        axis.set_xlabel("time from row start (us)")
        axis.set_title(title, fontsize=10)
    axes[0].set_yticks([(len(traces) - 1 - index) * 1.5 + 0.45 for index in range(len(traces))])
    axes[0].set_yticklabels([label for label, _ in traces], fontsize=8)
    figure.suptitle("Sequencer RTL in Icarus, row 0, lines at the sequencer's outputs", fontsize=10)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw one readout row and one test row of the sequencer.")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--linear", action="store_true", help="draw a linear readout row and a linear test row")
    parser.add_argument("sources", nargs="+", help="SystemVerilog files")
    args = parser.parse_args(argv)

    try:
        if args.linear:
            # The linear reset pass takes 320 us, so readout row 0 starts near 325 us
            readout = transitions(args.sources, 5000, 6000, 350000, mode=0, lin=1)
            test = transitions(args.sources, 5000, 6000, 30000, mode=1, lin=1)
            draw([("linear readout row", readout), ("linear test row 0, VREF at S1 and S2", test)],
                 args.out, LINEAR_TRACES, LINEAR_ROW_US)
            return 0
        # A START pulse runs the reset pass first, so the readout row 0 starts near 165 us
        readout = transitions(args.sources, 5000, 6000, 180000, mode=0)
        test = transitions(args.sources, 5000, 6000, 20000, mode=1)
        draw([("readout row", readout), ("test row, T1 on REFBUS until PHIA closes", test)], args.out)
    except ControlsError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# controls.py    sequencer transitions as PWL sources for benches
# ---------------------------------------------------------------------------

import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROW_LINES = ("rsti", "lowi", "seli", "offi", "refi", "flashi")
SHARED_LINES = ("phini", "phiri", "phici", "phiki", "phiai", "phixi", "lini",
                "tsel0i", "tsel1i", "teni", "valid", "gain")
PRINTED_ROWS = 5
DEFAULT_ROWS = 2
RESET_RELEASE_NS = 4000.0
EDGE_NS = 2.0


class ControlsError(RuntimeError):
    pass


def signals(rows=DEFAULT_ROWS):
    """Source names for rows 0 to rows - 1, then the shared lines."""
    if not 1 <= rows <= PRINTED_ROWS:
        raise ControlsError(f"rows must be 1 to {PRINTED_ROWS}, not {rows}")
    return tuple(f"{line}{row}" for row in range(rows) for line in ROW_LINES) + SHARED_LINES


SIGNALS = signals()


def check_times(start_ns, stop_ns, end_ns):
    if not RESET_RELEASE_NS < start_ns < stop_ns <= end_ns:
        raise ControlsError(f"times must satisfy {RESET_RELEASE_NS:g} ns (reset release) < start < stop <= end, "
                            f"not start {start_ns:g}, stop {stop_ns:g}, end {end_ns:g}")


def parse(text, rows=DEFAULT_ROWS):
    """(time in ns, levels) for each printed change, levels in the order of signals(rows)."""
    names = signals(rows)
    printed = tuple(f"{line}{row}" for row in range(PRINTED_ROWS) for line in ROW_LINES) + SHARED_LINES
    columns = [printed.index(name) for name in names]

    changes = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].isdigit():
            continue
        if len(words) != 1 + len(printed):
            raise ControlsError(f"a printed line has {len(words) - 1} levels, not {len(printed)}: {line}")
        picked = [words[1 + column] for column in columns]
        if any(word not in ("0", "1") for word in picked):
            # Lines are unknown until the first clock edge inside reset
            if not changes and int(words[0]) < RESET_RELEASE_NS * 1000:
                continue
            raise ControlsError(f"a line is unknown at {int(words[0]) / 1000} ns: {line}")
        levels = [int(word) for word in picked]
        if changes and levels == changes[-1][1]:
            continue
        changes.append((int(words[0]) / 1000.0, levels))
    if not changes:
        raise ControlsError("the sequencer printed no transitions")
    return changes


def check_second_pass(stop_ns, end_ns, lin_ns, restart_ns, restop_ns):
    if lin_ns and not 0 < lin_ns < end_ns:
        raise ControlsError(f"LIN must rise before the end, not at {lin_ns:g} ns")
    if restart_ns and not stop_ns < restart_ns < restop_ns <= end_ns:
        raise ControlsError(f"the second START must satisfy stop < restart < restop <= end, "
                            f"not restart {restart_ns:g}, restop {restop_ns:g}")


def transitions(sources, start_ns, stop_ns, end_ns, mode=0, lin=0, rows=DEFAULT_ROWS,
                lin_ns=0, restart_ns=0, restop_ns=0):
    """(time in ns, levels) for each change of the lines, from Icarus."""
    check_times(start_ns, stop_ns, end_ns)
    check_second_pass(stop_ns, end_ns, lin_ns, restart_ns, restop_ns)
    signals(rows)
    for source in sources:
        if not Path(source).is_file():
            raise ControlsError(f"{source} is missing")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ControlsError(f"{tool} is not on PATH")

    with tempfile.TemporaryDirectory() as folder:
        program = Path(folder, "controls.vvp")
        built = subprocess.run(["iverilog", "-g2012", "-s", "controls", "-o", str(program), *map(str, sources)],
                               capture_output=True, text=True)
        if built.returncode:
            raise ControlsError(f"iverilog failed: {built.stderr.strip()}")
        ran = subprocess.run(["vvp", "-n", str(program), f"+start_ns={start_ns}", f"+stop_ns={stop_ns}",
                              f"+end_ns={end_ns}", f"+mode={int(bool(mode))}", f"+lin={int(bool(lin))}",
                              f"+lin_ns={lin_ns}", f"+restart_ns={restart_ns}", f"+restop_ns={restop_ns}"],
                             capture_output=True, text=True)
        if ran.returncode:
            raise ControlsError(f"vvp failed: {ran.stderr.strip()}")
    return parse(ran.stdout, rows)


def pwl_sources(changes, end_ns, rows=DEFAULT_ROWS):
    """One PWL source at VDDD for each line, with 2 ns edges."""
    lines = []
    for index, name in enumerate(signals(rows)):
        level = changes[0][1][index]
        points = [(0.0, level)]
        for time, levels in changes[1:]:
            if levels[index] != level:
                points += [(time, level), (time + EDGE_NS, levels[index])]
                level = levels[index]
        points.append((end_ns, level))
        words = " ".join(f"{time:g}n {'{vddd}' if value else '0'}" for time, value in points)
        lines.append(f"v{name} {name}_src 0 pwl({words})")
        lines.append(f"r{name} {name}_src {name} 1k")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sequencer's line transitions as PWL sources.")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    parser.add_argument("--start-ns", type=float, default=5000, help="START rises (default 5000)")
    parser.add_argument("--stop-ns", type=float, default=6000, help="START falls (default 6000)")
    parser.add_argument("--end-ns", type=float, required=True, help="last time written")
    parser.add_argument("--rows", type=int, default=DEFAULT_ROWS,
                        help=f"rows written from row 0 (default {DEFAULT_ROWS}, at most {PRINTED_ROWS})")
    parser.add_argument("--mode", action="store_true", help="MODE high, a test pass")
    parser.add_argument("--lin", action="store_true", help="LIN high, a linear pass")
    parser.add_argument("--lin-ns", type=float, default=0, help="LIN rises (default never)")
    parser.add_argument("--restart-ns", type=float, default=0, help="START rises again (default never)")
    parser.add_argument("--restop-ns", type=float, default=0, help="START falls again")
    parser.add_argument("sources", nargs="+", help="SystemVerilog files")
    args = parser.parse_args(argv)

    try:
        changes = transitions(args.sources, args.start_ns, args.stop_ns, args.end_ns,
                              mode=args.mode, lin=args.lin, rows=args.rows, lin_ns=args.lin_ns,
                              restart_ns=args.restart_ns, restop_ns=args.restop_ns)
        sources = pwl_sources(changes, args.end_ns, args.rows)
    except ControlsError as error:
        print(f"controls: {error}", file=sys.stderr)
        return 1
    passes = ("linear " if args.lin else "lin-log ") + ("test" if args.mode else "reset and readout")
    if args.lin_ns:
        passes += ", then linear"
    header = ["* generated by dumrdr.controls from the sequencer RTL, do not edit",
              f"* {passes} passes, rows 0 to {args.rows - 1}",
              f"* START {args.start_ns:g} ns to {args.stop_ns:g} ns, written to {args.end_ns:g} ns"]
    if args.lin_ns:
        header.append(f"* LIN rises at {args.lin_ns:g} ns")
    if args.restart_ns:
        header.append(f"* START again {args.restart_ns:g} ns to {args.restop_ns:g} ns")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(header + sources) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

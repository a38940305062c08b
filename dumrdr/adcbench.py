# ---------------------------------------------------------------------------
# adcbench.py    the adc bench as four runs side by side, and the ADC model
# ---------------------------------------------------------------------------
# benches/adc.sp converts the 16 levels in one transient of 6.7 us, at about
# 500 time points a 25 ns clock (design notes 36 and 40). Each conversion
# samples its own column afresh, so the bench runs as four decks side by
# side, each the same circuit with a share of the levels on the columns that
# the scan converts first, stopped after that share's codes. A run that does
# not start at level 0 first converts the level before its share and drops
# that code, so that the buses, the buffer and the array meet its first level
# as they do in one run of all 16: without it, level 12 at fast read one code
# lower. The codes and sampled levels are joined into one adc.txt, and the
# ADC model's block runs and comparison follow as the deck's post did.
#
# Run by signoff as the adc bench's command, with SIGNOFF_DIR, _HEADER,
# _NETLIST, _CORNER, _VDD, _VDDD and _TEMP set.

import argparse
import sys
import time
from pathlib import Path

from . import adcmodel
from .characterise import environment
from .readers import read_columns
from .runs import RunError, set_line, side_by_side, simulate

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "benches" / "adc.sp"
READOUT = ROOT / "levels" / "readout.sp"
LOGIC   = ROOT / "build" / "rtl" / "sar_clocked.vvp"

LEVELS = 16
RUNS   = 4          # ngspice processes at once
WARMUP = 1          # conversions before a run's share that starts past level 0


def compose(header, netlist, first, conversions):
    """The adc deck with the corner's header and cells, converting levels first to first + conversions - 1."""
    title, _, body = DECK.read_text().partition("\n")
    includes = {".include ../levels/readout.sp": f'.include "{READOUT}"'}
    body = "\n".join(includes.get(line.strip(), line) for line in body.split("\n"))
    # ngspice lowers the case of a path in sim_args, so the logic is linked
    # into the run's folder under a name in lower case.
    cosim = '"$ROOT/build/rtl/sar_clocked.vvp"'
    if body.count(cosim) != 1:
        raise RunError(f"{DECK}: no single {cosim}")
    body = body.replace(cosim, '"./sar_clocked.vvp"')
    body = set_line(body, ".param first", first, DECK)
    body = set_line(body, ".csparam conversions", conversions, DECK)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def shares(runs):
    """(first level, levels) of each run, so that the runs' conversions differ by one at most."""
    conversions = LEVELS + (runs - 1) * WARMUP
    sizes = [conversions // runs + (run < conversions % runs) for run in range(runs)]
    found, first = [], 0
    for run, size in enumerate(sizes):
        levels = size - WARMUP * (run > 0)
        if levels < 1:
            raise RunError(f"{runs} runs leave a run without a level of its own")
        found.append((first, levels))
        first += levels
    return found


def share(work, header, netlist, first, levels):
    """One run's lines of adc.txt, checked to hold levels first to first + levels - 1."""
    warmup = WARMUP * (first > 0)
    start = first - warmup
    folder = work / f"levels{first}"
    seconds = simulate(folder, compose(header, netlist, start, warmup + levels), {"sar_clocked.vvp": LOGIC})
    table = read_columns(folder / "adc.txt", 3)
    numbers = [int(round(number)) for number in table[:, 0]]
    wanted = [(start + k) % LEVELS for k in range(warmup + levels)]
    if numbers != wanted:
        raise RunError(f"{folder}/adc.txt holds levels {numbers}, not {wanted}")
    lines = [line for line in (folder / "adc.txt").read_text().splitlines() if line.strip()]
    print(f"levels {first} to {first + levels - 1}, after {warmup} more: {seconds / 60:.1f} min in {folder}",
          file=sys.stderr)
    return lines[warmup:], seconds


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dumrdr.adcbench",
                                     description="the adc bench as runs side by side, and the ADC model's comparison")
    parser.add_argument("--runs", type=int, default=RUNS, help="runs side by side, each converting a share of the 16 levels")
    parser.add_argument("--seeds", type=int, default=adcmodel.SEEDS, help="fixed seeds of the array's mismatch")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once, the runs unless given")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    started = time.monotonic()
    try:
        if not 1 <= args.runs <= LEVELS:
            raise RunError(f"{args.runs} runs can't share {LEVELS} levels")
        if args.jobs is not None and args.jobs < 1:
            raise RunError("--jobs needs at least 1")
        work = Path(environment("SIGNOFF_DIR"))
        header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
        for path in (header, netlist, DECK, READOUT, LOGIC):
            if not path.is_file():
                raise RunError(f"{path}: no such file" + " (make rtl)" * (path == LOGIC))
        # The model's block runs take the first place that a run leaves.
        jobs = [(share, (work, header, netlist, first, levels)) for first, levels in shares(args.runs)]
        *done, blocks = side_by_side(jobs + [(adcmodel.block_runs_at_corner, (work, header, netlist))], args.jobs or args.runs)
        codes = work / "adc.txt"
        codes.write_text("\n".join(line for lines, _ in done for line in lines) + "\n")
        adcmodel.bench_codes(codes)
        results = adcmodel.compare(codes, work, blocks, args.seeds)
    except (RunError, *adcmodel.ERRORS) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"adc_longest_run_min = {max(seconds for _, seconds in done) / 60:.1f}")
    print(f"adcbench_run_min = {(time.monotonic() - started) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

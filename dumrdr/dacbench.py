# ---------------------------------------------------------------------------
# dacbench.py    the DAC's weight bench as runs side by side
# ---------------------------------------------------------------------------
# benches/blocks/adcdac.sp weighs each bit and the whole array in 11 cycles
# of 100 ns, about 1,000 time points each (design note 40). Each cycle parks
# and samples the array afresh, so the cycles run as up to four decks side by
# side, each with its share of the cycles from 150 ns on, and the steps are
# joined into the weights here.
#
# Run by signoff as the adcdac bench's command, with SIGNOFF_DIR, _HEADER
# and _NETLIST set.

import argparse
import re
import sys
import time
from pathlib import Path

from . import adc
from .characterise import CharacteriseError, environment
from .runs import RunError, set_line, side_by_side, simulate

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "adcdac.sp"

CYCLES = adc.BITS + 1      # one a bit, then the whole array
RUNS   = 4
WINDOW = 100e-9 * CYCLES   # the cycles' span, over which the power is averaged

PRINTED = re.compile(r"^\s*(step_\d+|energy)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def compose(header, netlist, first, cycles):
    """The weight deck with the corner's header and cells, running cycles first to first + cycles - 1."""
    title, _, body = DECK.read_text().partition("\n")
    body = set_line(body, ".param first", first, DECK)
    body = set_line(body, ".param cycles", cycles, DECK)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def shares(runs):
    """(first cycle, cycles) of each run, the longer shares first."""
    sizes = [CYCLES // runs + (run < CYCLES % runs) for run in range(runs)]
    return [(sum(sizes[:run]), size) for run, size in enumerate(sizes)]


def share(work, header, netlist, first, cycles):
    """One run's steps {cycle: V} and its supplies' energy in J."""
    folder = work / f"cycles{first}"
    seconds = simulate(folder, compose(header, netlist, first, cycles))
    printed = {}
    for name, value in PRINTED.findall((folder / "run.log").read_text(errors="replace")):
        printed[name] = float(value)
    wanted = [f"step_{cycle}" for cycle in range(first, first + cycles)] + ["energy"]
    missing = [name for name in wanted if name not in printed]
    if missing or len(printed) != len(wanted):
        raise RunError(f"{folder}/run.log printed {sorted(printed)}, not {wanted}")
    print(f"cycles {first} to {first + cycles - 1}: {seconds / 60:.1f} min in {folder}", file=sys.stderr)
    return {cycle: printed[f"step_{cycle}"] for cycle in range(first, first + cycles)}, printed["energy"]


def weights(steps):
    """Figures of the steps of bits 0 to 9 and of the whole array, as the deck once printed them."""
    lsb = steps[CYCLES - 1] / 512
    weight = [steps[bit] / lsb for bit in range(adc.BITS)]
    terminating = 1024 - sum(weight)
    below, carry, whole = terminating, 0.0, 0.0
    for bit, value in enumerate(weight):
        carry = max(carry, abs(value - below))
        whole = max(whole, abs(value - 2 ** bit))
        below += value
    results = {f"weight_b{bit}": value for bit, value in enumerate(weight)}
    results |= {"lsb_top_uv": 1e6 * lsb, "weight_terminating": terminating,
                "weight_error_lsb": carry, "weight_whole_error_lsb": whole}
    return results


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dumrdr.dacbench",
                                     description="the DAC's bit weights from runs side by side")
    parser.add_argument("--runs", type=int, default=RUNS, help="runs side by side, each weighing a share of the 11 cycles")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once, the runs unless given")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    started = time.monotonic()
    try:
        if not 1 <= args.runs <= CYCLES:
            raise RunError(f"{args.runs} runs can't share {CYCLES} cycles")
        if args.jobs is not None and args.jobs < 1:
            raise RunError("--jobs needs at least 1")
        work = Path(environment("SIGNOFF_DIR"))
        header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
        for path in (header, netlist, DECK):
            if not path.is_file():
                raise RunError(f"{path}: no such file")
        jobs = [(share, (work, header, netlist, first, cycles)) for first, cycles in shares(args.runs)]
        done = side_by_side(jobs, args.jobs or args.runs)
        steps = {cycle: step for found, _ in done for cycle, step in found.items()}
        results = weights(steps)
        results["power_uw"] = 1e6 * sum(energy for _, energy in done) / WINDOW
    except (RunError, CharacteriseError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"dacbench_run_min = {(time.monotonic() - started) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

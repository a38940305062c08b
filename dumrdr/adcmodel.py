# ---------------------------------------------------------------------------
# adcmodel.py    ADC model from block runs, its figures and curves
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import adc
from .characterise import CharacteriseError, environment, expect, kit_mismatch, number, run_deck, simulate
from .readers import InputError, read_columns
from .spice import SpiceError

ROOT  = Path(__file__).resolve().parent.parent
CELLS  = ROOT / "cells"
BLOCKS = ROOT / "benches" / "blocks"

REFP      = 2.4
REFN      = 0.8
VCMADC    = 1.6
SEEDS     = 40
ROW_S     = 10e-6               # lin-log row
WINDOW_S  = 16 * 300e-9         # sixteen conversions
BUFFER_ON = WINDOW_S + 350e-9   # ON leads the first sample
SAMPLES   = 16

# the buffer's static transfer is taken at these bus levels
BUS_LEVELS = np.linspace(0.8, 2.4, 17)


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Capacitor array from the netlist
# ---------------------------------------------------------------------------

def subcircuits(path):
    """Instance lines of every subcircuit in a netlist, continuation lines joined."""
    if not path.is_file():
        raise ModelError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].lower() == "x":
            found[name].append(words)
    return found


def instance_model(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower()


def unit_count(blocks, name, unit):
    """cap_cmim instances in one subcircuit, through its hierarchy."""
    count = 0
    for words in blocks[name]:
        model = instance_model(words)
        if model == "cap_cmim":
            size = dict(re.findall(r"(?i)\b(w|l)=([0-9.]+)u\b", " ".join(words)))
            if "w" not in size or "l" not in size:
                raise ModelError(f"cells/adcdac.sp: {words[0]} in {name} has no w and l in um")
            unit.add((float(size["w"]), float(size["l"])))
            count += 1
        elif model in blocks:
            count += unit_count(blocks, model, unit)
    return count


def array_units(path=CELLS / "adcdac.sp"):
    """Units on each bottom plate (bits 0 to 9, then the terminating one) and the unit's sides."""
    blocks = subcircuits(path)
    if "adcdac" not in blocks:
        raise ModelError(f"{path}: no subcircuit adcdac")
    plates, unit = {}, set()
    for words in blocks["adcdac"]:
        model = instance_model(words)
        if model not in blocks or len(words) != 4 or words[1].lower() != "top":
            continue
        sizes = set()
        count = unit_count(blocks, model, sizes)
        if count:
            plates[words[2].lower()] = plates.get(words[2].lower(), 0) + count
            unit |= sizes
    names = [f"bot{bit}" for bit in range(adc.BITS)] + ["bott"]
    missing = [name for name in names if name not in plates]
    if missing or len(plates) != len(names):
        raise ModelError(f"{path}: bottom plates {sorted(plates)} are not bot0 to bot9 and bott")
    if len(unit) != 1:
        raise ModelError(f"{path}: the array holds units of {len(unit)} sizes")
    return [plates[name] for name in names], unit.pop()


def array_capacitance(units, unit_um):
    """Array capacitance from cap_cmim's typical 1.5 fF/um2 and 0.04 fF/um of edge."""
    width, length = unit_um
    return sum(units) * (1.5e-15 * width * length + 0.04e-15 * 2 * (width + length))


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

def block_deck(name, folder, header, netlist):
    """A block bench of benches/blocks run by the model, with the corner's header and netlist."""
    path = BLOCKS / f"{name}.sp"
    if not path.is_file():
        raise ModelError(f"{path}: no such block bench")
    title, _, body = path.read_text().partition("\n")
    return run_deck(name, folder, f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}')


def block_runs(work, header, netlist, vddd):
    """Buffer transfer and current, comparator offset, noise and power, array attenuation."""
    runs = {}

    figures = simulate("adcbuffer", work / "adcbuffer", header, netlist, {"vddd_level": vddd})
    transfer = read_columns(work / "adcbuffer" / "buffer.txt", 2)
    if len(transfer) != len(BUS_LEVELS):
        raise ModelError(f"adcbuffer wrote {len(transfer)} levels, not {len(BUS_LEVELS)}")
    runs["buffer_curve"] = (transfer[:, 0], transfer[:, 1])
    runs["buffer_on_a"], runs["buffer_off_a"] = expect(figures, ["buffer_on_a", "buffer_off_a"], "adcbuffer")

    figures = block_deck("adccomp", work / "adccomp", header, netlist)
    offset_mv, noise_uv, power_uw = expect(figures, ["offset_mv", "noise_uv", "power_uw"], "adccomp")
    runs["comparator_offset"] = 1e-3 * offset_mv
    runs["comparator_noise"] = 1e-6 * noise_uv
    runs["comparator_w"] = 1e-6 * power_uw

    figures = simulate("adcarray", work / "adcarray", header, netlist, {"vddd_level": vddd})
    runs["attenuation"], = expect(figures, ["attenuation"], "adcarray")
    if not 0.5 < runs["attenuation"] <= 1.01:
        raise ModelError(f"adcarray: top-plate attenuation {runs['attenuation']:.4f} is outside 0.5 to 1")
    return runs


def converter(units, runs, sigma=0.0, rng=None):
    weights = adc.bit_weights(units, sigma, rng)
    parasitic = weights.sum() * (1 / runs["attenuation"] - 1)
    return adc.Converter(weights, REFP, REFN, top_parasitic=parasitic,
                         comparator_offset=runs["comparator_offset"], buffer_curve=runs["buffer_curve"])


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

def power(runs, vdd):
    """Mean power of the buffer and the comparator over a lin-log row, in W.

    The comparator is taken from its block run while converting, for the
    16 conversions of the row. The array's drivers and references are left
    to the adc bench, which measures the whole path.
    """
    busy = WINDOW_S / ROW_S
    return {
        "buffer": vdd * runs["buffer_on_a"] * BUFFER_ON / ROW_S + vdd * runs["buffer_off_a"] * (1 - BUFFER_ON / ROW_S),
        "comparator": runs["comparator_w"] * busy,
    }


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def bench_codes(path):
    """Levels and codes that the adc bench wrote, by column."""
    table = read_columns(path, 3)
    if len(table) != SAMPLES:
        raise ModelError(f"{path}: {len(table)} conversions, not {SAMPLES}")
    index = table[:, 0].astype(int)
    if sorted(index) != list(range(SAMPLES)):
        raise ModelError(f"{path}: column indices {sorted(index)} are not 0 to 15")
    codes = table[:, 2]
    if np.any(codes < 0) or np.any(codes >= adc.CODES) or np.any(codes != np.round(codes)):
        raise ModelError(f"{path}: a code is not an integer from 0 to 1023")
    return index, table[:, 1], codes.astype(int)


def bench_figures(path, runs, units):
    index, levels, codes = bench_codes(path)
    lsb = (REFP - REFN) / adc.CODES
    error, slope, intercept = adc.best_line_error(levels, codes)
    ideal = 1 / lsb
    model = converter(units, runs)
    predicted = model.convert(levels)
    difference = codes - predicted
    results = {
        "inl_lsb": error,
        "gain_error_pct": 100 * (slope / ideal - 1),
        "offset_lsb": intercept + slope * REFN,
        "model_error_lsb": float(np.max(np.abs(difference))),
        "model_offset_gap_lsb": float(np.mean(difference)),
        "model_shape_error_lsb": float(np.max(np.abs(difference - np.mean(difference)))),
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
    }
    for column, code in zip(index, codes):
        results[f"code{column}"] = int(code)
    table = {"levels": levels.tolist(), "codes": codes.tolist(), "model": np.asarray(predicted).tolist()}
    return results, table


def model_figures(runs, units, unit_um, cmim, vdd, temp_c, seeds=SEEDS):
    sigma = adc.unit_sigma(cmim, unit_um[0] * unit_um[1])
    nominal = converter(units, runs)
    noise = runs["comparator_noise"]
    curves, worst_dnl, worst_inl, enobs = [], [], [], []
    for seed in range(1, seeds + 1):
        model = converter(units, runs, sigma, np.random.default_rng(seed))
        levels = adc.transitions(model)
        dnl, inl, gain, offset = adc.linearity(levels, model.lsb, REFN)
        worst_dnl.append(np.max(np.abs(dnl)))
        worst_inl.append(np.max(np.abs(inl)))
        enobs.append(adc.enob(model, noise, np.random.default_rng(1000 + seed)))
        if seed <= 3:
            curves.append({"seed": seed, "dnl": dnl.tolist(), "inl": inl.tolist()})
    levels = adc.transitions(nominal)
    dnl, inl, gain, offset = adc.linearity(levels, nominal.lsb, REFN)
    parts = power(runs, vdd)
    results = {
        "dnl_max_lsb": float(np.max(worst_dnl)),
        "dnl_median_lsb": float(np.median(worst_dnl)),
        "inl_max_lsb": float(np.max(worst_inl)),
        "inl_median_lsb": float(np.median(worst_inl)),
        "enob_bits": float(np.median(enobs)),
        "enob_min_bits": float(np.min(enobs)),
        "unit_sigma_pct": 100 * sigma,
        "nominal_inl_lsb": float(np.max(np.abs(inl))),
        "gain_error_pct": 100 * gain,
        "offset_lsb": offset,
        "comparator_offset_mv": 1e3 * runs["comparator_offset"],
        "comparator_noise_lsb": noise / nominal.lsb,
        "ktc_lsb": adc.kt_over_c(array_capacitance(units, unit_um), temp_c) / nominal.lsb,
        "power_uw": 1e6 * sum(parts.values()),
    }
    for name, value in parts.items():
        results[f"power_{name}_uw"] = 1e6 * value
    curves.append({"seed": 0, "dnl": dnl.tolist(), "inl": inl.tolist()})
    return results, {"seeds": seeds, "worst_dnl": worst_dnl, "worst_inl": worst_inl, "curves": curves}


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def plot(curve_files, out_folder, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(7, 8))
    for path in curve_files:
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such curve file")
        try:
            data = json.loads(path.read_text())
            corner, curves = data["corner"], data["curves"]
        except (ValueError, KeyError, TypeError) as error:
            raise ModelError(f"{path}: not a curve file ({error})") from None
        bench = data.get("bench")
        if bench:
            levels = np.array(bench["levels"])
            for name, style in (("codes", "o-"), ("model", "s--")):
                values = np.array(bench[name], dtype=float)
                _, slope, intercept = adc.best_line_error(levels, values)
                label = "transistors" if name == "codes" else "model"
                axes[2].plot(levels, values - (slope * levels + intercept), style, ms=3, lw=0.8,
                             label=f"{label}, {corner}")
        for curve in curves:
            if curve["seed"] == 0 or corner != "typ":
                continue
            codes = np.arange(1, len(curve["dnl"]) + 1)
            axes[0].plot(codes, curve["dnl"], lw=0.5, label=f"seed {curve['seed']}")
            axes[1].plot(np.arange(1, len(curve["inl"]) + 1), curve["inl"], lw=0.7, label=f"seed {curve['seed']}")
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[2].set_title("the adc bench's 16 codes and the model's, each off its best line", fontsize=9)
    axes[2].set_ylabel("code off its line (LSB)")
    axes[2].set_xlabel("level at the column (V)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    axes[0].set_title(f"SAR ADC model at typ, three fixed seeds of the array's mismatch ({run})", fontsize=9)
    figure.tight_layout()
    out = Path(out_folder) / "adc_linearity.png"
    figure.savefig(out, dpi=110)
    plt.close(figure)
    return out


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def corner_files(work):
    """The corner's header and netlist for the model's block decks.

    signoff gives them to a command bench. A deck's post gets neither, so
    they are taken from the run's own deck, whose lines before the netlist's
    include are the corner's header.
    """
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if header and netlist and Path(header).is_file() and Path(netlist).is_file():
        return Path(header), Path(netlist)
    deck = work / "run.sp"
    if not deck.is_file():
        raise ModelError(f"{deck}: no such file, and no header from signoff")
    lines = deck.read_text().splitlines()
    include = [number for number, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if not include:
        raise ModelError(f"{deck}: no '.include cells.spice' line ends the corner's header")
    header = work / "header.spice"
    header.write_text("\n".join(lines[:include[0]]) + "\n")
    return header, work / "cells.spice"


def block_runs_at_corner(work, header, netlist):
    """The model's block runs at the corner that signoff names, in work/adcmodel."""
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
    vddd = number(environment("SIGNOFF_VDDD"), "SIGNOFF_VDDD")
    return block_runs(work / "adcmodel", header, netlist, vddd)


def compare(codes, work, runs, seeds=SEEDS):
    """Figures of the adc bench's codes and the model's; writes work/curves.json."""
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temp_c = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    units, unit_um = array_units()
    results, table = bench_figures(codes, runs, units)
    _, cmim = kit_mismatch()
    model, curves = model_figures(runs, units, unit_um, cmim, vdd, temp_c, seeds)
    results.update({f"model_{name}": value for name, value in model.items()})
    curves["corner"] = environment("SIGNOFF_CORNER")
    curves["bench"] = table
    (work / "curves.json").write_text(json.dumps(curves) + "\n")
    return results


ERRORS = (ModelError, adc.ConverterError, CharacteriseError, SpiceError, InputError, OSError)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dumrdr.adcmodel",
                                     description="ADC model from block runs, against the adc bench's codes")
    sub = parser.add_subparsers(dest="task", required=True)
    bench = sub.add_parser("bench", help="figures of the adc bench's codes and the model's, at one corner")
    bench.add_argument("codes", help="adc.txt written by benches/adc.sp")
    bench.add_argument("--seeds", type=int, default=SEEDS, help="fixed seeds of the array's mismatch")
    curves = sub.add_parser("plot", help="DNL and INL curves from the bench's curves.json")
    curves.add_argument("curves", nargs="+", help="curves.json of adc bench runs")
    curves.add_argument("--out", required=True, help="folder for the PNG")
    curves.add_argument("--run", default="unnamed run", help="run named in the title")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    started = time.monotonic()
    try:
        if args.task == "plot":
            print(plot(args.curves, args.out, args.run))
            return 0
        if args.seeds < 2:
            raise ModelError("the model needs at least two seeds")
        work = Path(environment("SIGNOFF_DIR"))
        header, netlist = corner_files(work)
        codes = Path(args.codes)
        bench_codes(codes)
        results = compare(codes, work, block_runs_at_corner(work, header, netlist), args.seeds)
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"adcmodel_run_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# settling.py    settling time of column steps
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from dumrdr.readers import InputError, read_columns, seconds

FINAL_SHARE = 0.1


def final_level(time, value, start, stop):
    """Median of the last tenth of a window, taken as the settled level."""
    tail = (time >= stop - FINAL_SHARE * (stop - start)) & (time <= stop)
    if tail.sum() < 3:
        raise InputError(f"too few samples to find the level before {stop * 1e6:.3g} us")
    return float(np.median(value[tail]))


def settle_time(time, value, edge, stop, band):
    """Time from the edge until the waveform last leaves final +/- band."""
    final = final_level(time, value, edge, stop)
    inside = (time >= edge) & (time <= stop)
    window_time, window_value = time[inside], value[inside]
    outside = np.nonzero(np.abs(window_value - final) > band)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last >= window_time.size - 1 or window_time[last] >= stop - FINAL_SHARE * (stop - edge):
        raise InputError(f"the step at {edge * 1e6:.3g} us does not settle within its window")

    # Interpolate the crossing into the band
    error_out = abs(window_value[last] - final) - band
    error_in = abs(window_value[last + 1] - final) - band
    share = error_out / (error_out - error_in) if error_out != error_in else 0.0
    crossing = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return crossing - edge, final


def measure(time, value, edges, band, step, step_tolerance):
    """Settling time of each step, named by its direction."""
    if np.any(np.diff(time) <= 0):
        raise InputError("time does not increase")
    edges = sorted(edges)
    if edges[0] <= time[0] or edges[-1] >= time[-1]:
        raise InputError("an edge lies outside the waveform")
    level = final_level(time, value, time[0], edges[0])
    stops = edges[1:] + [time[-1]]
    results = {}
    for edge, stop in zip(edges, stops):
        duration, final = settle_time(time, value, edge, stop, band)
        size = final - level
        if step is not None and abs(abs(size) - step) > step_tolerance:
            raise InputError(f"the step at {edge * 1e6:.3g} us is {size:.4f} V, not {step} V")
        name = "rise" if size > 0 else "fall"
        if name in results:
            raise InputError(f"two {name}ing steps; give one step each way")
        results[name] = duration
        level = final
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time of the steps of a waveform written by wrdata.")
    parser.add_argument("waveform", help="two columns: time in s, level in V")
    parser.add_argument("--edges", nargs="+", required=True, help="start of each step, for example 2u 7u")
    parser.add_argument("--band", default="1m", help="settling band in V (default 1m)")
    parser.add_argument("--step", type=float, help="expected size of every step in V")
    parser.add_argument("--step-tolerance", type=float, default=0.002, help="in V (default 0.002)")
    args = parser.parse_args(argv)

    try:
        data = read_columns(args.waveform, 2)
        results = measure(data[:, 0], data[:, 1], [seconds(edge) for edge in args.edges],
                          seconds(args.band), args.step, args.step_tolerance)
    except InputError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    for name, duration in sorted(results.items()):
        print(f"{name}_us = {duration * 1e6:.4f}")
    print(f"time_us = {max(results.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

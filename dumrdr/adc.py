# ---------------------------------------------------------------------------
# adc.py    static and noise model of the shared SAR ADC
# ---------------------------------------------------------------------------

import math

import numpy as np

BITS = 10
CODES = 1 << BITS


class ConverterError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------

def unit_sigma(coefficient, area_um2):
    """Relative sigma of one cap_cmim unit, as the kit draws it per instance."""
    if area_um2 <= 0:
        raise ConverterError(f"unit area {area_um2} um2 is not positive")
    return coefficient / math.sqrt(area_um2)


def bit_weights(units, sigma, rng=None):
    """Capacitance of each bit in units, with one draw a unit when rng is given.

    units lists the unit count of bit 0 to bit 9 and then the terminating
    unit. The sum of n independent units has a sigma of sqrt(n) units.
    """
    units = np.asarray(units, dtype=float)
    if units.shape != (BITS + 1,) or np.any(units < 1):
        raise ConverterError(f"the array needs {BITS + 1} unit counts of at least 1, got {list(units)}")
    if rng is None:
        return units.copy()
    return units + sigma * np.sqrt(units) * rng.standard_normal(units.shape)


# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------

class Converter:
    """Bottom-plate sampling SAR: buffer, binary array, comparator."""

    def __init__(self, weights, refp=2.4, refn=0.8, top_parasitic=0.0,
                 comparator_offset=0.0, buffer_gain=1.0, buffer_offset=0.0, buffer_curve=None):
        self.weights = np.asarray(weights, dtype=float)
        if self.weights.shape != (BITS + 1,) or np.any(self.weights <= 0):
            raise ConverterError("weights must be 11 positive capacitances (bits 0 to 9, then the terminating unit)")
        if refp <= refn:
            raise ConverterError(f"REFP {refp} V is not above REFN {refn} V")
        self.refp = refp
        self.refn = refn
        self.total = self.weights.sum()
        self.attenuation = self.total / (self.total + top_parasitic)
        self.comparator_offset = comparator_offset
        self.buffer_gain = buffer_gain
        self.buffer_offset = buffer_offset
        self.buffer_curve = buffer_curve

    @property
    def lsb(self):
        return (self.refp - self.refn) / CODES

    def held(self, level):
        """Bottom-plate voltage that the array holds for a bus level."""
        level = np.asarray(level, dtype=float)
        if self.buffer_curve is not None:
            bus, ain = self.buffer_curve
            return np.interp(level, bus, ain)
        return self.buffer_gain * level + self.buffer_offset

    def trial(self, code):
        """Bottom-plate voltage of a trial code, as the top plate sees it."""
        code = np.asarray(code)
        bits = (code[..., None] >> np.arange(BITS)) & 1
        share = (bits * self.weights[:BITS]).sum(axis=-1) / self.total
        return self.refn + (self.refp - self.refn) * share

    def convert(self, level, noise=0.0, rng=None):
        """Codes of bus levels, one binary search each.

        The top plate moves by (trial - held) times the attenuation, and the
        comparator's offset and noise are referred to the top plate.
        """
        held = self.held(level)
        code = np.zeros(np.shape(held), dtype=int)
        for bit in reversed(range(BITS)):
            trial_code = code | (1 << bit)
            top = (self.trial(trial_code) - held) * self.attenuation + self.comparator_offset
            if noise > 0:
                if rng is None:
                    raise ConverterError("comparator noise needs a random generator")
                top = top + noise * rng.standard_normal(np.shape(top))
            code = np.where(top > 0, code, trial_code)
        return code


# ---------------------------------------------------------------------------
# Static linearity
# ---------------------------------------------------------------------------

def transitions(converter, points_per_lsb=32):
    """Input level of each code transition 1 to 1023, from a fine ramp.

    A level that no ramp point reaches (a missing code) shares the next
    transition, so that code's width is zero.
    """
    low = converter.refn - 2 * converter.lsb
    high = converter.refp + 2 * converter.lsb
    ramp = np.linspace(low, high, int((high - low) / converter.lsb * points_per_lsb) + 1)
    codes = converter.convert(ramp)
    if np.any(np.diff(codes) < 0):
        # a non-monotonic transfer is still judged by its code density
        codes = np.maximum.accumulate(codes)
    edges = np.searchsorted(codes, np.arange(1, CODES), side="left")
    edges = np.clip(edges, 1, len(ramp) - 1)
    return 0.5 * (ramp[edges - 1] + ramp[edges])


def linearity(levels, lsb, refn):
    """DNL of codes 1 to 1022 and INL of transitions 1 to 1023 against their best straight line.

    The gain error is the line's step against an LSB, and the offset is its
    first transition against the ideal REFN + 1 LSB, in LSB.
    """
    levels = np.asarray(levels, dtype=float)
    width = np.diff(levels)
    average = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = width / average - 1
    index = np.arange(len(levels))
    slope, intercept = np.polyfit(index, levels, 1)
    inl = (levels - (slope * index + intercept)) / slope
    gain_error = slope / lsb - 1
    offset = (intercept - (refn + lsb)) / lsb
    return dnl, inl, gain_error, offset


def best_line_error(levels, codes):
    """Largest deviation of codes from their best straight line against the levels."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.shape != codes.shape or len(levels) < 3:
        raise ConverterError("need at least three levels, each with its code")
    slope, intercept = np.polyfit(levels, codes, 1)
    return np.max(np.abs(codes - (slope * levels + intercept))), slope, intercept


# ---------------------------------------------------------------------------
# Dynamic figures
# ---------------------------------------------------------------------------

def enob(converter, noise, rng, samples=4096, cycles=127):
    """Effective bits from a near-full-scale sine, coherent, by its fitted residue."""
    middle = 0.5 * (converter.refp + converter.refn)
    amplitude = 0.49 * (converter.refp - converter.refn)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    level = middle + amplitude * np.sin(phase)
    codes = converter.convert(level, noise=noise, rng=rng).astype(float)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(samples)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residue = codes - basis @ fit
    signal = math.hypot(fit[0], fit[1]) / math.sqrt(2)
    sinad = 20 * math.log10(signal / np.std(residue))
    return (sinad - 1.76) / 6.02


def kt_over_c(capacitance_f, temp_c):
    return math.sqrt(1.380649e-23 * (temp_c + 273.15) / capacitance_f)

"""Production trim of the first integrator's time constant."""

import math
import pathlib

import numpy as np

from .loop import T_CLOCK

TAU1_DESIGN = 7.8125e-6

# The tester runs the procedure once, at 27 C and the production supply; the code it writes is then held over
# the supply range.
TRIM_SUPPLY = 1.2

# V_DS taps: x0.72 at code 0, geometric steps of 3.91 %
CODE_BASE = 0.72
CODE_STEP = 1.0391
CODES = range(16)

# Start level over ramp input: 0.6 VREF from the ladder over VREF / 16 at the input
# The held level sits 1.4 % inside 0.6 VREF, because the ramp input's Gm current flows through the hold switches
# and the ladder taps during the threshold hold. That shrinks both ramps alike, which the averaging does not
# cancel, so the ratio takes the level that the trim bench measured on the macro at tt, 27 C, 1.08 V (start
# levels -295.75 and +295.82 mV).
HELD_SHORTFALL = 0.014
RAMP_RATIO = 0.6 * 16 * (1 - HELD_SHORTFALL)

# Outputs are judged against their window for this long after the release
RELEASE_WINDOW = 5e-6


# g1 over its value at code 8, measured on the int1 composite cell at tt (benches/trim_map.py). The
# auxiliary pair's share of g1 grows with V_DS, so g1 departs from the V_DS ratio by up to 1.5 % at the ends.
GAIN_MAP = pathlib.Path(__file__).with_name("trim_map.csv")


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"trim code {code!r} is not one of 0..15")


def vds_scale(code):
    _check_code(code)
    return CODE_BASE * CODE_STEP**code


def read_gain_map(path):
    """The g1 ratio of each code from a map file; a missing code, a duplicate or a bad ratio fails."""
    ratios = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#") or line.startswith("code,"):
            continue
        fields = line.split(",")
        try:
            code, ratio = int(fields[0]), float(fields[2])
        except (ValueError, IndexError):
            raise ValueError(f"{path}: garbled line {line!r}") from None
        if code not in CODES or code in ratios or not (ratio > 0 and math.isfinite(ratio)):
            raise ValueError(f"{path}: bad entry {line!r}")
        ratios[code] = ratio
    if sorted(ratios) != list(CODES) or abs(ratios[8] - 1) > 1e-6:
        raise ValueError(f"{path} does not give every code, with 1 at code 8")
    if any(ratios[code + 1] <= ratios[code] for code in CODES[:-1]):
        raise ValueError(f"{path} does not rise with the code")
    return ratios


GAIN_RATIO = read_gain_map(GAIN_MAP)


def gain_scale(code):
    _check_code(code)
    return GAIN_RATIO[code]


def ramp_time(count, clock_period=T_CLOCK):
    """Crossing time of one ramp from its count of clocks between the release and the first DOUT change.

    The comparator sees the crossing at the next rising edge, so on average it lies half a clock earlier.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise ValueError(f"ramp count {count!r} is not a whole number of clocks above 1")
    return (count - 0.5) * clock_period


def tau_from_counts(count_up, count_down, clock_period=T_CLOCK):
    """Time constant from the two ramps; averaging the rates cancels the Gm offset to first order."""
    rate = 0.5 * (1.0 / ramp_time(count_up, clock_period) + 1.0 / ramp_time(count_down, clock_period))
    return 1.0 / (RAMP_RATIO * rate)


def tau_at_code(tau_measured, code_measured, code):
    """tau scales as 1 / g1, with g1 of each code from the measured map."""
    return tau_measured * gain_scale(code_measured) / gain_scale(code)


def best_code(tau_measured, code_measured, tau_design=TAU1_DESIGN):
    if not (tau_measured > 0 and math.isfinite(tau_measured)):
        raise ValueError(f"measured time constant {tau_measured!r} is not a positive number")
    return min(CODES, key=lambda code: abs(math.log(tau_at_code(tau_measured, code_measured, code) / tau_design)))


def code_from_counts(count_up, count_down, code_measured, clock_period=T_CLOCK):
    return best_code(tau_from_counts(count_up, count_down, clock_period), code_measured)


def _waveform(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} is not a waveform of two points or more")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} points, the time axis {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    return array


def crossings(time, values, level):
    """Times at which a waveform crosses level, linearly interpolated, each with +1 rising or -1 falling."""
    above = values > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def ramp_count(time, clock, trst, dout, threshold):
    """Clocks from the release of TRST to the first change of DOUT, and whether DOUT was high at the release.

    The count is the number of rising clock edges after TRST falls, up to and including the edge whose decision
    changes DOUT.
    """
    time = _waveform("time", time)
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    clock, trst, dout = (_waveform(name, values, time.size) for name, values in
                         (("clock", clock), ("TRST", trst), ("DOUT", dout)))

    # release
    release = release_time(time, trst, threshold)

    # first decision after the release
    start = float(np.interp(release, time, dout))
    swing = np.ptp(clock)
    if abs(start - threshold) < 0.25 * swing:
        raise ValueError(f"DOUT is between levels at the release ({start:.3g} V)")
    changes = [t for t, _ in crossings(time, dout, threshold) if t > release]
    if not changes:
        raise ValueError("DOUT does not change after the release")
    change = changes[0]

    # clock edges between
    edges = np.array([t for t, sense in crossings(time, clock, threshold) if sense == 1 and release < t <= change])
    if edges.size < 2:
        raise ValueError("DOUT changes within one clock of the release")
    periods = np.diff(edges)
    if np.ptp(periods) > 0.1 * np.median(periods):
        raise ValueError("clock edges are not evenly spaced")
    return int(edges.size), bool(start > threshold)


def release_time(time, trst, threshold):
    """The time at which TRST falls after its one hold."""
    hold = crossings(time, trst, threshold)
    if len(hold) < 2 or hold[0][1] != 1 or hold[1][1] != -1:
        raise ValueError("TRST is not held and then released")
    if len(hold) > 2:
        raise ValueError("TRST rises again after the release")
    return hold[1][0]


def release_extremes(time, trst, outp, outn, threshold, window=RELEASE_WINDOW):
    """Lowest and highest OUTP, OUTN and common mode within window after the release, as (low, high) pairs."""
    time = _waveform("time", time)
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    trst, outp, outn = (_waveform(name, values, time.size) for name, values in
                        (("TRST", trst), ("OUTP", outp), ("OUTN", outn)))
    if not window > 0:
        raise ValueError(f"window {window!r} is not a positive time")
    release = release_time(time, trst, threshold)
    if time[-1] < release + window:
        raise ValueError(f"the waveform ends {1e6 * (time[-1] - release):.3g} us after the release, within the "
                         f"{1e6 * window:.3g} us window")

    # the window's ends interpolated, the points between taken as they are
    inside = (time > release) & (time < release + window)
    ends = [release, release + window]
    extremes = {}
    for name, values in (("outp", outp), ("outn", outn), ("cm", 0.5 * (outp + outn))):
        seen = np.concatenate([values[inside], np.interp(ends, time, values)])
        extremes[name] = (float(seen.min()), float(seen.max()))
    return extremes


def tau_from_transfer(frequency, response):
    """Integrator time constant from one point of its transfer H: 1/H = 1/A + j w tau, whatever the DC gain A."""
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ValueError(f"frequency {frequency!r} is not a positive number")
    response = complex(response)
    if not (math.isfinite(response.real) and math.isfinite(response.imag)) or response == 0:
        raise ValueError(f"transfer {response!r} is not a finite, non-zero number")
    tau = (1.0 / response).imag / (2.0 * math.pi * frequency)
    if not tau > 0:
        raise ValueError(f"transfer {response!r} at {frequency} Hz is not an integrator's")
    return tau


def tau_error_pct(tau, tau_design=TAU1_DESIGN):
    return 100.0 * (tau / tau_design - 1.0)


def worst_error_pct(taus, tau_design=TAU1_DESIGN):
    """The error of largest magnitude, with its sign."""
    errors = [tau_error_pct(tau, tau_design) for tau in taus]
    if not errors:
        raise ValueError("no time constant to judge")
    return max(errors, key=abs)

"""Production trim of the first integrator's time constant."""

import math

from .loop import T_CLOCK

TAU1_DESIGN = 7.8125e-6

# V_DS taps: x0.72 at code 0, geometric steps of 3.91 %
CODE_BASE = 0.72
CODE_STEP = 1.0391
CODES = range(16)

# Start level over ramp input: 0.6 VREF from the ladder over VREF / 16 at the input
RAMP_RATIO = 0.6 * 16


def vds_scale(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"trim code {code!r} is not one of 0..15")
    return CODE_BASE * CODE_STEP**code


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
    """tau scales as 1 / g1, and g1 as V_DS."""
    return tau_measured * vds_scale(code_measured) / vds_scale(code)


def best_code(tau_measured, code_measured, tau_design=TAU1_DESIGN):
    if not (tau_measured > 0 and math.isfinite(tau_measured)):
        raise ValueError(f"measured time constant {tau_measured!r} is not a positive number")
    return min(CODES, key=lambda code: abs(math.log(tau_at_code(tau_measured, code_measured, code) / tau_design)))


def code_from_counts(count_up, count_down, code_measured, clock_period=T_CLOCK):
    return best_code(tau_from_counts(count_up, count_down, clock_period), code_measured)

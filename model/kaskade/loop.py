"""Second-order loop: discrete-time coefficients and their NRZ continuous-time equivalent."""

import numpy as np

# Clock period and the two discrete-time feedback coefficients of NTF = (1 - z^-1)^2
T_CLOCK = 1.0 / 1.28e6
D_NOMINAL = (1.0, 2.0)


def ct_from_dt(d):
    """NRZ mapping of two delaying integrators: c1 = d1, c2 = d2 - d1 / 2."""
    d1, d2 = d
    return (d1, d2 - d1 / 2.0)


def dt_from_ct(c):
    d1, c2 = c
    return (d1, c2 + d1 / 2.0)


def dt_pulse_response(d, samples):
    """x2 at n = 1 .. samples after y = 1 at n = 0 in the discrete-time loop filter."""
    d1, d2 = d
    x1 = x2 = 0.0
    out = []
    for n in range(samples):
        y = 1.0 if n == 0 else 0.0
        x1, x2 = x1 - d1 * y, x2 + x1 - d2 * y
        out.append(x2)
    return np.array(out)


def _expm(matrix, terms=20):
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, terms):
        term = term @ matrix / k
        result = result + term
    return result


def ct_pulse_response(c, samples):
    """x2 at t = nT after one NRZ pulse y = 1 on [0, T), from the state equations integrated exactly.

    State (x1, x2, y): dx1/dt = -c1 y / T, dx2/dt = (x1 - c2 y) / T, y held over each period.
    """
    c1, c2 = c
    system = np.array([[0.0, 0.0, -c1], [1.0, 0.0, -c2], [0.0, 0.0, 0.0]])
    step = _expm(system)
    state = np.array([0.0, 0.0, 1.0])
    out = []
    for n in range(samples):
        state = step @ state
        out.append(state[1])
        state[2] = 0.0
    return np.array(out)


def recover_dt(c, samples=8):
    """Fit d to the sampled pulse response of the continuous-time loop (least squares over the samples)."""
    h = ct_pulse_response(c, samples)
    n = np.arange(samples)
    # x2[n] = -d2 - d1 n for n = 0 .. (sample index n is time (n + 1) T)
    basis = np.column_stack([-n, -np.ones(samples)])
    solution, *_ = np.linalg.lstsq(basis, h, rcond=None)
    return tuple(float(v) for v in solution)


def ntf_from_dt(d, z):
    """Noise transfer function 1 / (1 + L(z)) of the discrete-time loop at complex z."""
    d1, d2 = d
    zi = 1.0 / z
    loop = (d2 * zi * (1 - zi) + d1 * zi * zi) / (1 - zi) ** 2
    return 1.0 / (1.0 + loop)

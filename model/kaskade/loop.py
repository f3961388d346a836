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


# Per-clock simulation of the ideal continuous-time loop
F_CLOCK = 1.0 / T_CLOCK
C_NOMINAL = ct_from_dt(D_NOMINAL)


def _step(c, span):
    """State transition over span clocks with y and u held, for the state (x1, x2, y, u)."""
    c1, c2 = c
    system = np.array([[0.0, 0.0, -c1, 1.0],
                       [1.0, 0.0, -c2, 0.0],
                       [0.0, 0.0, 0.0, 0.0],
                       [0.0, 0.0, 0.0, 0.0]])
    return _expm(system * span)


def simulate(u, c=C_NOMINAL, delay=0.0, dither=0.0, seed=1):
    """Bitstream of the NRZ loop for the input u held over each clock, and the states at each rising clock.

    dx1/dt = (u - c1 y) / T, dx2/dt = (x1 - c2 y) / T, y = sign(x2) at each rising clock and applied delay clocks
    later. dither adds white noise of that rms to u from a generator seeded by seed.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.all(np.isfinite(u)):
        raise ValueError("input is not a sequence of finite numbers")
    if not 0.0 <= delay < 1.0:
        raise ValueError(f"excess delay {delay!r} is not within one clock")
    if dither:
        u = u + dither * np.random.default_rng(seed).standard_normal(u.size)

    before, after = _step(c, delay), _step(c, 1.0 - delay)
    x = np.zeros(2)
    y_old = 1.0
    bits = np.empty(u.size)
    states = np.empty((u.size, 2))
    for n, un in enumerate(u):
        y = 1.0 if x[1] >= 0 else -1.0
        states[n] = x
        bits[n] = y

        # old decision until the DAC follows, then the new one
        z = before @ np.array([x[0], x[1], y_old, un])
        z = after @ np.array([z[0], z[1], y, un])
        x = z[:2]
        y_old = y
    return bits, states


def sine(amplitude, frequency, samples, clock=F_CLOCK):
    """The input at the middle of each clock."""
    return amplitude * np.sin(2 * np.pi * frequency * (np.arange(samples) + 0.5) / clock)


def sqnr_db(bits, frequency, band=10e3, clock=F_CLOCK, width=5):
    """Tone over in-band error from a Blackman-Harris spectrum, whose main lobe spans 4 bins either side."""
    bits = np.asarray(bits, dtype=float)
    n = bits.size
    k = np.arange(n)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * k / n) + 0.14128 * np.cos(4 * np.pi * k / n)
              - 0.01168 * np.cos(6 * np.pi * k / n))
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    tone = int(round(frequency * n / clock))
    last = int(np.floor(band * n / clock))
    first = 1 + width
    signal = power[tone - width:tone + width + 1].sum()
    error = power[first:last + 1].sum() - signal
    return 10 * np.log10(signal / error)

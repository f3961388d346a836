"""In-band noise of a current steered by the bitstream, n(t) y(t) with y = +-1 held over each clock."""

import math
import pathlib

import numpy as np

from .loop import F_CLOCK

BAND = (100.0, 10e3)
SPAN_CLOCKS = 8


def _density(frequency, density, name="density"):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or density.shape != frequency.shape:
        raise ValueError(f"{name} is not two columns of equal length with two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError(f"{name} holds a value that is not a finite number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{name}: frequencies are not positive and rising")
    if np.any(density < 0):
        raise ValueError(f"{name} is negative")
    return frequency, density


def read_density(path):
    """Frequency and one-sided amplitude density (per root hertz) from a wrdata file of a .noise run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path.name} was not written: the .noise run failed")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path.name} holds no noise spectrum")
    header = lines[0].split()
    if len(header) != 2 or header[0] != "frequency":
        raise ValueError(f"{path.name}: header {lines[0]!r} is not frequency and one density")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise ValueError(f"{path.name}: rows do not match the header")
    return _density(data[:, 0], data[:, 1], path.name)


def band_rms(frequency, density, band=BAND):
    """rms of the density over the band, as it stands."""
    frequency, density = _density(frequency, density)
    grid = np.geomspace(band[0], band[1], 4001)
    power = np.interp(np.log(grid), np.log(frequency), density**2)
    return math.sqrt(np.trapezoid(power, grid))


def bitstream_spectrum(bits):
    """Hann-windowed periodogram of the sequence at k / N, scaled so that it averages mean(y^2) = 1 over a period."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 1024:
        raise ValueError("the bitstream is not a sequence of 1024 clocks or more")
    if not np.all(np.abs(bits) == 1):
        raise ValueError("the bitstream holds a value other than +1 and -1")
    window = np.hanning(bits.size + 1)[:-1]
    return np.abs(np.fft.fft(bits * window)) ** 2 / np.sum(window**2)


def _trigamma(x):
    """psi'(x) for x of 8 or more, from its asymptotic series."""
    return 1 / x + 1 / (2 * x**2) + 1 / (6 * x**3) - 1 / (30 * x**5) + 1 / (42 * x**7)


def weighted_rms(frequency, density, bits, band=BAND, clock=F_CLOCK):
    """In-band rms of n(t) y(t), from the one-sided amplitude density of n from the band's lower edge to 8 fs and
    the bitstream y.

    The two-sided spectrum of the NRZ waveform is S_y(g) = T P(gT) sinc^2(gT), P the sequence's periodogram
    averaging 1 over a period, so the in-band power is the integral of S_n(f') W(f') over f', where W(f') is the
    power of y within the band moved to -f' and to +f'. Outside the run the density is held at its end values.
    """
    frequency, density = _density(frequency, density)
    if frequency[0] > band[0] * (1 + 1e-6) or frequency[-1] < SPAN_CLOCKS * clock * (1 - 1e-3):
        raise ValueError(f"density spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {band[0]:g} Hz "
                         f"to {SPAN_CLOCKS} fs ({SPAN_CLOCKS * clock:.4g} Hz)")
    spectrum = bitstream_spectrum(bits)
    n = spectrum.size
    step = clock / n

    # cumulative power of y from 0 Hz, to one clock beyond the span
    index = np.arange((SPAN_CLOCKS + 1) * n + 1)
    sy = spectrum[index % n] * np.sinc(index / n) ** 2 / clock
    edges = (index + 0.5) * step
    cumulative = step * (np.cumsum(sy) - 0.5 * sy[0])
    k = np.arange(n) / n
    beyond = np.sum(spectrum * np.sin(np.pi * k) ** 2 * _trigamma(SPAN_CLOCKS + 1 + k)) / (np.pi**2 * n)
    total = cumulative[-1] + beyond

    def up_to(g):
        return np.sign(g) * np.interp(np.abs(g), edges, cumulative)

    # band moved to -f' and +f'
    offset = np.arange(SPAN_CLOCKS * n + 1) * step
    low, high = band
    weight = (up_to(offset - low) - up_to(offset - high)) + (up_to(offset + high) - up_to(offset + low))

    # density on the same grid, held flat beyond the run
    power = np.interp(np.log(np.maximum(offset, frequency[0])), np.log(frequency), density**2)
    inside = np.trapezoid(power * weight, offset)
    outside = power[-1] * (high - low) * 2 * (total - up_to(offset[-1]))
    return math.sqrt(inside + outside)

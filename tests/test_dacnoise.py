import math

import numpy as np
import pytest

from kaskade import dacnoise, loop

FS = loop.F_CLOCK
CLOCKS = 2**16


@pytest.fixture(scope="module")
def streams():
    signal, _ = loop.simulate(loop.sine(0.5, 2e3, CLOCKS), delay=0.03)
    idle, _ = loop.simulate(np.zeros(CLOCKS), delay=0.03)
    level, _ = loop.simulate(np.full(CLOCKS, 0.3), delay=0.03)
    return {"signal": signal, "idle": idle, "level": level}


def grid(points_per_decade=20):
    return np.geomspace(100.0, 8 * FS, 6 * points_per_decade + 1)


# white in, white out
@pytest.mark.parametrize("name", ["signal", "idle"])
def test_white_density_comes_back_unchanged(streams, name):
    frequency = grid()
    density = np.full_like(frequency, 40e-9)
    unweighted = dacnoise.band_rms(frequency, density)
    assert unweighted == pytest.approx(40e-9 * math.sqrt(9900.0), rel=1e-4)
    assert dacnoise.weighted_rms(frequency, density, streams[name]) == pytest.approx(unweighted, rel=1e-3)


def test_low_frequency_noise_with_an_idle_bitstream_stays_out_of_band(streams):
    frequency = grid()
    density = 40e-9 / np.sqrt(1 + (frequency / 1e3) ** 8)
    ratio = dacnoise.weighted_rms(frequency, density, streams["idle"]) / dacnoise.band_rms(frequency, density)
    assert ratio < 0.01


def test_low_frequency_noise_with_a_tone_reaches_the_band_by_the_tone_power(streams):
    # a -6 dBFS tone holds 0.125 of the bitstream's power, so the noise reaches the band at about its root
    frequency = grid()
    density = 40e-9 / np.sqrt(1 + (frequency / 1e3) ** 8)
    ratio = dacnoise.weighted_rms(frequency, density, streams["signal"]) / dacnoise.band_rms(frequency, density)
    assert ratio == pytest.approx(math.sqrt(0.125), rel=0.1)


def line_at_half_clock(width=20.0, rms=1e-6):
    """A narrow line at fs/2 of the given rms on a grid that resolves it; nothing reaches the band directly."""
    near = FS / 2 + np.linspace(-5 * width, 5 * width, 401)
    frequency = np.union1d(grid(), near)
    power = rms**2 * np.exp(-0.5 * ((frequency - FS / 2) / width) ** 2) / (width * math.sqrt(2 * math.pi))
    return frequency, np.sqrt(power)


def power_near_half_clock(bits, band=(100.0, 10e3)):
    """One-sided power of the NRZ waveform within the band's distance below fs/2, from a plain FFT."""
    spectrum = np.abs(np.fft.rfft(bits)) ** 2 / bits.size**2
    bins = np.fft.rfftfreq(bits.size, 1 / FS)
    inside = (bins >= FS / 2 - band[1]) & (bins <= FS / 2 - band[0])
    return 2 * np.sum(spectrum[inside] * np.sinc(bins[inside] / FS) ** 2)


@pytest.mark.parametrize("name", ["signal", "level"])
def test_line_at_half_clock_folds_by_the_bitstream_power_there(streams, name):
    frequency, density = line_at_half_clock()
    assert dacnoise.band_rms(frequency, density) < 1e-12
    expected = 1e-6 * math.sqrt(power_near_half_clock(streams[name]))
    assert dacnoise.weighted_rms(frequency, density, streams[name]) == pytest.approx(expected, rel=0.05)


def test_line_at_half_clock_tells_the_bitstreams_apart(streams):
    # a steady 0.3 leaves the loop far less noise near fs/2 than the -6 dBFS tone does
    frequency, density = line_at_half_clock()
    signal = dacnoise.weighted_rms(frequency, density, streams["signal"])
    level = dacnoise.weighted_rms(frequency, density, streams["level"])
    ratio = math.sqrt(power_near_half_clock(streams["level"]) / power_near_half_clock(streams["signal"]))
    assert ratio < 0.3
    assert level / signal == pytest.approx(ratio, rel=0.1)
    assert signal / level == pytest.approx(1 / ratio, rel=0.1)


def test_line_scales_with_its_rms(streams):
    frequency, one = line_at_half_clock(rms=1e-6)
    _, three = line_at_half_clock(rms=3e-6)
    assert dacnoise.weighted_rms(frequency, three, streams["signal"]) == pytest.approx(
        3 * dacnoise.weighted_rms(frequency, one, streams["signal"]), rel=1e-9)


# inputs
def test_short_span_or_bad_bits_fail(streams):
    frequency = grid()
    density = np.full_like(frequency, 40e-9)
    with pytest.raises(ValueError, match="spans"):
        dacnoise.weighted_rms(frequency[:-10], density[:-10], streams["signal"])
    with pytest.raises(ValueError, match="spans"):
        dacnoise.weighted_rms(frequency[5:], density[5:], streams["signal"])
    with pytest.raises(ValueError, match="other than"):
        dacnoise.weighted_rms(frequency, density, streams["signal"] * 0.5)
    with pytest.raises(ValueError, match="1024"):
        dacnoise.weighted_rms(frequency, density, streams["signal"][:100])
    bad = density.copy()
    bad[7] = math.nan
    with pytest.raises(ValueError, match="finite"):
        dacnoise.weighted_rms(frequency, bad, streams["signal"])
    with pytest.raises(ValueError, match="negative"):
        dacnoise.band_rms(frequency, -density)
    with pytest.raises(ValueError, match="rising"):
        dacnoise.band_rms(frequency[::-1], density)


def write_density(path, frequency, density, header="frequency onoise_spectrum"):
    path.write_text(header + "\n" + "\n".join(f"{f:.9e} {d:.9e}" for f, d in zip(frequency, density)) + "\n")


def test_noise_file_is_read(tmp_path):
    frequency = grid()
    write_density(tmp_path / "dac.txt", frequency, np.full_like(frequency, 40e-9))
    read_frequency, density = dacnoise.read_density(tmp_path / "dac.txt")
    np.testing.assert_allclose(read_frequency, frequency, rtol=1e-8)
    assert np.all(density == 40e-9)


def test_missing_empty_or_garbled_noise_file_fails(tmp_path):
    with pytest.raises(ValueError, match="none.txt was not written"):
        dacnoise.read_density(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError, match="empty.txt holds no noise spectrum"):
        dacnoise.read_density(tmp_path / "empty.txt")
    (tmp_path / "header.txt").write_text("frequency onoise_spectrum\n")
    with pytest.raises(ValueError, match="no noise spectrum"):
        dacnoise.read_density(tmp_path / "header.txt")
    write_density(tmp_path / "complex.txt", grid(), grid(), header="frequency h h")
    with pytest.raises(ValueError, match="not frequency and one density"):
        dacnoise.read_density(tmp_path / "complex.txt")
    (tmp_path / "text.txt").write_text("frequency onoise_spectrum\n100 1e-8\n200 nan-ish\n300 1e-8\n")
    with pytest.raises(ValueError, match="text.txt"):
        dacnoise.read_density(tmp_path / "text.txt")
    (tmp_path / "ragged.txt").write_text("frequency onoise_spectrum\n100 1e-8\n200\n300 1e-8\n")
    with pytest.raises(ValueError, match="ragged.txt"):
        dacnoise.read_density(tmp_path / "ragged.txt")
    (tmp_path / "nan.txt").write_text("frequency onoise_spectrum\n100 1e-8\n200 nan\n300 1e-8\n")
    with pytest.raises(ValueError, match="finite"):
        dacnoise.read_density(tmp_path / "nan.txt")

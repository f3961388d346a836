import math

import pytest

from kaskade import trim


def test_geometric_codes_at_0_7_and_15():
    assert trim.vds_scale(0) == pytest.approx(0.72)
    assert trim.vds_scale(7) == pytest.approx(0.72 * 1.0391**7)
    assert trim.vds_scale(7) == pytest.approx(0.9417, abs=1e-4)
    assert trim.vds_scale(15) == pytest.approx(1.2799, abs=1e-4)


def test_code_steps_leave_at_most_half_a_step():
    # any tau inside the trim range lands within half the largest step of g1, about 2.1 %
    steps = [trim.gain_scale(code + 1) / trim.gain_scale(code) for code in range(15)]
    half_step = max(steps) ** 0.5 - 1
    assert 0.0195 < half_step < 0.021
    for scale in [0.75 + 0.001 * k for k in range(550)]:
        code = trim.best_code(trim.TAU1_DESIGN * scale, 8)
        error = trim.tau_at_code(trim.TAU1_DESIGN * scale, 8, code) / trim.TAU1_DESIGN - 1
        assert abs(error) <= half_step + 1e-9


def test_map_takes_the_measured_gain_not_the_vds_ratio():
    # the composite's g1 at code 0 is about 1.2 % below the V_DS ratio, at code 15 about 1.5 % above
    assert trim.gain_scale(8) == 1.0
    assert trim.gain_scale(0) / (trim.vds_scale(0) / trim.vds_scale(8)) == pytest.approx(0.988, abs=0.004)
    assert trim.gain_scale(15) / (trim.vds_scale(15) / trim.vds_scale(8)) == pytest.approx(1.015, abs=0.004)
    assert trim.tau_at_code(10e-6, 8, 0) == pytest.approx(10e-6 / trim.gain_scale(0))
    assert trim.tau_at_code(10e-6, 0, 8) == pytest.approx(10e-6 * trim.gain_scale(0))


def write_map(path, rows):
    path.write_text("# test map\ncode,g_us,ratio\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_map_file_reads_every_code(tmp_path):
    rows = [f"{code},{4 * 1.04 ** (code - 8):.5f},{1.04 ** (code - 8):.6f}" for code in range(16)]
    ratios = trim.read_gain_map(write_map(tmp_path / "map.csv", rows))
    assert ratios[8] == 1.0
    assert ratios[15] == pytest.approx(1.04 ** 7, rel=1e-6)
    assert ratios[0] == pytest.approx(1.04 ** -8, rel=1e-6)


@pytest.mark.parametrize("broken", ["missing", "duplicate", "garbled", "not_one_at_8", "falling", "negative"])
def test_broken_map_files_fail(tmp_path, broken):
    rows = [f"{code},{4 * 1.04 ** (code - 8):.5f},{1.04 ** (code - 8):.6f}" for code in range(16)]
    if broken == "missing":
        del rows[3]
    elif broken == "duplicate":
        rows[3] = rows[4]
    elif broken == "garbled":
        rows[5] = "5,4.0"
    elif broken == "not_one_at_8":
        rows[8] = "8,4.0,1.01"
    elif broken == "falling":
        rows[10], rows[11] = rows[10].replace(",1.", ",1.9"), rows[11]
    elif broken == "negative":
        rows[0] = "0,4.0,-0.7"
    with pytest.raises(ValueError):
        trim.read_gain_map(write_map(tmp_path / "map.csv", rows))


def test_design_tau_gives_96_clocks_and_keeps_the_code():
    # held 1.4 % inside 0.6 VREF, 9.466 tau1 = 73.95 us = 94.7 clocks; the half-clock of latency makes it 95.2
    tau = trim.tau_from_counts(95, 95)
    assert tau == pytest.approx(trim.TAU1_DESIGN, rel=0.006)
    assert trim.best_code(trim.TAU1_DESIGN * trim.vds_scale(8) / trim.vds_scale(8), 8) == 8


def test_slow_integrator_asks_for_a_higher_code():
    # 116 clocks is tau 20.3 % long: g1 up by about 4.7 steps; 78 clocks is 19.3 % short: down by about 5.3
    # steps, where the V_DS ratio would have taken code 2
    assert trim.code_from_counts(116, 116, 8) == 13
    assert trim.code_from_counts(78, 78, 8) == 3


def test_rates_not_times_are_averaged():
    # a Gm offset makes the two ramps unequal; the mean rate keeps tau, the mean time would not
    tau_up, tau_down = 10.0 * 1.1, 10.0 / 0.9
    count_up = round(trim.RAMP_RATIO * 10e-6 / 1.1 / trim.T_CLOCK + 0.5)
    count_down = round(trim.RAMP_RATIO * 10e-6 / 0.9 / trim.T_CLOCK + 0.5)
    assert trim.tau_from_counts(count_up, count_down) == pytest.approx(10e-6, rel=0.01)
    assert trim.tau_from_counts(count_down, count_up) == pytest.approx(10e-6, rel=0.01)
    assert tau_up != tau_down


@pytest.mark.parametrize("bad", [0, 1, -5, 96.0, "96", None, True])
def test_garbled_counts_fail(bad):
    with pytest.raises(ValueError):
        trim.tau_from_counts(bad, 96)
    with pytest.raises(ValueError):
        trim.tau_from_counts(96, bad)


@pytest.mark.parametrize("bad", [-1, 16, 8.0, "8"])
def test_codes_outside_the_range_fail(bad):
    with pytest.raises(ValueError):
        trim.vds_scale(bad)


def test_bad_tau_fails():
    for bad in (0.0, -1e-6, math.nan, math.inf):
        with pytest.raises(ValueError):
            trim.best_code(bad, 8)

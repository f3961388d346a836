import math

import pytest

from kaskade import trim


def test_geometric_codes_at_0_7_and_15():
    assert trim.vds_scale(0) == pytest.approx(0.72)
    assert trim.vds_scale(7) == pytest.approx(0.72 * 1.0391**7)
    assert trim.vds_scale(7) == pytest.approx(0.9417, abs=1e-4)
    assert trim.vds_scale(15) == pytest.approx(1.2799, abs=1e-4)


def test_code_steps_leave_at_most_half_a_step():
    # any tau inside the trim range lands within 1.95 % of design
    for scale in [0.75 + 0.001 * k for k in range(500)]:
        code = trim.best_code(trim.TAU1_DESIGN * scale / trim.vds_scale(8), 8)
        error = trim.tau_at_code(trim.TAU1_DESIGN * scale / trim.vds_scale(8), 8, code) / trim.TAU1_DESIGN - 1
        assert abs(error) <= 0.0196


def test_design_tau_gives_96_clocks_and_keeps_the_code():
    # 9.6 tau1 = 75 us = 96 clocks; the half-clock of latency makes it 96.5 as a count
    tau = trim.tau_from_counts(96, 97)
    assert tau == pytest.approx(trim.TAU1_DESIGN, rel=0.006)
    assert trim.best_code(trim.TAU1_DESIGN * trim.vds_scale(8) / trim.vds_scale(8), 8) == 8


def test_slow_integrator_asks_for_a_higher_code():
    # 116 clocks is tau 20.3 % long: V_DS up by 4.8 steps; 78 clocks is 19.3 % short: down by 5.6 steps
    assert trim.code_from_counts(116, 116, 8) == 13
    assert trim.code_from_counts(78, 78, 8) == 2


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

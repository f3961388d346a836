import numpy as np
import pytest

from kaskade import loop


def test_mapping_of_the_specification():
    assert loop.ct_from_dt((1.0, 2.0)) == (1.0, 1.5)
    assert loop.dt_from_ct((1.0, 1.5)) == (1.0, 2.0)


def test_pulse_response_recovers_d_from_c():
    d = loop.recover_dt((1.0, 1.5))
    assert d == pytest.approx((1.0, 2.0), abs=1e-9)


def test_continuous_loop_matches_discrete_loop_sample_by_sample():
    np.testing.assert_allclose(loop.ct_pulse_response((1.0, 1.5), 12), loop.dt_pulse_response((1.0, 2.0), 12))


def test_wrong_coefficients_are_told_apart():
    # the plain DT coefficients used as CT gains give another response
    assert loop.recover_dt((1.0, 2.0)) == pytest.approx((1.0, 2.5), abs=1e-9)
    assert loop.recover_dt((2.0, 1.5)) != pytest.approx((1.0, 2.0), abs=1e-3)


def test_ntf_is_second_order_difference():
    z = np.exp(1j * 2 * np.pi * np.array([0.001, 0.01, 0.25]))
    np.testing.assert_allclose(loop.ntf_from_dt((1.0, 2.0), z), (1 - 1 / z) ** 2, rtol=1e-12)


# per-clock simulation
def test_simulation_matches_its_difference_equations():
    # over one clock with u and y held: x1 gains u - y, and x2 gains x1 + (u - y) / 2 - 1.5 y
    u = loop.sine(0.5, 20e3, 300) + 0.1
    bits, states = loop.simulate(u)
    x1 = x2 = 0.0
    for n in range(u.size):
        assert states[n] == pytest.approx((x1, x2), abs=1e-9)
        y = 1.0 if x2 >= 0 else -1.0
        assert bits[n] == y
        x1, x2 = x1 + u[n] - y, x2 + x1 + (u[n] - y) / 2 - 1.5 * y


def test_excess_delay_holds_the_old_decision():
    u = np.full(200, 0.2)
    delay = 0.25
    bits, states = loop.simulate(u, delay=delay)
    x1 = x2 = 0.0
    old = 1.0
    for n in range(u.size):
        assert states[n] == pytest.approx((x1, x2), abs=1e-9)
        y = bits[n]

        # old decision over the delay, the new one after it
        x2 += x1 * delay + (u[n] - old) * delay**2 / 2 - 1.5 * old * delay
        x1 += (u[n] - old) * delay
        rest = 1 - delay
        x2 += x1 * rest + (u[n] - y) * rest**2 / 2 - 1.5 * y * rest
        x1 += (u[n] - y) * rest
        old = y


def test_mean_of_the_bitstream_follows_a_steady_input():
    for level in (0.4, -0.25):
        bits, _ = loop.simulate(np.full(4096, level), delay=0.03)
        assert set(np.unique(bits)) == {-1.0, 1.0}
        assert bits[96:].mean() == pytest.approx(level, abs=0.005)


def test_sqnr_at_minus_6_dbfs_is_the_plans_69_db():
    # 68.8 dB with 3 % excess delay and 70.4 dB without, over 65536 clocks
    bits, states = loop.simulate(loop.sine(0.5, 2e3, 2**16), delay=0.03)
    assert loop.sqnr_db(bits, 2e3) == pytest.approx(69.0, abs=2.0)
    assert np.abs(states[:, 1]).max() < 6.0
    undelayed, _ = loop.simulate(loop.sine(0.5, 2e3, 2**16))
    assert loop.sqnr_db(undelayed, 2e3) > loop.sqnr_db(bits, 2e3)


def test_dither_is_seeded():
    u = np.zeros(2048)
    first, _ = loop.simulate(u, dither=0.01, seed=3)
    again, _ = loop.simulate(u, dither=0.01, seed=3)
    other, _ = loop.simulate(u, dither=0.01, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_bad_inputs_fail():
    with pytest.raises(ValueError, match="within one clock"):
        loop.simulate(np.zeros(10), delay=1.0)
    with pytest.raises(ValueError, match="within one clock"):
        loop.simulate(np.zeros(10), delay=-0.1)
    with pytest.raises(ValueError, match="finite"):
        loop.simulate(np.array([0.0, np.nan, 0.0]))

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

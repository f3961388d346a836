import importlib.util
import pathlib
import re

import pytest

from kaskade import spicerun

spec = importlib.util.spec_from_file_location("trim_exit_bench",
                                              pathlib.Path(__file__).parents[1] / "benches" / "trim_exit.py")
trim_exit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_exit)

TCLK = trim_exit.T_CLOCK
VDD = 1.2
SETTINGS = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2"}

# a side as it ran: code 12 on TC3..TC0 (1100) at the release
GOOD = {
    "first_release": 131.52 * TCLK,
    "trim_rise": 142.51 * TCLK,
    "code_load": 153.51 * TCLK,
    "trim_fall": 168.51 * TCLK,
    "release": 296.52 * TCLK,
    "tco0_v": 0.0, "tco1_v": 0.0, "tco2_v": 1.2, "tco3_v": 1.2,
}

LOG = """
points_per_clock = 171.3
first_release = 1.027516e-04
trim_rise = 1.113367e-04
code_load = 1.199305e-04
trim_fall = 1.316492e-04
release = 2.316492e-04
tco0_v = 2.1e-06
tco1_v = 2.1e-06
tco2_v = 1.19999
tco3_v = 1.19999
mean_fs = 0.398437
mean_error_fs = 0.00156253
swing_margin_mv = 201.4
"""


def test_the_planned_sequence_has_no_errors():
    assert trim_exit.sequence_errors(GOOD, VDD) == []


def test_a_printed_log_reads_into_a_sequence_without_errors():
    result = spicerun.figures(LOG, trim_exit.NAMES)
    assert result["mean_fs"] == 0.398437
    assert trim_exit.sequence_errors(result, VDD) == []


def test_a_missing_event_fails():
    with pytest.raises(spicerun.BenchError, match="code_load was not printed"):
        spicerun.figures(LOG.replace("code_load = 1.199305e-04\n", ""), trim_exit.NAMES)


def test_a_garbled_level_fails():
    with pytest.raises(spicerun.BenchError, match="not a number"):
        spicerun.figures(LOG.replace("tco2_v = 1.19999", "tco2_v = failed"), trim_exit.NAMES)


def test_the_code_is_read_bit_by_bit():
    assert trim_exit.window_code(GOOD, VDD) == 12
    levels = {"tco0_v": 1.2, "tco1_v": 0.0, "tco2_v": 0.0, "tco3_v": 1.2}
    assert trim_exit.window_code(levels, VDD) == 9


def test_a_level_between_the_rails_fails():
    with pytest.raises(spicerun.BenchError, match="tco1 is at 0.6 V"):
        trim_exit.window_code(dict(GOOD, tco1_v=0.6), VDD)


def test_the_start_code_at_the_release_is_an_error():
    result = dict(GOOD, tco2_v=0.0)
    assert trim_exit.sequence_errors(result, VDD) == ["code 8 at the release, not 12"]


def test_a_release_without_the_full_hold_is_an_error():
    errors = trim_exit.sequence_errors(dict(GOOD, release=GOOD["trim_fall"] + 20 * TCLK), VDD)
    assert any("the hold after trim mode took 20.0 clocks" in error for error in errors)


def test_a_code_loaded_outside_trim_mode_is_an_error():
    errors = trim_exit.sequence_errors(dict(GOOD, code_load=GOOD["trim_fall"] + 3 * TCLK), VDD)
    assert any(error.startswith("events out of order") for error in errors)


def test_a_missing_hold_after_reset_is_an_error():
    errors = trim_exit.sequence_errors(dict(GOOD, first_release=40 * TCLK), VDD)
    assert errors == ["the hold after reset ended at clock 40.0"]


def test_the_stimulus_sets_the_new_code_while_trim_is_high():
    text = trim_exit.stimulus(VDD)
    trim = re.search(r"^vtrim trim_src 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    times = [float(value) for value in trim[0::2]]
    levels = [float(value) for value in trim[1::2]]
    assert levels == [0, 0, VDD, VDD, 0]
    rise, fall = times[2], times[4]

    # code 8 is 1000 and code 12 is 1100, so only TC2 moves
    assert "vtc0 tc0_pin 0 0\n" in text and "vtc1 tc1_pin 0 0\n" in text and "vtc3 tc3_pin 0 1.2" in text
    code = re.search(r"^vtc2 tc2_pin 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert [float(value) for value in code[1::2]] == [0, 0, VDD]
    assert rise + 4 * TCLK < float(code[4]) < fall - 4 * TCLK


def test_the_run_reaches_past_the_window():
    last_bit = 168 + 128 + 2 + 16 + 255
    assert trim_exit.STOP_CLOCKS > last_bit
    assert trim_exit.STOP_CLOCKS < last_bit + 12


def test_code_bits_reject_a_code_outside_four_bits():
    assert trim_exit.code_bits(12) == [0, 0, 1, 1]
    with pytest.raises(ValueError, match="16"):
        trim_exit.code_bits(16)


def test_each_attempt_of_a_side_has_its_own_maximum_step():
    for step in spicerun.MAX_STEPS:
        text = trim_exit.side_deck(SETTINGS, -0.4, step)
        assert f".param vin_fs=-0.4 max_step={step} tstop=" in text
        assert "meas tran trel when v(rst1)=$&half fall=2" in text
        assert ".include header.spice" in text and ".include cells.spice" in text

import importlib.util
import pathlib

import pytest

from kaskade import spicerun

spec = importlib.util.spec_from_file_location("power_bench", pathlib.Path(__file__).parents[1] / "benches" / "power.py")
power_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power_bench)

SETTINGS = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def test_each_attempt_has_its_own_maximum_step():
    assert spicerun.MAX_STEPS == ("14n", "12n", "10n")
    for step in spicerun.MAX_STEPS:
        text = power_bench.power_deck(SETTINGS, step)
        assert f".param max_step={step}\n" in text
        assert "tran 781.25n 145u 0 $&max_step" in text
        assert ".include header.spice" in text and ".include cells.spice" in text


def test_power_figures_are_read_and_a_missing_one_fails():
    log = "analog_uw = 115.1\ndigital_uw = 3.2\n"
    assert spicerun.figures(log, power_bench.NAMES) == {"analog_uw": 115.1, "digital_uw": 3.2}
    with pytest.raises(spicerun.BenchError, match="digital_uw was not printed"):
        spicerun.figures("analog_uw = 115.1\n", power_bench.NAMES)


def test_power_runs_at_xtrtol_7():
    assert ".options xtrtol=7\n" in power_bench.power_deck(SETTINGS, "14n")

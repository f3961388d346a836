import importlib.util
import math
import pathlib

import numpy as np
import pytest

from kaskade import spicerun

spec = importlib.util.spec_from_file_location("int1_hd3_bench",
                                              pathlib.Path(__file__).parents[1] / "benches" / "int1_hd3.py")
hd3_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hd3_bench)

THETA = 2 * math.pi * np.arange(64) / 64


def test_known_third_harmonic():
    # 1 uA fundamental with 1 nA of third harmonic is -60 dBc, whatever its phase or an offset
    current = 3e-6 + 1e-6 * np.cos(THETA) + 1e-9 * np.sin(3 * THETA + 0.4)
    assert hd3_bench.hd3_dbc(current) == pytest.approx(-60.0, abs=1e-6)


def test_amplitudes_catch_a_factor_of_two():
    first, third = hd3_bench.harmonics(2e-6 * np.cos(THETA) + 5e-9 * np.cos(3 * THETA))
    assert 2 * first == pytest.approx(2e-6)
    assert 2 * third == pytest.approx(5e-9)


def test_sign_and_second_harmonic_do_not_count():
    # a swapped output pair and a large even harmonic leave the figure as it is
    base = 1e-6 * np.cos(THETA) + 1e-8 * np.cos(3 * THETA)
    assert hd3_bench.hd3_dbc(-base) == pytest.approx(-40.0, abs=1e-6)
    assert hd3_bench.hd3_dbc(base + 3e-7 * np.cos(2 * THETA)) == pytest.approx(-40.0, abs=1e-6)


def test_pure_tone_has_no_third_harmonic():
    assert hd3_bench.hd3_dbc(1e-6 * np.cos(THETA)) < -250


@pytest.mark.parametrize("bad", [np.ones(63), np.ones((64, 2)), np.full(64, np.nan), np.zeros(64)])
def test_garbled_sweeps_fail(bad):
    with pytest.raises(ValueError):
        hd3_bench.hd3_dbc(bad)


def test_read_sweep_takes_the_named_column(tmp_path):
    path = tmp_path / "hd3_code8.txt"
    path.write_text(" v-sweep idiff\n 0.0 1.5e-06\n 1.0 -2.5e-07\n")
    assert list(hd3_bench.read_sweep(path)) == [1.5e-6, -2.5e-7]


@pytest.mark.parametrize("text", ["", " v-sweep idiff\n", " v-sweep other\n 0 1\n", " v-sweep idiff\n 0 x\n"])
def test_read_sweep_fails_on_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "hd3_code8.txt"
    path.write_text(text)
    with pytest.raises(spicerun.BenchError):
        hd3_bench.read_sweep(path)
    with pytest.raises(spicerun.BenchError):
        hd3_bench.read_sweep(tmp_path / "missing.txt")


def test_deck_sets_each_code_on_the_tap_bits():
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2"}
    text = hd3_bench.hd3_deck(settings, [11, 0])
    assert "alter vtc0 dc = 1.2\nalter vtc1 dc = 1.2\nalter vtc2 dc = 0\nalter vtc3 dc = 1.2" in text
    assert "alter vtc0 dc = 0\nalter vtc1 dc = 0\nalter vtc2 dc = 0\nalter vtc3 dc = 0" in text
    assert text.index("hd3_code11.txt") < text.index("hd3_code0.txt")
    assert "xbias vref tc0 tc1 tc2 tc3 vds vds2 vs vocm" in text
    assert "xdut vinp vinn hp hn vds vs vocm" in text

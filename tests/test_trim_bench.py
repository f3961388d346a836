import importlib.util
import math
import pathlib

import numpy as np
import pytest

from kaskade import trim

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

T = trim.T_CLOCK
VDD = 1.2


def edge(values, time, at, low, high, width=1e-9):
    """A straight edge from low to high starting at time at."""
    return np.where(time < at, values, np.where(time >= at + width, high, low + (high - low) * (time - at) / width))


def ramp_waveforms(count, start_high, release_edge=14, clocks=None, extra_pulse=False):
    """Clock with rising edges at (n + 1/2) T, TRST held from edge 6 to the release edge, DOUT changing after
    the edge count clocks later."""
    clocks = clocks or release_edge + count + 4
    time = np.sort(np.concatenate([np.arange(0, clocks * T, T / 40),
                                   np.array([(n + 0.5) * T + d for n in range(clocks) for d in (1e-10, 1e-9)])]))
    phase = (time / T) % 1.0
    clock = np.where((phase >= 0.5) & (phase < 1.0), VDD, 0.0)
    trst = np.zeros_like(time)
    trst = edge(trst, time, (6 + 0.5) * T + 1e-9, 0.0, VDD)
    trst = edge(trst, time, (release_edge + 0.5) * T + 1e-9, VDD, 0.0)
    if extra_pulse:
        trst = edge(trst, time, (release_edge + 3.5) * T + 1e-9, 0.0, VDD)
    first, last = (VDD, 0.0) if start_high else (0.0, VDD)
    dout = np.full_like(time, first)
    dout = edge(dout, time, (release_edge + count + 0.5) * T + 2e-9, first, last)
    return time, clock, trst, dout


# counting
@pytest.mark.parametrize("start_high", [False, True])
@pytest.mark.parametrize("count", [71, 96, 126])
def test_known_count_in_both_directions(count, start_high):
    found, high = trim.ramp_count(*ramp_waveforms(count, start_high), VDD / 2)
    assert found == count
    assert high is start_high


def test_counts_of_both_ramps_give_the_code_in_either_order():
    # 114 and 104 clocks: tau 14 % long at code 8, about 3.4 steps of the measured g1 map up
    up = trim.ramp_count(*ramp_waveforms(114, False), VDD / 2)[0]
    down = trim.ramp_count(*ramp_waveforms(104, True), VDD / 2)[0]
    assert (up, down) == (114, 104)
    assert trim.code_from_counts(up, down, 8) == trim.code_from_counts(down, up, 8) == 11


def test_change_before_the_release_is_not_counted():
    time, clock, trst, dout = ramp_waveforms(96, False)
    dout = np.where(time < 3.5 * T, VDD, dout)
    assert trim.ramp_count(time, clock, trst, dout, VDD / 2)[0] == 96


def test_missing_change_fails():
    time, clock, trst, _ = ramp_waveforms(96, False)
    with pytest.raises(ValueError, match="does not change"):
        trim.ramp_count(time, clock, trst, np.zeros_like(time), VDD / 2)


def test_missing_release_fails():
    time, clock, _, dout = ramp_waveforms(96, False)
    trst = np.where(time > 6.5 * T + 2e-9, VDD, 0.0)
    with pytest.raises(ValueError, match="released"):
        trim.ramp_count(time, clock, trst, dout, VDD / 2)
    with pytest.raises(ValueError, match="released"):
        trim.ramp_count(time, clock, np.zeros_like(time), dout, VDD / 2)


def test_second_hold_fails():
    with pytest.raises(ValueError, match="rises again"):
        trim.ramp_count(*ramp_waveforms(96, False, extra_pulse=True), VDD / 2)


def test_dout_between_levels_at_the_release_fails():
    time, clock, trst, dout = ramp_waveforms(96, False)
    with pytest.raises(ValueError, match="between levels"):
        trim.ramp_count(time, clock, trst, np.where(time < 20 * T, VDD / 2, dout), VDD / 2)


def test_missing_clock_edges_fail():
    time, clock, trst, dout = ramp_waveforms(96, False)
    gap = (time > 40 * T) & (time < 43 * T)
    with pytest.raises(ValueError, match="evenly"):
        trim.ramp_count(time, np.where(gap, 0.0, clock), trst, dout, VDD / 2)


def test_garbled_waveforms_fail():
    time, clock, trst, dout = ramp_waveforms(96, False)
    bad = dout.copy()
    bad[100] = math.nan
    with pytest.raises(ValueError, match="finite"):
        trim.ramp_count(time, clock, trst, bad, VDD / 2)
    with pytest.raises(ValueError, match="points"):
        trim.ramp_count(time, clock[:-1], trst, dout, VDD / 2)
    with pytest.raises(ValueError, match="backwards"):
        trim.ramp_count(time[::-1], clock, trst, dout, VDD / 2)
    with pytest.raises(ValueError):
        trim.ramp_count([], [], [], [], VDD / 2)


# outputs after the release
def release_waveforms(bump_p=0.2, bump_n=0.1, peak_p=1.0e-6, peak_n=3.0e-6, release_edge=14):
    """OUTP from 0.40 V and OUTN from 0.70 V, each with a triangular bump after the release peaking at its own
    time, and a larger bump of 0.5 V on both 7 us after the release, outside the window."""
    time, _clock, trst, _dout = ramp_waveforms(96, False, release_edge=release_edge)
    release = (release_edge + 0.5) * T + 1e-9

    def bump(height, peak, width=1.0e-6):
        return height * np.clip(1 - np.abs(time - release - peak) / width, 0.0, None)

    late = bump(0.5, 7.0e-6)
    return time, trst, 0.40 + bump(bump_p, peak_p) + late, 0.70 + bump(bump_n, peak_n) + late


def test_release_extremes_of_known_bumps():
    time, trst, outp, outn = release_waveforms()
    extremes = trim.release_extremes(time, trst, outp, outn, VDD / 2)
    assert extremes["outp"] == pytest.approx((0.40, 0.60), abs=2e-3)
    assert extremes["outn"] == pytest.approx((0.70, 0.80), abs=2e-3)
    # the bumps peak 2 us apart, so the common mode peaks at half the larger one
    assert extremes["cm"] == pytest.approx((0.55, 0.65), abs=2e-3)


def test_release_extremes_follow_each_output_in_both_orders():
    time, trst, outp, outn = release_waveforms(bump_p=-0.05, bump_n=0.15, peak_p=3.0e-6, peak_n=1.0e-6)
    extremes = trim.release_extremes(time, trst, outp, outn, VDD / 2)
    assert extremes["outp"] == pytest.approx((0.35, 0.40), abs=2e-3)
    assert extremes["outn"] == pytest.approx((0.70, 0.85), abs=2e-3)
    assert extremes["cm"] == pytest.approx((0.525, 0.625), abs=2e-3)
    swapped = trim.release_extremes(time, trst, outn, outp, VDD / 2)
    assert swapped["outp"] == extremes["outn"] and swapped["outn"] == extremes["outp"]
    assert swapped["cm"] == pytest.approx(extremes["cm"])


def test_release_extremes_need_a_release_and_the_whole_window():
    time, trst, outp, outn = release_waveforms()
    with pytest.raises(ValueError, match="released"):
        trim.release_extremes(time, np.zeros_like(time), outp, outn, VDD / 2)
    release = (14 + 0.5) * T
    short = time < release + 4e-6
    with pytest.raises(ValueError, match="window"):
        trim.release_extremes(time[short], trst[short], outp[short], outn[short], VDD / 2)
    bad = outn.copy()
    bad[-5] = math.nan
    with pytest.raises(ValueError, match="finite"):
        trim.release_extremes(time, trst, outp, bad, VDD / 2)
    with pytest.raises(ValueError, match="points"):
        trim.release_extremes(time, trst, outp[:-1], outn, VDD / 2)


# small signal
def integrator(tau, gain, frequency):
    return gain / (1 + 2j * math.pi * frequency * gain * tau)


@pytest.mark.parametrize("gain", [100.0, 1e4])
def test_tau_from_transfer_whatever_the_gain(gain):
    tau = trim.tau_from_transfer(10e3, integrator(7.8125e-6, gain, 10e3))
    assert tau == pytest.approx(7.8125e-6, rel=1e-9)
    assert trim.tau_from_transfer(1e3, integrator(15.625e-6, gain, 1e3)) == pytest.approx(15.625e-6, rel=1e-9)


def test_inverted_or_garbled_transfer_fails():
    with pytest.raises(ValueError, match="integrator"):
        trim.tau_from_transfer(10e3, -integrator(7.8125e-6, 1e3, 10e3))
    for bad in (0, complex(math.nan, 1.0), complex(math.inf, 0.0)):
        with pytest.raises(ValueError):
            trim.tau_from_transfer(10e3, bad)
    with pytest.raises(ValueError):
        trim.tau_from_transfer(0.0, integrator(7.8125e-6, 1e3, 10e3))


def test_errors_and_the_worst_in_both_orders():
    assert trim.tau_error_pct(7.8125e-6 * 1.03) == pytest.approx(3.0)
    assert trim.tau_error_pct(7.8125e-6 * 0.5) == pytest.approx(-50.0)
    cold, hot = 7.8125e-6 * 1.021, 7.8125e-6 * 0.965
    assert trim.worst_error_pct([cold, hot]) == pytest.approx(-3.5)
    assert trim.worst_error_pct([hot, cold]) == pytest.approx(-3.5)
    assert trim.worst_error_pct([7.8125e-6 * 1.05, hot]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        trim.worst_error_pct([])


# the bench's files
def write_wrdata(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_ramp_file_gives_the_count(tmp_path):
    time, clock, trst, dout = ramp_waveforms(97, True)
    v1 = np.full_like(time, 0.7)
    write_wrdata(tmp_path / "ramp_1.txt", ["time", "v(clk)", "v(trst)", "v(dout)", "v(xafe.out1p)", "v(xafe.out1n)"],
                 np.column_stack([time, clock, trst, dout, v1, v1 - 0.29]))
    assert bench.ramp_result(tmp_path / "ramp_1.txt", VDD, 1) == 97
    assert bench.start_level(tmp_path / "ramp_1.txt") == pytest.approx(0.29)
    assert bench.release_result(tmp_path / "ramp_1.txt", VDD)["cm"] == pytest.approx((0.555, 0.555))
    with pytest.raises(bench.BenchError, match="starts high"):
        bench.ramp_result(tmp_path / "ramp_1.txt", VDD, 0)


def test_release_file_without_outputs_fails(tmp_path):
    time, clock, trst, dout = ramp_waveforms(97, True)
    write_wrdata(tmp_path / "ramp_1.txt", ["time", "v(clk)", "v(trst)", "v(dout)"],
                 np.column_stack([time, clock, trst, dout]))
    with pytest.raises(bench.BenchError, match="no column"):
        bench.release_result(tmp_path / "ramp_1.txt", VDD)
    with pytest.raises(bench.BenchError, match="not written"):
        bench.release_result(tmp_path / "ramp_0.txt", VDD)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="not written"):
        bench.read_columns(tmp_path / "none.txt", ["time"])
    (tmp_path / "short.txt").write_text("time v(dout)\n")
    with pytest.raises(bench.BenchError, match="no waveform"):
        bench.read_columns(tmp_path / "short.txt", ["time"])
    (tmp_path / "bad.txt").write_text("time v(dout)\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "bad.txt", ["time", "v(dout)"])
    (tmp_path / "ragged.txt").write_text("time v(dout)\n0 0\n1e-9 1 2\n2e-9 1\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "ragged.txt", ["time", "v(dout)"])
    write_wrdata(tmp_path / "ok.txt", ["time", "v(dout)"], [[0, 0], [1e-9, 1], [2e-9, 1]])
    with pytest.raises(bench.BenchError, match="no column"):
        bench.read_columns(tmp_path / "ok.txt", ["time", "v(trst)"])


def test_ac_file_gives_tau_at_its_temperature(tmp_path):
    frequency = np.array([1e3, 1e4])
    response = integrator(8.0e-6, 2000.0, frequency)
    write_wrdata(tmp_path / "ac.txt", ["frequency", "h", "h"],
                 np.column_stack([frequency, response.real, response.imag]))
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    assert bench.ac_result(tmp_path / "ac.txt", log, 27.0) == pytest.approx(8.0e-6, rel=1e-6)
    with pytest.raises(bench.BenchError, match="ran at"):
        bench.ac_result(tmp_path / "ac.txt", log, 85.0)
    with pytest.raises(bench.BenchError, match="ran at"):
        bench.ac_result(tmp_path / "ac.txt", "", 27.0)
    write_wrdata(tmp_path / "real.txt", ["frequency", "h"], np.column_stack([frequency, response.real]))
    with pytest.raises(bench.BenchError, match="complex"):
        bench.ac_result(tmp_path / "real.txt", log, 27.0)




# runs
@pytest.fixture
def fake_ngspice(tool_on_path):
    """An ngspice that stalls on decks holding 'stall', fails on 'broken', and otherwise succeeds."""
    return tool_on_path("ngspice",
                        "deck=\"$2\"\n"
                        "if grep -q stall \"$deck\"; then echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-05'; "
                        "echo 'tran simulation(s) aborted'; exit 1; fi\n"
                        "if grep -q broken \"$deck\"; then echo 'Error: unknown subckt'; exit 0; fi\n"
                        "echo 'Note: Simulation executed from .control section'\n")


def test_a_stalled_ramp_runs_again(fake_ngspice):
    runs = bench.run_decks(fake_ngspice, {"ramp_0": ["stall", "stall", "fine"], "ramp_1": ["fine", "stall"],
                                          "ac": "fine"})
    assert runs == {"ramp_0": 3, "ramp_1": 1, "ac": 1}
    assert (fake_ngspice / "ramp_0.2.log").read_text().startswith("doAnalyses")


def test_a_ramp_that_always_stalls_fails(fake_ngspice):
    with pytest.raises(bench.BenchError, match="stalled in each of its 2 runs"):
        bench.run_decks(fake_ngspice, {"ramp_0": ["stall", "stall"], "ramp_1": ["fine"]})


def test_other_errors_are_not_run_again(fake_ngspice):
    with pytest.raises(bench.BenchError, match="unknown subckt"):
        bench.run_decks(fake_ngspice, {"ramp_0": ["broken", "fine"]})
    assert not (fake_ngspice / "ramp_0.1.log").exists()


def test_a_single_deck_that_stalls_fails_on_its_log(fake_ngspice):
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        bench.run_decks(fake_ngspice, {"tau_cold": "stall"})

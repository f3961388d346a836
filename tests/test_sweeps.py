import importlib.util
import pathlib

import pytest

SWEEPS = pathlib.Path(__file__).parents[1] / "sweeps"


def load(name):
    spec = importlib.util.spec_from_file_location(name, SWEEPS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load("crossings")
trim_mismatch = load("trim_mismatch")

SIM = """\
int1_gain ss_cold_high: c1_pf=31.2, dc_gain_db=72.5, g1_us=4.1
stability ff_hot_low: phase_margin_deg=38.5..71.2, core_loop_gain=40, pm_ref_deg=71.2 and 4 more
replica ss_cold_bcs: ratio=0.9921
comp ff_hot_wcs: the run stopped: timestep too small
Not a sign-off. Schematic of sdm_int1 and 6 more; runs in build/crossings/spec
"""


# crossings
def test_parse_reads_single_values_and_ranges():
    results = crossings.parse(SIM)
    assert results[("int1_gain", "ss_cold_high")]["dc_gain_db"] == (72.5, 72.5)
    assert results[("stability", "ff_hot_low")]["phase_margin_deg"] == (38.5, 71.2)
    assert results[("stability", "ff_hot_low")]["pm_ref_deg"] == (71.2, 71.2)
    assert results[("replica", "ss_cold_bcs")] == {"ratio": (0.9921, 0.9921)}


def test_log_figures_take_every_printed_value():
    log = "phase_margin_deg = 63.0\nlo1p = 4.7e-01 at= 3.1e-04\nphase_margin_deg = 41.5\nphase_margin_deg = 80\n"
    assert crossings.log_figures(log) == {"phase_margin_deg": (41.5, 80.0)}


def test_complete_reads_each_run_log_and_fails_without_one(tmp_path):
    run = tmp_path / "stability" / "ff_hot_low"
    run.mkdir(parents=True)
    (run / "run.log").write_text("phase_margin_deg = 63.0\nphase_margin_deg = 41.5\n")
    results = crossings.complete(crossings.parse(SIM), tmp_path)
    assert results[("stability", "ff_hot_low")] == {"phase_margin_deg": (41.5, 63.0)}
    assert results[("int1_gain", "ss_cold_high")].endswith("run.log is missing")
    assert results[("comp", "ff_hot_wcs")] == "the run stopped: timestep too small"


def test_parse_keeps_a_failed_run_as_its_text():
    assert crossings.parse(SIM)[("comp", "ff_hot_wcs")] == "the run stopped: timestep too small"


def test_a_range_is_judged_by_its_worse_end():
    text, verdict = crossings.judge("stability", {"phase_margin_deg": (38.5, 71.2)})
    assert verdict == "misses stability row"
    assert text == "phase_margin_deg 38.5 .. 71.2"
    assert crossings.judge("startup", {"settle_us": (20.0, 120.0)})[1] == "misses startup row"
    assert crossings.judge("startup", {"settle_us": (20.0, 60.0)})[1] == "works"


def test_limits_on_both_sides_catch_either_end():
    assert crossings.judge("replica", {"ratio": (1.02, 1.02)})[1] == "misses replica_full_scale row"
    assert crossings.judge("replica", {"ratio": (0.98, 0.98)})[1] == "misses replica_full_scale row"
    assert crossings.judge("replica", {"ratio": (1.001, 1.001)})[1] == "works"


def test_a_missing_figure_or_a_failed_run_does_not_work():
    assert crossings.judge("int1_gain", {"g1_us": (4.0, 4.0)}) == ("dc_gain_db not printed", "no figures")
    assert crossings.judge("comp", "the run stopped")[1] == "no figures"


def test_every_bench_and_crossing_has_a_table_row():
    text = crossings.table(crossings.parse(SIM))
    rows = text.count("   * - ") - 1
    assert rows == (len(crossings.BENCHES) - 1) * len(crossings.CORNERS) + len(crossings.PASSIVE_CROSSINGS)
    assert "     - not run\n     - no figures" in text


def test_the_dc_test_runs_at_the_passive_crossings_only():
    assert crossings.corners("dc") == ("ff_hot_wcs", "ss_cold_bcs")
    assert crossings.corners("replica") == crossings.CORNERS
    text = crossings.table({})
    assert "     - dc\n     - ff_hot_low" not in text
    assert "     - dc\n     - ss_cold_bcs" in text


def test_the_dc_test_is_read_from_its_command_log_and_judged_by_both_rows(tmp_path):
    run = tmp_path / "dc" / "ff_hot_wcs"
    run.mkdir(parents=True)
    (run / "command.log").write_text("mean_fs_plus = 0.40391\nmean_error_fs = 0.0039\nswing_margin_mv = 212.5\n")
    summary = "dc ff_hot_wcs: mean_error_fs=0.0039, swing_margin_mv=212.5\ndc ss_cold_bcs: mean_error_fs=0.0039\n"
    results = crossings.complete(crossings.parse(summary), tmp_path)
    assert results[("dc", "ff_hot_wcs")]["mean_error_fs"] == (0.0039, 0.0039)
    assert crossings.judge("dc", results[("dc", "ff_hot_wcs")]) == (
        "mean_error_fs 0.0039, swing_margin_mv 212.5", "works")
    assert results[("dc", "ss_cold_bcs")].endswith("run.log is missing")
    assert crossings.judge("dc", {"mean_error_fs": (0.025, 0.025), "swing_margin_mv": (212.5, 212.5)})[1] == (
        "misses dc_all row")
    assert crossings.judge("dc", {"mean_error_fs": (0.004, 0.004), "swing_margin_mv": (-3.0, -3.0)})[1] == (
        "misses dc_swing row")
    assert crossings.judge("dc", {"mean_error_fs": (0.004, 0.004)}) == ("swing_margin_mv not printed", "no figures")


# trim mismatch
def with_servo(results, ramp_error=0.2):
    """Sample results as the servo step leaves them, with the bench's error taken as the servo's."""
    for result in results.values():
        if isinstance(result, dict):
            result.update(servo_error_pct=result["tau_error_pct"], servo_ramp_error_pct=ramp_error)
    return results


def write_sample(folder, sample, text):
    path = folder / f"slow_cold_temp_27.0_vdd_1.08_sample_{sample}"
    path.mkdir()
    (path / "command.log").write_text(text)


def sample_log(error, code=9):
    return (f"ramp_runs = 2\ncount_up = 101\ncount_down = 99\ncode = {code}\ncpu_minutes = 12.5\ntau_ramp_us = 9.4\n"
            f"tau_error_pct = {error}\n")


def test_the_worst_sample_is_the_largest_magnitude_in_either_order(tmp_path):
    for first, second in ((-2.5, 1.0), (1.0, -2.5)):
        folder = tmp_path / f"{first}"
        folder.mkdir()
        write_sample(folder, 1, sample_log(first))
        write_sample(folder, 2, sample_log(second))
        lines, within = trim_mismatch.summary(with_servo(trim_mismatch.sample_results(folder)), 2)
        assert "worst_tau_error_pct = -2.500" in lines
        assert "samples_run = 2" in lines
        assert within
        assert lines[-1].endswith("(not complete: 2 of 40 samples)")


def test_a_sample_outside_the_limit_is_not_within(tmp_path):
    write_sample(tmp_path, 1, sample_log(4.6, code=3))
    lines, within = trim_mismatch.summary(with_servo(trim_mismatch.sample_results(tmp_path)), 1)
    assert not within
    assert "worst_tau_error_pct = 4.600" in lines


def test_a_failed_or_garbled_sample_is_counted_and_fails(tmp_path):
    write_sample(tmp_path, 1, sample_log(0.5))
    write_sample(tmp_path, 2, "trim bench failed: ramp_1 stalled in each of its 6 runs\n")
    write_sample(tmp_path, 3, sample_log("garbled"))
    results = trim_mismatch.sample_results(tmp_path)
    assert "ramp_1 stalled" in results[2]
    assert "not a number" in results[3]
    lines, within = trim_mismatch.summary(with_servo(results), 3)
    assert not within
    assert "samples_failed = 2" in lines


def test_an_unfinished_sample_is_listed_but_not_failed(tmp_path):
    write_sample(tmp_path, 1, sample_log(-1.2))
    write_sample(tmp_path, 2, "")
    (tmp_path / "slow_cold_temp_27.0_vdd_1.08_sample_3").mkdir()
    results = trim_mismatch.sample_results(tmp_path)
    assert results[2] == results[3] == trim_mismatch.UNFINISHED
    lines, within = trim_mismatch.summary(with_servo(results), 8)
    assert within
    assert "samples_run = 1" in lines and "samples_failed = 0" in lines and "samples_unfinished = 2" in lines
    assert lines[-1].endswith("(not complete: 1 of 40 samples)")


def test_no_sample_at_all_is_not_within(tmp_path):
    lines, within = trim_mismatch.summary(with_servo(trim_mismatch.sample_results(tmp_path)), 40)
    assert not within
    assert lines[-1] == "no sample of 40 gave a figure"


def test_forty_good_samples_are_complete(tmp_path):
    for sample in range(1, 41):
        write_sample(tmp_path, sample, sample_log(0.1 * sample / 40))
    lines, within = trim_mismatch.summary(with_servo(trim_mismatch.sample_results(tmp_path)), 40)
    assert within
    assert lines[-1].endswith("(complete)")


@pytest.mark.parametrize("name", ["crossings", "trim_mismatch"])
def test_the_runners_name_their_configuration(name):
    module = load(name)
    assert (pathlib.Path(__file__).parents[1] / module.CONFIG).is_file()


def test_the_servo_deck_holds_v1_and_reads_the_transfer_at_the_pins():
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    text = trim_mismatch.servo_deck(settings, 13, "servo_found")
    assert ".param code=13\n" in text and ".temp 27\n" in text
    assert "gservo 0 servo xafe.out1p xafe.out1n 1m" in text
    assert "let h = (v(xafe.out1p) - v(xafe.out1n))/(v(vinp) - v(vinn))" in text
    assert "wrdata servo_found.txt h" in text


def test_add_servo_leaves_failed_and_unfinished_samples_alone(tmp_path):
    results = {1: "ramp_1 stalled", 2: trim_mismatch.UNFINISHED}
    assert trim_mismatch.add_servo(dict(results), tmp_path) == results


def test_a_sample_without_its_files_fails_in_the_servo_step(tmp_path):
    results = trim_mismatch.add_servo({1: {"code": 13.0, "tau_ramp_us": 9.4}}, tmp_path)
    assert results[1].startswith("servo decks:")

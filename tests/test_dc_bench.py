import importlib.util
import pathlib

import pytest

from kaskade import spicerun

spec = importlib.util.spec_from_file_location("dc_bench", pathlib.Path(__file__).parents[1] / "benches" / "dc.py")
dc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_bench)

LOG = """
trel                =  1.027374e-04
points_per_clock = 279.885
mean_fs = 0.398437
mean_error_fs = 0.00156253
swing_margin_mv = 192.518
"""


def test_figures_reads_printed_values():
    values = spicerun.figures(LOG, ("mean_fs", "mean_error_fs", "swing_margin_mv"))
    assert values == {"mean_fs": 0.398437, "mean_error_fs": 0.00156253, "swing_margin_mv": 192.518}


def test_figures_takes_the_last_value():
    assert spicerun.figures("a = 1\na = -2.5\n", ("a",)) == {"a": -2.5}


def test_figures_fails_on_a_missing_figure():
    with pytest.raises(spicerun.BenchError, match="swing_margin_mv was not printed"):
        spicerun.figures("mean_fs = 0.4\n", ("mean_fs", "swing_margin_mv"))


def test_figures_fails_on_an_empty_or_garbled_value():
    with pytest.raises(spicerun.BenchError, match="not a number"):
        spicerun.figures("mean_error_fs = \n", ("mean_error_fs",))
    with pytest.raises(spicerun.BenchError, match="not a number"):
        spicerun.figures("mean_error_fs = *sqrt(x))\n", ("mean_error_fs",))


def test_combine_takes_the_worse_side_in_either_order():
    good = {"mean_error_fs": 0.002, "swing_margin_mv": 150.0}
    bad = {"mean_error_fs": 0.015, "swing_margin_mv": 40.0}
    for results in ({"plus": good, "minus": bad}, {"plus": bad, "minus": good}):
        assert dc_bench.combine(results) == {"mean_error_fs": 0.015, "swing_margin_mv": 40.0}


def test_combine_keeps_a_negative_margin():
    results = {"plus": {"mean_error_fs": 0.001, "swing_margin_mv": -12.0},
               "minus": {"mean_error_fs": 0.001, "swing_margin_mv": 30.0}}
    assert dc_bench.combine(results)["swing_margin_mv"] == -12.0


def test_check_log_fails_on_an_error_line_or_exit_code():
    with pytest.raises(spicerun.BenchError, match="unknown subckt"):
        spicerun.check_log("dc_plus", "Error: unknown subckt: xafe\n", 0)
    with pytest.raises(spicerun.BenchError, match="exited with 1"):
        spicerun.check_log("dc_plus", "", 1)
    spicerun.check_log("dc_plus", "mean_fs = 0.4\n", 0)


def test_environment_fails_when_signoff_did_not_set_it(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spicerun.BenchError, match="SIGNOFF_HEADER"):
        spicerun.environment()


def test_expand_copies_project_includes_with_the_path_written_out(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "ROOT", tmp_path)
    (tmp_path / "inner.spice").write_text('.model m d_cosim sim_args=["$ROOT/build/a.vvp"]\n')
    text = spicerun.expand(".include $ROOT/inner.spice\nr1 a b 1k\n.include /elsewhere/kit.lib\n")
    assert f'sim_args=["{tmp_path}/build/a.vvp"]' in text
    assert "$ROOT" not in text
    assert ".include /elsewhere/kit.lib" in text
    assert "r1 a b 1k" in text


def test_check_log_fails_when_the_logic_image_does_not_open():
    with pytest.raises(spicerun.BenchError, match="Unable to open"):
        spicerun.check_log("dc_plus", "$root/build/rtl/kaskade_ctrl.vvp: Unable to open input file.\n", 0)


def test_each_attempt_of_a_side_has_its_own_maximum_step():
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    decks = [dc_bench.side_deck(settings, -0.4, step) for step in spicerun.MAX_STEPS]
    assert spicerun.MAX_STEPS == ("14n", "12n", "10n")
    for step, text in zip(spicerun.MAX_STEPS, decks):
        assert f".param vin_fs=-0.4 code=8 max_step={step}\n" in text
        assert "tran 781.25n 320u 0 $&max_step" in text


def test_side_deck_sets_xtrtol():
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    assert f".options xtrtol={dc_bench.XTRTOL}\n" in dc_bench.side_deck(settings, 0.4, "14n")
    assert ".options xtrtol=7\n" in dc_bench.side_deck(settings, 0.4, "14n", xtrtol=7)
    text = dc_bench.side_deck(settings, 0.4, "14n", xtrtol=1)
    assert ".options xtrtol=1\n" in text and "xtrtol=7" not in text


def test_side_deck_shunts_every_node():
    settings = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    for xtrtol in (7, 1):
        assert "\n.options rshunt=1e14\n" in dc_bench.side_deck(settings, -0.4, "12n", xtrtol=xtrtol)


def rows(plus7, minus7, plus1, minus1):
    return {"dc_plus_trtol7": {"mean_fs": plus7}, "dc_minus_trtol7": {"mean_fs": minus7},
            "dc_plus_trtol1": {"mean_fs": plus1}, "dc_minus_trtol1": {"mean_fs": minus1}}


def test_mean_shift_is_the_largest_of_either_side():
    assert dc_bench.mean_shift(rows(0.40625, -0.39844, 0.39844, -0.39844)) == pytest.approx(0.00781)
    assert dc_bench.mean_shift(rows(0.39844, -0.39844, 0.39844, -0.40625)) == pytest.approx(0.00781)
    assert dc_bench.mean_shift(rows(0.39844, -0.39063, 0.40625, -0.40625)) == pytest.approx(0.01562)
    assert dc_bench.mean_shift(rows(0.4, -0.4, 0.4, -0.4)) == 0


def comparison_log(mean_plus):
    lines = []
    for side, mean in (("plus", mean_plus), ("minus", -0.39844)):
        for xtrtol in (7, 1):
            lines += [f"mean_fs_{side}_trtol{xtrtol} = {mean}", f"swing_margin_mv_{side}_trtol{xtrtol} = 150.5",
                      f"points_per_clock_{side}_trtol{xtrtol} = {162.6 if xtrtol == 7 else 272}",
                      f"cpu_s_{side}_trtol{xtrtol} = {1620 if xtrtol == 7 else 2472}",
                      f"runs_{side}_trtol{xtrtol} = 1"]
    return "\n".join(lines) + "\n"


def test_table_has_a_line_per_corner_and_side(tmp_path):
    for corner, mean in (("tt", 0.39844), ("slow_cold", 0.40625)):
        folder = tmp_path / "spec" / "dc_xtrtol" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(comparison_log(mean))
    lines = dc_bench.table(tmp_path).splitlines()
    assert lines[0].startswith("| Corner | Side | mean_fs trtol 7 | mean_fs trtol 1 | swing_margin_mv trtol 7")
    assert len(lines) == 6
    assert lines[2].startswith("| slow_cold | plus | 0.40625 | 0.40625 | 150.5 | 150.5 | 162.6 | 272 | 1620 | 2472")
    assert lines[5].startswith("| tt | minus | -0.39844 |")


def test_table_fails_without_logs_or_with_a_missing_figure(tmp_path):
    with pytest.raises(spicerun.BenchError, match="no comparison logs"):
        dc_bench.table(tmp_path)
    folder = tmp_path / "spec" / "dc_xtrtol" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(comparison_log(0.4).replace("cpu_s_minus_trtol1 = 2472\n", ""))
    with pytest.raises(spicerun.BenchError, match="cpu_s_minus_trtol1 was not printed"):
        dc_bench.table(tmp_path)

import pytest

from kaskade import spicerun


@pytest.fixture
def noisy_ngspice(tool_on_path):
    """An ngspice that prints a figure on stdout and a note on stderr, and an error on stderr for 'broken'."""
    return tool_on_path("ngspice",
                        "printf 'g_us = 3.6498'\n"
                        "echo 'Note: Starting dynamic gmin stepping' >&2\n"
                        "printf '\\n'\n"
                        "if grep -q broken \"$2\"; then echo 'Error: unknown subckt' >&2; fi\n")


def test_a_note_on_stderr_leaves_the_figure_whole(noisy_ngspice):
    logs = spicerun.run_decks(noisy_ngspice, {"map": "fine"})
    assert spicerun.figures(logs["map"], ["g_us"]) == {"g_us": 3.6498}
    assert "gmin" in (noisy_ngspice / "map.err").read_text()


def test_an_error_on_stderr_fails(noisy_ngspice):
    with pytest.raises(spicerun.BenchError, match="unknown subckt"):
        spicerun.run_decks(noisy_ngspice, {"map": "broken"})


def test_code_alters_sets_each_bit():
    assert spicerun.code_alters(11, 1.2).splitlines() == [
        "alter vtc0 dc = 1.2", "alter vtc1 dc = 1.2", "alter vtc2 dc = 0", "alter vtc3 dc = 1.2"]


def test_run_sides_keys_figures_and_runs_by_side(tool_on_path):
    work = tool_on_path("ngspice", "grep -q stall \"$2\" && { echo 'Timestep too small'; exit 1; }\n"
                                   "sed -n 's/^\\* side \\(.*\\)$/mean_fs = \\1/p' \"$2\"\n")

    def side_deck(settings, value, step):
        return f"* side {value}\n" + ("stall\n" if value < 0 and step == spicerun.MAX_STEPS[0] else "")

    results, runs = spicerun.run_sides({"SIGNOFF_DIR": str(work)}, "dc", side_deck, {"plus": 0.4, "minus": -0.4},
                                       ["mean_fs"])
    assert results == {"plus": {"mean_fs": 0.4}, "minus": {"mean_fs": -0.4}}
    assert runs == {"plus": 1, "minus": 2}


def test_cpu_time_of_every_attempt_is_counted(tool_on_path):
    # each run spins for about 0.3 CPU-seconds, and a deck holding 'stall' stops as ngspice does on its time step
    work = tool_on_path("ngspice", "python3 -c 'import time\nend = time.process_time() + 0.3\n"
                                   "while time.process_time() < end: pass'\n"
                                   "grep -q stall \"$2\" && { echo 'Timestep too small'; exit 1; }\n"
                                   "echo 'x = 1'\n")
    runs, cpu = {}, {}
    spicerun.run_decks(work, {"once": ["fine"], "twice": ["stall", "fine"]}, runs=runs, cpu=cpu)
    assert runs == {"once": 1, "twice": 2}
    assert 0.25 < cpu["once"] < 0.6
    assert 1.5 < cpu["twice"] / cpu["once"] < 2.5


def test_exit_code_is_kept_after_the_cpu_time_is_taken(tool_on_path):
    work = tool_on_path("ngspice", "exit 3\n")
    with pytest.raises(spicerun.BenchError, match="exited with 3"):
        spicerun.run_decks(work, {"deck": "fine"})


HEADER = "* fast_hot\n.lib models.lib mos_ff\n.temp 27\n.param vdd=1.32\n"


def test_supply_settings_write_the_header_at_the_other_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "1.32", "SIGNOFF_DIR": str(tmp_path)}
    production = spicerun.supply_settings(settings, 1.2, tmp_path / "")
    copy = production["SIGNOFF_HEADER"]
    assert copy != str(header)
    assert open(copy).read() == HEADER.replace(".param vdd=1.32", ".param vdd=1.2")
    assert (production["SIGNOFF_VDD"], production["vdd"]) == ("1.2", 1.2)
    assert settings["SIGNOFF_VDD"] == "1.32" and header.read_text() == HEADER


@pytest.mark.parametrize("text", ["", HEADER.replace(".param vdd=1.32\n", ""),
                                  HEADER + ".param vdd=1.08\n", HEADER.replace("vdd=1.32", "vdd = 1.32")])
def test_supply_settings_need_one_supply_line(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(spicerun.BenchError, match="not one"):
        spicerun.supply_settings({"SIGNOFF_HEADER": str(header)}, 1.2, tmp_path)


def test_supply_settings_fail_without_a_header(tmp_path):
    with pytest.raises(spicerun.BenchError, match="not one"):
        spicerun.supply_settings({"SIGNOFF_HEADER": str(tmp_path / "none.spice")}, 1.2, tmp_path)

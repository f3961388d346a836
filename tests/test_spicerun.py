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

import os

import pytest

from kaskade import spicerun


@pytest.fixture
def noisy_ngspice(tmp_path, monkeypatch):
    """An ngspice that prints a figure on stdout and a note on stderr, and an error on stderr for 'broken'."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "printf 'g_us = 3.6498'\n"
                      "echo 'Note: Starting dynamic gmin stepping' >&2\n"
                      "printf '\\n'\n"
                      "if grep -q broken \"$2\"; then echo 'Error: unknown subckt' >&2; fi\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    return work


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

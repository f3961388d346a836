import math
import os

import numpy as np
import pytest

from kaskade import trim, trimmed

DESIGN = trim.TAU1_DESIGN


def table(tau_at_8):
    """tau1 over the codes as 1 / V_DS from its value at code 8."""
    return {code: tau_at_8 * trim.vds_scale(8) / trim.vds_scale(code) for code in trim.CODES}


# choice
@pytest.mark.parametrize("tau_at_8, code", [(DESIGN, 8), (DESIGN * 1.15, 12), (DESIGN * 0.80, 2),
                                            (DESIGN * 2.0, 15), (DESIGN * 0.5, 0)])
def test_known_code_from_a_tau_table(tau_at_8, code):
    assert trimmed.nearest_code(table(tau_at_8)) == code


def test_nearest_on_a_log_scale_from_either_side():
    # design between two codes: the nearer ratio wins, whichever side it lies on
    below = {3: DESIGN * 1.02, 4: DESIGN * 0.985}
    above = {3: DESIGN * 1.015, 4: DESIGN * 0.98}
    assert trimmed.nearest_code(below) == 4
    assert trimmed.nearest_code(above) == 3
    # log distance: 1.2 and 1 / 1.19 are both 0.17 away, the latter nearer on a log scale
    assert trimmed.nearest_code({0: DESIGN * 1.2, 1: DESIGN / 1.19}) == 1
    assert trimmed.nearest_code({0: DESIGN / 1.2, 1: DESIGN * 1.19}) == 1


def test_order_of_the_table_does_not_matter():
    taus = table(DESIGN * 1.07)
    backwards = dict(reversed(list(taus.items())))
    assert trimmed.nearest_code(taus) == trimmed.nearest_code(backwards) == 10


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        trimmed.nearest_code({})
    for bad in (0.0, -DESIGN, math.nan, math.inf, None, True):
        with pytest.raises(ValueError, match="code 3"):
            trimmed.nearest_code({2: DESIGN, 3: bad})


def test_a_flat_or_rising_table_means_the_code_did_not_reach_the_circuit():
    trimmed.check_monotonic(table(DESIGN))
    with pytest.raises(trimmed.BenchError, match="did not take effect"):
        trimmed.check_monotonic({code: DESIGN for code in trim.CODES})
    rising = table(DESIGN)
    rising[9] = rising[8] * 1.001
    with pytest.raises(trimmed.BenchError, match="code 8"):
        trimmed.check_monotonic(rising)


# deck
SETTINGS = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_DIR": "/d"}


def test_one_code_deck_is_the_trim_bench_deck():
    deck = trimmed.ac_deck(SETTINGS, 8, -40.0, "tau_cold", ".options noopiter")
    assert deck.splitlines()[0] == "trim small signal, code 8, -40 C"
    assert ".temp -40\n.param code=8\n" in deck
    assert ".options noopiter" in deck
    assert "wrdata tau_cold.txt h temperature" in deck and "alterparam" not in deck
    assert "@rdda[temp]" in deck
    assert "xafe vinp vinn" in deck  # the harness is copied in


def test_sweep_deck_moves_the_code_by_alterparam_at_27_c():
    deck = trimmed.ac_deck(SETTINGS, list(trim.CODES), 27.0, "tau")
    assert ".temp 27\n.param code=0\n" in deck
    control = deck.split(".control")[1]
    assert control.count("ac dec 1 1k 10k") == 16
    assert control.count("reset") == 15
    for code in trim.CODES:
        assert f"wrdata tau_{code}.txt h temperature" in control
    assert control.index("alterparam code=15") < control.index("wrdata tau_15.txt")
    with pytest.raises(ValueError):
        trimmed.ac_deck(SETTINGS, [], 27.0, "tau")


# files
def transfer_text(tau, gain=2000.0, temperature=27.0):
    frequency = np.array([1e3, 1e4])
    response = gain / (1 + 2j * math.pi * frequency * gain * tau)
    return "frequency h h temperature temperature\n" + "".join(
        f"{f:.9e} {r.real:.9e} {r.imag:.9e} {temperature:.9e} 0\n" for f, r in zip(frequency, response))


def write_transfer(path, tau, gain=2000.0, temperature=27.0):
    path.write_text(transfer_text(tau, gain, temperature))


def test_files_give_the_taus_and_the_code(tmp_path):
    taus = table(DESIGN * 1.15)
    for code, tau in taus.items():
        write_transfer(tmp_path / f"tau_{code}.txt", tau)
    found = trimmed.read_taus(tmp_path)
    assert found == pytest.approx(taus, rel=1e-6)
    assert trimmed.nearest_code(found) == 12


def test_analysis_at_another_temperature_fails(tmp_path):
    write_transfer(tmp_path / "cold.txt", DESIGN, temperature=-40.0)
    with pytest.raises(trimmed.BenchError, match="ran at -40 C, not 27 C"):
        trimmed.tau_from_file(tmp_path / "cold.txt")
    assert trimmed.tau_from_file(tmp_path / "cold.txt", temperature=-40.0) == pytest.approx(DESIGN, rel=1e-6)
    for code, tau in table(DESIGN).items():
        write_transfer(tmp_path / f"tau_{code}.txt", tau, temperature=85.0 if code == 9 else 27.0)
    with pytest.raises(trimmed.BenchError, match="tau_9.txt: ran at 85 C"):
        trimmed.read_taus(tmp_path)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(trimmed.BenchError, match="not written"):
        trimmed.tau_from_file(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(trimmed.BenchError, match="no complex transfer"):
        trimmed.tau_from_file(tmp_path / "empty.txt")
    (tmp_path / "real.txt").write_text("frequency h temperature\n1e3 1 27\n1e4 2 27\n")
    with pytest.raises(trimmed.BenchError, match="no complex transfer"):
        trimmed.tau_from_file(tmp_path / "real.txt")
    (tmp_path / "bare.txt").write_text("frequency h h\n1e3 1 -1\n1e4 1 -2\n")
    with pytest.raises(trimmed.BenchError, match="with its temperature"):
        trimmed.tau_from_file(tmp_path / "bare.txt")
    header = "frequency h h temperature temperature\n"
    (tmp_path / "bad.txt").write_text(header + "1e3 1 -1 27 0\n1e4 x -2 27 0\n")
    with pytest.raises(trimmed.BenchError, match="bad.txt"):
        trimmed.tau_from_file(tmp_path / "bad.txt")
    (tmp_path / "ragged.txt").write_text(header + "1e3 1 -1 27 0\n1e4 1 27 0\n")
    with pytest.raises(trimmed.BenchError, match="ragged.txt"):
        trimmed.tau_from_file(tmp_path / "ragged.txt")
    (tmp_path / "other.txt").write_text(header + "1e3 1 -1 27 0\n2e3 1 -2 27 0\n")
    with pytest.raises(trimmed.BenchError, match="no point at 10000 Hz"):
        trimmed.tau_from_file(tmp_path / "other.txt")
    (tmp_path / "inverted.txt").write_text(header + "1e4 -1 1 27 0\n")
    with pytest.raises(trimmed.BenchError, match="integrator"):
        trimmed.tau_from_file(tmp_path / "inverted.txt")


def test_a_missing_code_file_fails(tmp_path):
    for code, tau in table(DESIGN).items():
        if code != 7:
            write_transfer(tmp_path / f"tau_{code}.txt", tau)
    with pytest.raises(trimmed.BenchError, match="tau_7.txt was not written"):
        trimmed.read_taus(tmp_path)


# the run, with a stand-in ngspice
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice that writes the 16 transfer files of a table 12 % long at code 8, or fails when told to."""
    tools = tmp_path / "tools"
    tools.mkdir()
    rows = []
    for code, tau in table(DESIGN * 1.12).items():
        text = transfer_text(tau).replace("\n", "\\n")
        rows.append(f"printf '{text}' > tau_{code}.txt")
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "if [ -n \"$FAKE_NGSPICE_ERROR\" ]; then echo 'Error: no such vector'; exit 1; fi\n"
                      "if [ -n \"$FAKE_NGSPICE_SILENT\" ]; then exit 0; fi\n"
                      + "\n".join(rows) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    (tmp_path / "header.spice").write_text("* slow_cold\n.temp -40\n.param vdd=1.08\n")
    return tmp_path


def run_settings(folder):
    return dict(SETTINGS, SIGNOFF_DIR=str(folder / "signoff"), SIGNOFF_HEADER=str(folder / "header.spice"))


def test_trimmed_code_runs_in_its_own_subfolder(fake_ngspice):
    settings = run_settings(fake_ngspice)
    code, taus = trimmed.trimmed_code(settings)
    assert code == 11
    assert sorted(taus) == list(trim.CODES)
    folder = fake_ngspice / "signoff" / trimmed.SUBFOLDER
    assert (folder / "tau.sp").is_file() and (folder / "tau_15.txt").is_file()
    # the trim's supply, not the run's
    header = folder / "header_vdd_1.2.spice"
    assert f".include {header}" in (folder / "tau.sp").read_text()
    assert ".param vdd=1.2\n" in header.read_text() and "vdd=1.08" not in header.read_text()
    assert trimmed.trimmed_code(settings, fake_ngspice / "elsewhere")[0] == 11
    assert (fake_ngspice / "elsewhere" / trimmed.SUBFOLDER / "tau.log").is_file()


def test_a_failed_run_fails(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_ERROR", "1")
    with pytest.raises(trimmed.BenchError, match="no such vector"):
        trimmed.trimmed_code(run_settings(fake_ngspice))


def test_files_of_an_earlier_run_are_not_read(fake_ngspice, monkeypatch):
    settings = run_settings(fake_ngspice)
    assert trimmed.trimmed_code(settings)[0] == 11
    monkeypatch.setenv("FAKE_NGSPICE_SILENT", "1")
    with pytest.raises(trimmed.BenchError, match="tau_0.txt was not written"):
        trimmed.trimmed_code(settings)

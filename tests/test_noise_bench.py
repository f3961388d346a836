import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from kaskade import dacnoise, loop, spicerun, trimmed

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SETTINGS = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_DIR": "/d", "SIGNOFF_VDD": "1.2"}


# figures
def test_parts_add_in_quadrature_with_the_vds_line_over_vds():
    # 100 uV of line noise on 0.12 V under 0.177 V rms is 147 uV
    vds_part, total = bench.combine(0.0, 0.0, 100e-6, 0.12)
    assert vds_part == pytest.approx(147.3e-6, rel=1e-3)
    assert total == pytest.approx(vds_part)
    assert bench.combine(30e-6, 40e-6, 0.0, 0.12)[1] == pytest.approx(50e-6)
    assert bench.combine(40e-6, 30e-6, 0.0, 0.12)[1] == pytest.approx(50e-6)


def test_worst_side_in_both_orders():
    assert bench.worst_side({"p": (2e-10, 9e-10), "n": (3e-10, 1e-10)}) == "n"
    assert bench.worst_side({"n": (3e-10, 1e-10), "p": (2e-10, 9e-10)}) == "n"
    assert bench.worst_side({"p": (4e-10, 1e-10), "n": (3e-10, 9e-10)}) == "p"
    assert bench.worst_side({"n": (3e-10, 9e-10), "p": (4e-10, 1e-10)}) == "p"
    with pytest.raises(spicerun.BenchError):
        bench.worst_side({})


def test_g1_must_be_a_real_positive_transconductance():
    assert bench.g1_from({"g1_us": 3.96, "g1_phase_deg": 0.2}) == pytest.approx(3.96e-6)
    with pytest.raises(spicerun.BenchError, match="not a positive"):
        bench.g1_from({"g1_us": -3.96, "g1_phase_deg": 0.2})
    with pytest.raises(spicerun.BenchError, match="not a positive"):
        bench.g1_from({"g1_us": 0.0, "g1_phase_deg": 0.0})
    with pytest.raises(spicerun.BenchError, match="phase"):
        bench.g1_from({"g1_us": 3.96, "g1_phase_deg": 40.0})


# decks
def test_balanced_deck_leaves_the_switch_pair_out_with_sparse_matrices():
    deck = bench.balanced_deck(SETTINGS, 11, ["xmswp", "xmswn"])
    assert ".param code=11" in deck
    assert ".options sparse" in deck
    assert 'let switch_0 = "inoise_total_n.xdac1.xmswp.nsg13_lv_nmos "' in deck
    assert 'let switch_1 = "inoise_total_n.xdac1.xmswn.nsg13_lv_nmos "' in deck
    assert "let switches = sqrt(switch_0^2 + switch_1^2)" in deck
    assert "vtc0 tc0 0" in deck


SCHEMATIC_DAC = """\
.subckt sdm_dac1 OUTP OUTN D DB TRIM_EN BYP VBN VDD VSS
xmtail0 tail_d gf tail_s VSS sg13_lv_nmos w=1u l=5u
xmswp OUTP gp sw VSS sg13_lv_nmos w=2u l=0.13u
xmswn OUTN gn sw VSS sg13_lv_nmos w=2u l=0.13u
xmswt VDD gt sw VSS sg13_lv_nmos w=2u l=0.13u
.ends sdm_dac1
.subckt other OUTP gp
xmswq OUTP gp sw VSS sg13_lv_nmos w=2u l=0.13u
.ends other
"""

EXTRACTED_DAC = """\
.subckt sdm_dac1 OUTP OUTN D DB TRIM_EN BYP VBN VDD VSS
X3 cb_s gf cb_d VSS sg13_lv_nmos ad=0.34p w=1u l=5u
X13 sw gt VDD VSS sg13_lv_nmos w=2u l=0.13u
X40 sw gp OUTP VSS sg13_lv_nmos
+ w=1u l=0.13u
X41 OUTN gn sw VSS sg13_lv_nmos w=1u l=0.13u
X42 OUTN gn sw VSS sg13_lv_nmos w=1u l=0.13u
X43 OUTP gp sw VSS sg13_lv_nmos w=1u l=0.13u
X44 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u
C1 OUTP VSS 1.2f
.ends
"""


def test_switch_pair_found_by_its_nets_in_schematic_and_extraction():
    assert bench.switch_pair(SCHEMATIC_DAC) == ["xmswp", "xmswn"]
    assert bench.switch_pair(EXTRACTED_DAC) == ["x40", "x41", "x42", "x43"]


def test_switch_pair_missing_fails():
    with pytest.raises(spicerun.BenchError, match="no subcircuit sdm_dac1"):
        bench.switch_pair(SCHEMATIC_DAC.replace("sdm_dac1", "sdm_dac9"))
    with pytest.raises(spicerun.BenchError, match="0 steering switches"):
        bench.switch_pair(SCHEMATIC_DAC.replace(" gp ", " gx ").replace(" gn ", " gy "))
    with pytest.raises(spicerun.BenchError, match="1 steering switches"):
        bench.switch_pair(SCHEMATIC_DAC.replace("xmswn OUTN gn", "xmswn OUTN gx"))
    with pytest.raises(spicerun.BenchError):
        bench.switch_pair("")


@pytest.mark.parametrize("side, meter", [("p", "vsteerp"), ("n", "vsteern")])
def test_dac_deck_steers_one_side_and_reaches_8_fs(side, meter):
    deck = bench.dac_deck(SETTINGS, 3, side)
    assert f"hsteer isteer 0 {meter} 1" in deck
    assert f"wrdata dac_{side}.txt onoise_spectrum" in deck
    assert f"noise v(isteer) vsig dec 20 100 {bench.DAC_STOP} 1" in deck
    stop = float(bench.DAC_STOP.lower().replace("meg", "e6"))
    points = 100 * 10 ** (np.arange(200) / 20)
    last = points[points <= stop * (1 + 1e-9)][-1]
    assert last >= dacnoise.SPAN_CLOCKS * loop.F_CLOCK


def test_steer_drives_are_opposite():
    (dp, dbp, _), (dn, dbn, _) = bench.STEER["p"], bench.STEER["n"]
    assert (dp, dbp) == (dbn, dn) and dp != dbp


def test_g1_deck_holds_the_outputs():
    deck = bench.g1_deck(SETTINGS, 8)
    assert "vholdp out1p hold 0" in deck and "vholdn out1n hold 0" in deck
    assert "ehold hold 0 vocm 0 1" in deck


# the whole bench with a stand-in ngspice
def density_file(path, floor):
    frequency = 100 * 10 ** (np.arange(102) / 20)
    density = floor * np.sqrt(1 + 1e4 / frequency)
    path.write_text("frequency onoise_spectrum\n" + "".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(frequency, density)))


@pytest.fixture
def fake_run(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    work = tmp_path / "work"
    work.mkdir()
    (tools / "ngspice").write_text("""#!/bin/sh
case "$(head -1 "$2")" in
  *balanced*) echo "vn_balanced_uvrms = 50"; echo "vn_switch_pair_uvrms = 150"; echo "vds_line_uvrms = 20";
              echo "vds_mv = 120" ;;
  *g1*) echo "g1_us = ${FAKE_G1:-4}"; echo "g1_phase_deg = 0.01" ;;
  *steered\\ to\\ p*) cp ../dac_p.txt dac_p.txt; echo "steered_ua = -2" ;;
  *steered\\ to\\ n*) cp ../dac_n.txt dac_n.txt; echo "steered_ua = -2" ;;
esac
""")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(work / "run"))
    (work / "run").mkdir()
    (work / "netlist.spice").write_text(EXTRACTED_DAC)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(work / "netlist.spice"))
    monkeypatch.setattr(trimmed, "trimmed_code", lambda settings, directory=None: (8, {8: 7.9e-6}))
    monkeypatch.setattr(bench, "CLOCKS", 2**14)
    return work


def test_bench_prints_its_figures(fake_run, capsys):
    density_file(fake_run / "dac_p.txt", 1e-12)
    density_file(fake_run / "dac_n.txt", 2e-12)
    bench.main()
    values = spicerun.figures(capsys.readouterr().out, ("code", "g1_us", "vn_balanced_uvrms", "vn_dac_uvrms",
                                                        "vn_dac_unweighted_uvrms", "vn_vds_uvrms", "vn_uvrms",
                                                        "vn_dac_p_uvrms", "vn_dac_n_uvrms"))
    assert values["code"] == 8 and values["g1_us"] == 4.0
    # the n side is twice as noisy and is the one counted
    assert values["vn_dac_n_uvrms"] == pytest.approx(2 * values["vn_dac_p_uvrms"], rel=1e-3)
    assert values["vn_dac_uvrms"] == values["vn_dac_n_uvrms"]
    assert values["vn_dac_unweighted_uvrms"] > values["vn_dac_uvrms"]
    assert values["vn_vds_uvrms"] == pytest.approx(1e6 * 0.25 / math.sqrt(2) * 20e-6 / 0.12, rel=1e-3)
    assert values["vn_uvrms"] == pytest.approx(math.sqrt(50**2 + values["vn_dac_uvrms"] ** 2
                                                         + values["vn_vds_uvrms"] ** 2), rel=1e-3)


def test_bench_refers_by_the_measured_g1(fake_run, capsys, monkeypatch):
    density_file(fake_run / "dac_p.txt", 1e-12)
    density_file(fake_run / "dac_n.txt", 1e-12)
    bench.main()
    at_4 = spicerun.figures(capsys.readouterr().out, ("vn_dac_uvrms",))["vn_dac_uvrms"]
    monkeypatch.setenv("FAKE_G1", "8")
    bench.main()
    at_8 = spicerun.figures(capsys.readouterr().out, ("vn_dac_uvrms",))["vn_dac_uvrms"]
    assert at_8 == pytest.approx(at_4 / 2, rel=1e-3)


def test_bench_fails_on_a_missing_or_garbled_dac_spectrum(fake_run):
    density_file(fake_run / "dac_p.txt", 1e-12)
    with pytest.raises(spicerun.BenchError, match="side n: dac_n.txt was not written"):
        bench.main()
    (fake_run / "dac_n.txt").write_text("frequency onoise_spectrum\n100 nonsense\n200 1e-12\n")
    with pytest.raises(spicerun.BenchError, match="side n: dac_n.txt"):
        bench.main()
    (fake_run / "dac_n.txt").write_text("")
    with pytest.raises(spicerun.BenchError, match="no noise spectrum"):
        bench.main()


def test_bench_fails_when_a_figure_is_missing(fake_run, monkeypatch):
    density_file(fake_run / "dac_p.txt", 1e-12)
    density_file(fake_run / "dac_n.txt", 1e-12)
    monkeypatch.setenv("FAKE_G1", "nan-ish")
    with pytest.raises(spicerun.BenchError, match="g1_us"):
        bench.main()


def test_bench_exits_non_zero_without_its_settings():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], env=env, capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert "not set" in result.stderr

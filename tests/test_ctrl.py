"""kaskade_ctrl testbench cases in Icarus Verilog."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "ctrl" / "tb_kaskade_ctrl.sv", ROOT / "rtl" / "kaskade_ctrl.sv"]
CASES = ["reset", "hold", "early_release", "late_code", "code_edge", "trim"]

# fewest checks that each case makes when it runs through
MINIMUM_CHECKS = {"reset": 400, "hold": 1500, "early_release": 1200, "late_code": 2000, "code_edge": 300, "trim": 3000}

SUMMARY = re.compile(r"RESULT case=([a-z_]+) checks=(\d+) failures=(\d+)")


def compile_bench(sources, output):
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(output), *map(str, sources)],
        capture_output=True,
        text=True,
        timeout=120,
    )
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return output


def parse_summary(text, case):
    """Checks and failures from the bench's summary, which must agree with its verdict and its FAIL lines."""
    lines = text.splitlines()
    summaries = [i for i, line in enumerate(lines) if line.startswith("RESULT")]
    if len(summaries) != 1:
        raise ValueError(f"expected one RESULT line, found {len(summaries)}")
    index = summaries[0]
    match = SUMMARY.fullmatch(lines[index].strip())
    if match is None:
        raise ValueError(f"garbled summary line: {lines[index]!r}")
    if match.group(1) != case:
        raise ValueError(f"summary of case {match.group(1)}, expected {case}")
    checks, failures = int(match.group(2)), int(match.group(3))
    verdict = lines[index + 1].strip() if index + 1 < len(lines) else ""
    if verdict != ("PASS" if failures == 0 else "FAIL"):
        raise ValueError(f"verdict {verdict!r} does not match {failures} failures")
    reported = sum(1 for line in lines if line.startswith(f"FAIL {case} "))
    if reported != failures:
        raise ValueError(f"{reported} FAIL lines for {failures} failures")
    return checks, failures


def run_case(bench, case):
    result = subprocess.run(["vvp", "-n", str(bench), f"+case={case}"], capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return parse_summary(result.stdout, case), result.stdout


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(SOURCES, tmp_path_factory.mktemp("ctrl") / "tb_kaskade_ctrl.vvp")


@pytest.mark.parametrize("case", CASES)
def test_case(bench, case):
    (checks, failures), output = run_case(bench, case)
    failed = "\n".join(line for line in output.splitlines() if line.startswith("FAIL "))
    assert failures == 0, f"{failures} of {checks} checks failed:\n{failed}"
    assert checks >= MINIMUM_CHECKS[case], f"only {checks} checks ran"


def test_unknown_case_fails(bench):
    with pytest.raises(RuntimeError):
        run_case(bench, "nosuch")


def test_compile_failure_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  logic a\nendmodule\n")
    with pytest.raises(RuntimeError):
        compile_bench([broken], tmp_path / "broken.vvp")


GOOD = "FAIL trim cycle 12: TRST 0, expected 1\nRESULT case=trim checks=40 failures=1\nFAIL\n"


def test_summary_is_read():
    assert parse_summary(GOOD, "trim") == (40, 1)
    assert parse_summary("RESULT case=hold checks=7 failures=0\nPASS\n", "hold") == (7, 0)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "PASS\n",
        GOOD.replace("checks=40", "checks=4x0"),
        GOOD.replace("failures=1", "failures="),
        GOOD.replace("RESULT case=trim", "RESULT  case=trim"),
        GOOD + "RESULT case=trim checks=40 failures=1\nFAIL\n",
        GOOD.replace("\nFAIL\n", "\nPASS\n"),
        GOOD.replace("\nFAIL\n", "\n"),
        GOOD.replace("failures=1", "failures=0"),
        GOOD.replace("failures=1", "failures=2"),
        GOOD.replace("case=trim", "case=hold"),
        GOOD.replace("RESULT case=trim checks=40 failures=1", "RESULT case=trim checks=40 failures=1 extra"),
    ],
)
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(ValueError):
        parse_summary(text, "trim")

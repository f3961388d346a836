"""The trim bench over the first N mismatch samples at the slow process, 27 C and 1.08 V."""

import argparse
import importlib.util
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kaskade import spicerun, trim  # noqa: E402

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)

CONFIG = "signoff/kaskade.toml"
OUT = ROOT / "build" / "trim-mismatch"
CORNER = "slow_cold"
AT = ("temp=27", "vdd=1.08")
LIMIT_PCT = 4.0
NAMES = ("tau_error_pct", "code", "count_up", "count_down", "ramp_runs", "cpu_minutes", "tau_ramp_us")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
UNFINISHED = "did not finish"

# V1 with the servo sits near the input offset, a few mV, well inside int1's linear range
HELD_MV = 30


def sample_results(folder):
    """{sample: figures or the error text} from each sample's command log under folder."""
    results = {}
    for path in sorted(pathlib.Path(folder).glob("*_sample_*")):
        match = SAMPLE_FOLDER.search(path.name)
        if not match or not path.is_dir():
            continue
        log = path / "command.log"
        if not log.is_file() or not log.read_text().strip():
            results[int(match.group(1))] = UNFINISHED
            continue
        try:
            results[int(match.group(1))] = spicerun.figures(log.read_text(), NAMES)
        except spicerun.BenchError as error:
            lines = [line for line in log.read_text().splitlines() if line.strip()]
            results[int(match.group(1))] = f"{error}; last line: {lines[-1] if lines else 'none'}"
    return results


def servo_deck(settings, code, name):
    """The trim bench's small-signal deck at 27 C on the harness whose DC servo holds V1 near zero."""
    return spicerun.deck(f"trim small signal with V1 held, code {code}", settings, f"""\
.temp {trim_bench.TRIM_TEMPERATURE:g}
.param code={code}
.include $ROOT/benches/lib/trim_ac_servo.spice

.control
set wr_singlescale
set wr_vecnames
op
let v1_mv = 1e3*(v(xafe.out1p) - v(xafe.out1n))
echo "v1_mv = $&v1_mv"
ac dec 1 1k 10k
let h = (v(xafe.out1p) - v(xafe.out1n))/(v(vinp) - v(vinn))
wrdata {name}.txt h
.endc
.end""")


def servo_taus(folder, code):
    """tau1 at the code found and at the start code, from the servo decks in a sample's own folder."""
    folder = pathlib.Path(folder).resolve()
    settings = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    points = {"servo_found": code, "servo_start": trim_bench.START_CODE}
    logs = spicerun.run_decks(folder, {name: servo_deck(settings, point, name) for name, point in points.items()},
                              parallel=1)
    taus = {}
    for name in points:
        held = spicerun.figures(logs[name], ("v1_mv",))["v1_mv"]
        if abs(held) > HELD_MV:
            raise spicerun.BenchError(f"{folder.name}/{name}: V1 is {held:.3g} mV with the servo, not held")
        taus[name] = trim_bench.ac_result(folder / f"{name}.txt", logs[name], trim_bench.TRIM_TEMPERATURE)
    return taus


def add_servo(results, folder):
    """Each finished sample's trimmed tau1 error and ramp error from the servo decks."""
    # ngspice loads the kit's compiled models from the .spiceinit that signoff wrote for this run
    os.environ["SPICE_USERINIT_DIR"] = str(OUT / "spice")
    for sample, result in results.items():
        if isinstance(result, str):
            continue
        path = pathlib.Path(folder) / f"{CORNER}_temp_27.0_vdd_1.08_sample_{sample}"
        try:
            taus = servo_taus(path, int(result["code"]))
        except (spicerun.BenchError, ValueError, OSError) as error:
            results[sample] = f"servo decks: {error}"
            continue
        result["servo_error_pct"] = trim.tau_error_pct(taus["servo_found"])
        result["servo_ramp_error_pct"] = 100 * (1e-6 * result["tau_ramp_us"] / taus["servo_start"] - 1)
    return results


def summary(results, samples):
    """Lines of the table and the verdict; the worst is the largest |tau1 error| after the trim, from the servo decks.

    The trim bench's own tau_error_pct is listed too, but under mismatch its small-signal deck finds int1 at a rail.
    """
    lines = ["sample  code  count_up  count_down  ramp_runs  cpu_minutes  bench_tau_error_pct  tau_error_pct"
             "  ramp_error_pct"]
    for sample, result in sorted(results.items()):
        if result == UNFINISHED:
            lines.append(f"{sample:6d}  {UNFINISHED}")
        elif isinstance(result, str):
            lines.append(f"{sample:6d}  failed: {result}")
        else:
            lines.append(f"{sample:6d}  {result['code']:4.0f}  {result['count_up']:8.0f}  {result['count_down']:10.0f}"
                         f"  {result['ramp_runs']:9.0f}  {result['cpu_minutes']:11.1f}"
                         f"  {result['tau_error_pct']:19.3f}  {result['servo_error_pct']:13.3f}"
                         f"  {result['servo_ramp_error_pct']:14.3f}")
    good = {sample: result for sample, result in results.items() if not isinstance(result, str)}
    unfinished = sum(result == UNFINISHED for result in results.values())
    failed = len(results) - len(good) - unfinished
    if not good:
        lines.append(f"no sample of {samples} gave a figure")
        return lines, False
    worst = max(good, key=lambda sample: abs(good[sample]["servo_error_pct"]))
    value = good[worst]["servo_error_pct"]
    worst_ramp = max((result["servo_ramp_error_pct"] for result in good.values()), key=abs)
    within = abs(value) <= LIMIT_PCT and failed == 0
    lines.append(f"worst_tau_error_pct = {value:.3f}")
    lines.append(f"worst_sample = {worst}")
    lines.append(f"worst_ramp_error_pct = {worst_ramp:.3f}")
    lines.append(f"samples_run = {len(good)}")
    lines.append(f"samples_failed = {failed}")
    lines.append(f"samples_unfinished = {unfinished}")
    verdict = "within" if within else "not within"
    complete = "complete" if len(good) == samples == 40 else f"not complete: {len(good)} of 40 samples"
    lines.append(f"trim mismatch: {verdict} +-{LIMIT_PCT:g} % over the samples that ran ({complete})")
    return lines, within


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--reuse", action="store_true", help="summarise the samples of the last run without simulating")
    arguments = parser.parse_args()
    returncode = 0
    if not arguments.reuse:
        command = ["signoff", "sim", CONFIG, "trim", "--corner", CORNER, "--samples", str(arguments.samples),
                   "-j", "1", "--out", str(OUT)]
        for item in AT:
            command += ["--at", item]
        process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(process.stdout, end="")
        print(process.stderr, end="", file=sys.stderr)
        returncode = process.returncode
    folder = OUT / "spec" / "trim"
    results = add_servo(sample_results(folder), folder)
    if not results:
        print(f"trim mismatch: no sample ran (signoff sim exit {returncode})", file=sys.stderr)
        sys.exit(1)
    lines, within = summary(results, arguments.samples)
    text = "\n".join(lines) + "\n"
    (OUT / "summary.txt").write_text(text)
    print(text, end="")
    unfinished = sum(result == UNFINISHED for result in results.values())
    sys.exit(0 if within and unfinished == 0 and returncode == 0 else 1)


if __name__ == "__main__":
    main()

"""The trim bench over the first N mismatch samples at the slow process, 27 C and 1.08 V."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kaskade import spicerun  # noqa: E402

CONFIG = "signoff/kaskade.toml"
OUT = ROOT / "build" / "trim-mismatch"
CORNER = "slow_cold"
AT = ("temp=27", "vdd=1.08")
LIMIT_PCT = 4.0
NAMES = ("tau_error_pct", "code", "count_up", "count_down", "ramp_runs", "cpu_minutes")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
UNFINISHED = "did not finish"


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


def summary(results, samples):
    """Lines of the table and the verdict; the worst is the largest |tau error| of the samples that ran."""
    lines = ["sample  code  count_up  count_down  ramp_runs  cpu_minutes  tau_error_pct"]
    for sample, result in sorted(results.items()):
        if result == UNFINISHED:
            lines.append(f"{sample:6d}  {UNFINISHED}")
        elif isinstance(result, str):
            lines.append(f"{sample:6d}  failed: {result}")
        else:
            lines.append(f"{sample:6d}  {result['code']:4.0f}  {result['count_up']:8.0f}  {result['count_down']:10.0f}"
                         f"  {result['ramp_runs']:9.0f}  {result['cpu_minutes']:11.1f}  {result['tau_error_pct']:13.3f}")
    good = {sample: result for sample, result in results.items() if not isinstance(result, str)}
    unfinished = sum(result == UNFINISHED for result in results.values())
    failed = len(results) - len(good) - unfinished
    if not good:
        lines.append(f"no sample of {samples} gave a figure")
        return lines, False
    worst = max(good, key=lambda sample: abs(good[sample]["tau_error_pct"]))
    value = good[worst]["tau_error_pct"]
    within = abs(value) <= LIMIT_PCT and failed == 0
    lines.append(f"worst_tau_error_pct = {value:.3f}")
    lines.append(f"worst_sample = {worst}")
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
    results = sample_results(folder)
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

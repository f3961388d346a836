"""Each block's shortest bench once at the crossing corners, and the DC test at the passive ones, judged as a table."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "sweeps/kaskade_sweeps.toml"
OUT = ROOT / "build" / "crossings"
CORNERS = ("ss_cold_high", "ff_hot_low", "ff_hot_wcs", "ss_cold_bcs")

# bench: (block, [(figure, least, greatest, basis)])
# Benches with a row of the specification or the project are held to it. The others are held to what the block
# must do. The forced int1 outputs reach +-0.19 V and stay within 0.38 .. 0.72 V, the comparator's mux and reset work,
# and each DAC's two switch states carry the same current. A figure without a basis is printed only.
BENCHES = {
    "int1_gain": ("sdm_int1", [("dc_gain_db", 60, None, "int1_dc_gain row")]),
    "int1_hd3": ("sdm_int1", [("hd3_dbc", None, -70, "int1_hd3 row")]),
    "cmfb_range": ("sdm_int1", [("vod_min_v", None, -0.19, "output range"), ("vod_max_v", 0.19, None, "output range"),
                                ("cm_error_mv", None, 70, "outputs within 0.38 .. 0.72 V"),
                                ("cmfb_gain_db", None, None, None)]),
    "int2_range": ("sdm_int2", [("range_mv", 320, None, "int2_range row")]),
    "comp": ("sdm_comp", [("mux_ok", 1, None, "trim mux"), ("rst_ok", 1, None, "reset hold"),
                          ("delay_ns", None, None, None), ("hysteresis_mv", None, None, None)]),
    "dac": ("sdm_dac1, sdm_dac2", [("dac1_error_pct", -1, 1, "switch states equal"),
                                   ("dac2_error_pct", -1, 1, "switch states equal"),
                                   ("delay_dac1_ns", None, None, None), ("delay_dac2_ns", None, None, None)]),
    "startup": ("sdm_bias", [("settle_us", None, 100, "startup row")]),
    "replica": ("sdm_bias", [("ratio", 0.985, 1.015, "replica_full_scale row")]),
    "stability": ("sdm_bias", [("phase_margin_deg", 45, None, "stability row")]),
    "leak": ("sdm_bias", [("leak_shift_pct", None, 0.05, "gate_leakage row")]),
    "dc": ("whole modulator", [("mean_error_fs", None, 0.02, "dc_all row"),
                               ("swing_margin_mv", 0, None, "dc_swing row")]),
}

# The DC test is a whole-modulator transient of 15 to 45 CPU-minutes a deck with two decks a run, so it runs
# only where the passives cross the MOS, one corner at a time.
PASSIVE_CROSSINGS = ("ff_hot_wcs", "ss_cold_bcs")
LONG = {"dc": PASSIVE_CROSSINGS}

RESULT = re.compile(r"^(\S+) (\S+): (.*)$")
MORE = re.compile(r" and \d+ more$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
VALUE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:\.\.(\S+))?$")


class CrossingError(Exception):
    pass


def parse(text):
    """{(bench, corner): {name: (least, greatest)}} from signoff sim's summary lines; other lines are kept as text."""
    results = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if not match or match.group(1) not in BENCHES:
            continue
        key = (match.group(1), match.group(2))
        figures = {}
        for item in MORE.sub("", match.group(3)).split(", "):
            value = VALUE.match(item.strip())
            if not value:
                figures = match.group(3)
                break
            try:
                least = float(value.group(2))
                greatest = float(value.group(3)) if value.group(3) else least
            except ValueError:
                figures = match.group(3)
                break
            figures[value.group(1)] = (least, greatest)
        results[key] = figures
    return results


def log_figures(text):
    """{name: (least, greatest)} over every 'name = number' line of a run's log."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        values.setdefault(match.group(1), []).append(value)
    return {name: (min(found), max(found)) for name, found in values.items()}


def corners(bench):
    return LONG.get(bench, CORNERS)


def complete(results, folder):
    """The results with each run's figures read in full from its log, because the summary line is cut short."""
    full = {}
    for (bench, corner), figures in results.items():
        log = pathlib.Path(folder) / bench / corner / "run.log"
        if not log.is_file() and (log.parent / "command.log").is_file():
            log = log.parent / "command.log"
        if isinstance(figures, dict) and log.is_file():
            full[(bench, corner)] = log_figures(log.read_text())
        elif isinstance(figures, dict):
            full[(bench, corner)] = f"{log} is missing"
        else:
            full[(bench, corner)] = figures
    return full


def judge(bench, figures):
    """(text of the figures, verdict) for one run; a run that printed no figures or lacks one does not work."""
    if not isinstance(figures, dict):
        return figures, "no figures"
    texts = []
    misses = []
    for name, least, greatest, basis in BENCHES[bench][1]:
        if name not in figures:
            return f"{name} not printed", "no figures"
        low, high = figures[name]
        texts.append(f"{name} {low:.4g}" if low == high else f"{name} {low:.4g} .. {high:.4g}")
        if (least is not None and low < least) or (greatest is not None and high > greatest):
            misses.append(basis)
    return ", ".join(texts), "misses " + ", ".join(dict.fromkeys(misses)) if misses else "works"


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 14 12 14 44 16", "",
             "   * - Block", "     - Bench", "     - Crossing", "     - Figure", "     - Verdict"]
    for bench, (block, _) in BENCHES.items():
        for corner in corners(bench):
            text, verdict = judge(bench, results.get((bench, corner), "not run"))
            lines += [f"   * - {block}", f"     - {bench}", f"     - {corner}", f"     - {text}", f"     - {verdict}"]
    return "\n".join(lines) + "\n"


def simulate(benches, corner_list, parallel, folder):
    """(stdout, exit code) of one signoff sim over the benches and corners, its output kept in folder/sim.log."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corner_list), "--samples", "0",
               "-j", str(parallel), "--out", str(folder)]
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(process.stdout + process.stderr)
    return process.stdout, process.returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parallel", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="judge the last run again without simulating")
    parser.add_argument("--skip-long", action="store_true", help="leave out the DC test at the passive crossings")
    arguments = parser.parse_args()
    groups = [(OUT / "blocks", [bench for bench in BENCHES if bench not in LONG], CORNERS, arguments.parallel)]
    if not arguments.skip_long:
        groups += [(OUT / bench, [bench], corner_list, 1) for bench, corner_list in LONG.items()]
    results = {}
    returncodes = []
    for folder, benches, corner_list, parallel in groups:
        if arguments.reuse:
            if not (folder / "sim.log").is_file():
                raise CrossingError(f"{folder / 'sim.log'} is missing: run without --reuse first")
            stdout, returncode = (folder / "sim.log").read_text(), 0
        else:
            stdout, returncode = simulate(benches, corner_list, parallel, folder)
        print(stdout, end="")
        results.update(complete(parse(stdout), folder / "spec"))
        returncodes.append(returncode)
    if not results:
        raise CrossingError(f"signoff sim printed no bench results (exit {max(returncodes)})")
    skipped = set(LONG) if arguments.skip_long else set()
    text = table(results)
    (OUT / "table.rst").write_text(text)
    print(text, end="")
    verdicts = [judge(bench, results.get((bench, corner), "not run"))[1]
                for bench in BENCHES if bench not in skipped for corner in corners(bench)]
    print(f"crossings: {verdicts.count('works')} of {len(verdicts)} work; table in {OUT / 'table.rst'}")
    if max(returncodes) != 0 or any(verdict == "no figures" for verdict in verdicts):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)

"""int1 third harmonic at -6 dBFS from a .dc sweep, with V_DS and V_S from sdm_bias at the trimmed code."""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kaskade import spicerun, trimmed  # noqa: E402
from kaskade.spicerun import BenchError  # noqa: E402

PEAK = 0.125
STEPS = 64
EXTRA_CODES = (0, 15)


def hd3_deck(settings, codes):
    vdd = float(settings["SIGNOFF_VDD"])
    sweeps = []
    for code in codes:
        sweeps.append(f"""{spicerun.code_alters(code, vdd)}
dc vphase 0 {STEPS - 1} 1
let idiff = i(vhn) - i(vhp)
wrdata hd3_code{code}.txt idiff
let vds_mv = 1e3*mean(v(vds))
let vs_mv = 1e3*mean(v(vs))
echo "vds_code{code}_mv = $&vds_mv"
echo "vs_code{code}_mv = $&vs_mv"
""")
    return spicerun.deck("int1 third harmonic at the trimmed code", settings, f"""\
.include $ROOT/benches/lib/int1_cell.spice

* one period of a {PEAK:g} V peak cosine per side, in {STEPS} steps
vphase phase 0 0
bind vind 0 v = {PEAK:g}*cos(v(phase)*pi/{STEPS // 2})

.control
set wr_singlescale
set wr_vecnames
{"".join(sweeps)}.endc
.end""")


def harmonics(current, steps=STEPS):
    """Fundamental and third-harmonic amplitudes of one period sampled at equal steps of phase from zero."""
    values = np.asarray(current, dtype=float)
    if values.ndim != 1 or values.size != steps:
        raise ValueError(f"the sweep has {values.size} points, one period needs {steps}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the sweep holds a value that is not a finite number")
    theta = 2 * math.pi * np.arange(steps) / steps
    first = math.hypot(np.mean(values * np.cos(theta)), np.mean(values * np.sin(theta)))
    third = math.hypot(np.mean(values * np.cos(3 * theta)), np.mean(values * np.sin(3 * theta)))
    if not first > 0:
        raise ValueError("the sweep has no fundamental")
    return first, third


def hd3_dbc(current, steps=STEPS):
    first, third = harmonics(current, steps)
    if third == 0:
        return -math.inf
    return 20 * math.log10(third / first)


def read_sweep(path):
    """The current column that wrdata wrote, under its vector name."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 2 or rows[0][-1] != "idiff":
        raise BenchError(f"{path} holds no idiff column")
    try:
        return np.array([float(row[-1]) for row in rows[1:]])
    except (ValueError, IndexError):
        raise BenchError(f"{path} holds a value that is not a number") from None


def main():
    settings = spicerun.environment()
    directory = pathlib.Path(settings["SIGNOFF_DIR"])
    code, _ = trimmed.trimmed_code(settings, directory)
    codes = [code] + [extra for extra in EXTRA_CODES if extra != code]
    log = spicerun.run_decks(directory, {"int1_hd3": hd3_deck(settings, codes)})["int1_hd3"]

    results = {}
    for each in codes:
        try:
            current = read_sweep(directory / f"hd3_code{each}.txt")
            first, _ = harmonics(current)
            results[each] = (hd3_dbc(current), 2 * first / (2 * PEAK) * 1e6)
        except ValueError as error:
            raise BenchError(f"code {each}: {error}") from None
    levels = spicerun.figures(log, [f"{name}_code{code}_mv" for name in ("vds", "vs")])

    print(f"code = {code}")
    print(f"vds_mv = {levels[f'vds_code{code}_mv']:.2f}")
    print(f"vs_mv = {levels[f'vs_code{code}_mv']:.2f}")
    print(f"gm_large_us = {results[code][1]:.4f}")
    for extra in EXTRA_CODES:
        print(f"hd3_code{extra}_dbc = {results[extra][0]:.2f}")
    print(f"hd3_dbc = {results[code][0]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"int1_hd3: {error}", file=sys.stderr)
        sys.exit(1)

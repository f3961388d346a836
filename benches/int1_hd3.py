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


def code_sources(code, vdd):
    return "\n".join(f"alter vtc{bit} dc = {vdd * ((code >> bit) & 1):.4g}" for bit in range(4))


def hd3_deck(settings, codes):
    vdd = float(settings["SIGNOFF_VDD"])
    sweeps = []
    for code in codes:
        sweeps.append(f"""{code_sources(code, vdd)}
dc vphase 0 {STEPS - 1} 1
let idiff = i(vhn) - i(vhp)
wrdata hd3_code{code}.txt idiff
let vds_mv = 1e3*mean(v(vds))
let vs_mv = 1e3*mean(v(vs))
echo "vds_code{code}_mv = $&vds_mv"
echo "vs_code{code}_mv = $&vs_mv"
""")
    return spicerun.deck("int1 third harmonic at the trimmed code", settings, f"""\
* supply, reference, trim code
vdda vdda 0 {{vdd}}
vref vref_src 0 0.5
rref vref_src vref 1k
vtc0 tc0 0 0
vtc1 tc1 0 0
vtc2 tc2 0 0
vtc3 tc3 0 0
rcmo vcmo 0 100k
ccmo vcmo 0 1n

* bias with its integrator loads
xbias vref tc0 tc1 tc2 tc3 vds vds2 vs vocm vth vtl vcmo vbn1 vbn2 ib1 ib2 vdda 0 sdm_bias
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* one period of a {PEAK:g} V peak cosine per side about VCMO, in {STEPS} steps
vphase phase 0 0
binp inpref 0 v = v(vcmo) + {PEAK:g}*cos(v(phase)*pi/{STEPS // 2})
binn innref 0 v = v(vcmo) - {PEAK:g}*cos(v(phase)*pi/{STEPS // 2})
rinp inpref vinp 1k
rinn innref vinn 1k

* outputs held at V_OCM, differential current measured
vlow low 0 0
rrst low rst1 1k
rtrst low trst 1k
rdir low dir 1k
xdut vinp vinn hp hn vds vs vocm vth vtl rst1 trst dir ib1 vdda 0 sdm_int1
ehp hp_src 0 vocm 0 1
vhp hp_src hp 0
ehn hn_src 0 vocm 0 1
vhn hn_src hn 0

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

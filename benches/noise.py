"""Input-referred noise of int1, DAC1 and the bias, 100 Hz to 10 kHz, at the code of the 27 C trim."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kaskade import dacnoise, loop, spicerun, trimmed  # noqa: E402

# -6 dBFS at 2 kHz, the plan's 3 % excess delay; the ideal loop has no random input
AMPLITUDE = 0.5
TONE = 2e3
DELAY = 0.03
CLOCKS = 2**17

# V_DS line noise moves Gm under the -6 dBFS input, 0.177 V rms on a full scale of VREF
VREF = 0.5
INPUT_RMS = AMPLITUDE * VREF / math.sqrt(2)

# dec 20 from 100 Hz lands on 11.2 MHz, the first point past 8 fs
DAC_STOP = "11.3MEG"

STEER = {"p": ("vdda", "0", "vsteerp"), "n": ("0", "vdda", "vsteern")}
HARNESS = ".include $ROOT/benches/lib/core.spice"

# The steered deck's operating point failed at slow_cold with the 60/60 um drain-loop capacitors in int1 and
# converged when ngspice went straight to gmin stepping, so a deck that stalls runs once more that way.
OP_OPTIONS = (".options sparse", ".options sparse noopiter")

# DAC data, reset and bypass pins held low
PINS = """\
vd d_in 0 0
vdb db_in 0 0
vrst rst1_in 0 0
vbyp byp_in 0 0"""

# DC servo for the operating point only, its corner lies at 1.6e-10 Hz
SERVO = """\
vsig vsig servo 0 ac 1
eservo servo 0 sv 0 -1000
esense v1d 0 out1p out1n 1
rsv v1d sv 1e9 noisy=0
csv sv 0 1"""


# DAC1's steering switches, whatever the netlist calls them
SWITCH_GATES = {"gp", "gn"}
OUTPUTS = {"outp", "outn"}


def switch_pair(netlist, cell="sdm_dac1"):
    """Instance names of the steering switches as the run simulates them: NMOS with the gate on gp or gn and a
    channel end on an output. The dummies beside them, tied to VSS, are not among them."""
    found = [name for name, drain, gate, source, model in spicerun.mos_devices(netlist, cell)
             if model == "sg13_lv_nmos" and gate in SWITCH_GATES and OUTPUTS & {drain, source}]
    if len(found) < 2:
        raise spicerun.BenchError(f"{cell} in the netlist has {len(found)} steering switches, not two or more")
    return found


# decks
def balanced_deck(settings, code, switches, options=OP_OPTIONS[0]):
    entries = "\n".join(f'let switch_{index} = "inoise_total_n.xdac1.{name}.nsg13_lv_nmos "'
                         for index, name in enumerate(switches))
    squares = " + ".join(f"switch_{index}^2" for index in range(len(switches)))
    return spicerun.deck(f"kaskade-sdm noise, balanced int1 and V_DS line, code {code}", settings, f"""\
.param code={code}
{HARNESS}
{options}

* both DAC1 switches on, so the tail splits evenly and int1 balances at zero input
{PINS}

{SERVO}

.control
* balanced point, the switch pair left out
* OSDI devices name their summed entry with a trailing space
noise v(out1p,out1n) vsig dec 20 100 10k 1
setplot noise2
{entries}
let switches = sqrt({squares})
let vn_balanced = sqrt(inoise_total^2 - switches^2)
let vn_balanced_uvrms = 1e6*vn_balanced
let vn_switch_pair_uvrms = 1e6*switches
echo "vn_balanced_uvrms = $&vn_balanced_uvrms"
echo "vn_switch_pair_uvrms = $&vn_switch_pair_uvrms"

* V_DS line
noise v(vds) vsig dec 20 100 10k 1
setplot noise4
let vds_line_uvrms = 1e6*onoise_total
echo "vds_line_uvrms = $&vds_line_uvrms"
op
let vds_mv = 1e3*v(vds)
echo "vds_mv = $&vds_mv"
.endc
.end""")


def dac_deck(settings, code, side, options=OP_OPTIONS[0]):
    """A second DAC1 on the bias, steered to one side into a fixed node; the noise of that side's current.

    The copy's tail filter doubles the load on VBN1, as in operation a second DAC1 never would.
    """
    d, db, meter = STEER[side]
    return spicerun.deck(f"kaskade-sdm noise, DAC1 current steered to {side}, code {code}", settings, f"""\
.param code={code}
{HARNESS}
{options}

{PINS}
{SERVO}

* the steered copy
xbsd dsteer {d} vdda 0 sg13g2_buf_1
xbsdb dbsteer {db} vdda 0 sg13g2_buf_1
xdacs steerp steern dsteer dbsteer trimen byp vbn1 vdda 0 sdm_dac1
vsteerp steerp 0 0.55
vsteern steern 0 0.55
hsteer isteer 0 {meter} 1

.control
set wr_singlescale
set wr_vecnames
noise v(isteer) vsig dec 20 100 {DAC_STOP} 1
setplot noise1
wrdata dac_{side}.txt onoise_spectrum
op
let steered_ua = 1e6*i({meter})
echo "steered_ua = $&steered_ua"
.endc
.end""")


def g1_deck(settings, code, options=OP_OPTIONS[0]):
    """int1's outputs held at V_OCM by a buffered copy, so that no capacitor or load takes the current."""
    return spicerun.deck(f"kaskade-sdm noise, g1 at code {code}", settings, f"""\
.param code={code}
{HARNESS}
{options}

{PINS}
vsig vsig 0 0 ac 1

* outputs held
ehold hold 0 vocm 0 1
vholdp out1p hold 0
vholdn out1n hold 0

.control
ac lin 1 1k 1k
let g = (i(vholdp) - i(vholdn))/(v(vinp) - v(vinn))
let g1_us = 1e6*real(g)
let g1_phase_deg = 180/pi*cph(g)
echo "g1_us = $&g1_us"
echo "g1_phase_deg = $&g1_phase_deg"
.endc
.end""")


# results
def g1_from(values):
    """g1 in siemens; the held outputs must leave a real, positive transconductance."""
    g1 = values["g1_us"] * 1e-6
    if not g1 > 0:
        raise spicerun.BenchError(f"g1 = {values['g1_us']:.4g} uS is not a positive transconductance")
    if abs(values["g1_phase_deg"]) > 5:
        raise spicerun.BenchError(f"g1 has a phase of {values['g1_phase_deg']:.3g} degrees at 1 kHz")
    return g1


def bitstream():
    bits, _ = loop.simulate(loop.sine(AMPLITUDE, TONE, CLOCKS), delay=DELAY)
    return bits


def steered_noise(directory, sides, bits):
    """Weighted and unweighted in-band rms of each side's steered current, in amperes."""
    found = {}
    for side in sides:
        try:
            frequency, density = dacnoise.read_density(pathlib.Path(directory) / f"dac_{side}.txt")
            found[side] = (dacnoise.weighted_rms(frequency, density, bits), dacnoise.band_rms(frequency, density))
        except ValueError as error:
            raise spicerun.BenchError(f"DAC noise, side {side}: {error}") from None
    return found


def worst_side(found):
    """The side of larger weighted noise."""
    if not found:
        raise spicerun.BenchError("no DAC noise to judge")
    return max(sorted(found), key=lambda side: found[side][0])


def combine(balanced, dac, vds_line, vds):
    """Input-referred parts and their sum in quadrature, all in volts."""
    vds_part = INPUT_RMS * vds_line / vds
    return vds_part, math.sqrt(balanced**2 + dac**2 + vds_part**2)


def main():
    settings = spicerun.environment()
    directory = pathlib.Path(settings["SIGNOFF_DIR"])
    code, taus = trimmed.trimmed_code(settings, directory)

    switches = switch_pair(pathlib.Path(settings["SIGNOFF_NETLIST"]).read_text())
    decks = {"balanced": [balanced_deck(settings, code, switches, options) for options in OP_OPTIONS],
             "g1": [g1_deck(settings, code, options) for options in OP_OPTIONS]}
    decks.update({f"dac_{side}": [dac_deck(settings, code, side, options) for options in OP_OPTIONS]
                  for side in STEER})
    for side in STEER:
        (directory / f"dac_{side}.txt").unlink(missing_ok=True)
    logs = spicerun.run_decks(directory, decks)

    balanced = spicerun.figures(logs["balanced"], ("vn_balanced_uvrms", "vn_switch_pair_uvrms", "vds_line_uvrms",
                                                   "vds_mv"))
    g1 = g1_from(spicerun.figures(logs["g1"], ("g1_us", "g1_phase_deg")))
    steered = {side: spicerun.figures(logs[f"dac_{side}"], ("steered_ua",))["steered_ua"] for side in STEER}
    found = steered_noise(directory, STEER, bitstream())
    side = worst_side(found)
    weighted, unweighted = found[side]

    vds_part, total = combine(1e-6 * balanced["vn_balanced_uvrms"], weighted / g1,
                              1e-6 * balanced["vds_line_uvrms"], 1e-3 * balanced["vds_mv"])

    print(f"code = {code}")
    print(f"tau1_us = {1e6 * taus[code]:.4f}")
    print(f"g1_us = {1e6 * g1:.4f}")
    print(f"vds_mv = {balanced['vds_mv']:.2f}")
    for name in STEER:
        print(f"steered_{name}_ua = {steered[name]:.4f}")
        print(f"vn_dac_{name}_uvrms = {1e6 * found[name][0] / g1:.3f}")
    print(f"vn_switch_pair_uvrms = {balanced['vn_switch_pair_uvrms']:.3f}")
    print(f"vn_balanced_uvrms = {balanced['vn_balanced_uvrms']:.3f}")
    print(f"vn_dac_uvrms = {1e6 * weighted / g1:.3f}")
    print(f"vn_dac_unweighted_uvrms = {1e6 * unweighted / g1:.3f}")
    print(f"vn_vds_uvrms = {1e6 * vds_part:.3f}")
    print(f"vn_uvrms = {1e6 * total:.3f}")


if __name__ == "__main__":
    try:
        main()
    except spicerun.BenchError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)

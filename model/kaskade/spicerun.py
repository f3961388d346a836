"""ngspice runs for the command benches: decks around signoff's header and netlist, run side by side."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
SUPPLY_PARAMETER = re.compile(r"^\.param vdd=\S+$", re.MULTILINE)


class BenchError(Exception):
    pass


def environment(names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def expand(text):
    """The text with $ROOT put in and the project's own includes copied in place.

    ngspice reads $ROOT in an .include from the environment, but not inside a model's string parameter such as
    d_cosim's sim_args, so included harnesses are copied in with the path written out.
    """
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            lines.append(expand(pathlib.Path(words[1]).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def supply_settings(settings, vdd, directory):
    """The settings with a copy of the corner's header at another supply, written into directory."""
    header = pathlib.Path(settings["SIGNOFF_HEADER"])
    text = header.read_text() if header.is_file() else ""
    lines = SUPPLY_PARAMETER.findall(text)
    if len(lines) != 1:
        raise BenchError(f"{header.name} holds {len(lines)} lines '.param vdd=...', not one")
    copy = pathlib.Path(directory) / f"header_vdd_{vdd:g}.spice"
    copy.write_text(SUPPLY_PARAMETER.sub(f".param vdd={vdd:g}", text))
    return dict(settings, SIGNOFF_HEADER=str(copy), SIGNOFF_VDD=f"{vdd:g}", vdd=vdd)


def code_alters(code, vdd):
    """Control lines that set the sources vtc0 to vtc3 to the bits of a trim code."""
    return "\n".join(f"alter vtc{bit} dc = {vdd * ((code >> bit) & 1):.4g}" for bit in range(4))


def deck(title, settings, body):
    """A deck with the corner's header and netlist."""
    return "\n".join([
        title,
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        expand(body),
        "",
    ])


STALL = "Timestep too small"

# ngspice now and then stalls on a clock edge of the whole modulator ("timestep too small"). A transient run of
# it is given as one attempt for each of these maximum steps, which move the time points and not the figures.
# With xtrtol=7 the slow_cold DC decks stalled at 20 and 17 ns and ran through at 14 ns, so the attempts start there.
MAX_STEPS = ("14n", "12n", "10n")


def check_log(name, text, returncode):
    # the log's first error names the fault better than the exit code, so it is read first
    for line in text.splitlines():
        if (re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line or "too small" in line
                or "Unable to open" in line):
            raise BenchError(f"{name}: {line.strip()}")
    if returncode != 0:
        raise BenchError(f"ngspice on {name} exited with {returncode}")


def run_decks(directory, decks, parallel=2, runs=None, cpu=None):
    """Runs ngspice on each deck, a few at a time, and returns the logs; any error in a log fails.

    A deck given as a list of attempts moves on to the next one when ngspice stalls on its time step. runs, when
    given, receives the number of runs that each deck took, and cpu the CPU seconds of all of them.
    """
    directory = pathlib.Path(directory)
    pending = [(name, [text] if isinstance(text, str) else list(text)) for name, text in decks.items()]
    counts = {name: 0 for name in decks}
    seconds = {name: 0.0 for name in decks}
    running = []
    logs = {}
    try:
        while pending or running:
            while pending and len(running) < parallel:
                name, attempts = pending.pop(0)
                (directory / f"{name}.sp").write_text(attempts.pop(0))
                # ngspice's notes go to stderr unbuffered and would land inside a printed figure's line
                with open(directory / f"{name}.log", "w") as log, open(directory / f"{name}.err", "w") as err:
                    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log,
                                               stderr=err)
                counts[name] += 1
                running.append((name, process, attempts))
            name, process, attempts = running.pop(0)
            seconds[name] += wait(process)
            text = (directory / f"{name}.log").read_text()
            both = text + "\n" + (directory / f"{name}.err").read_text()
            stall = [line.strip() for line in both.splitlines() if STALL in line]
            if stall and attempts:
                for suffix in ("log", "err"):
                    (directory / f"{name}.{suffix}").rename(directory / f"{name}.{counts[name]}.{suffix}")
                pending.insert(0, (name, attempts))
                continue
            if stall and counts[name] > 1:
                raise BenchError(f"{name} stalled in each of its {counts[name]} runs: {stall[0]}")
            logs[name] = text
            check_log(name, both, process.returncode)
    finally:
        for _, process, _ in running:
            process.kill()
            process.wait()
    if runs is not None:
        runs.update(counts)
    if cpu is not None:
        cpu.update(seconds)
    return logs


def wait(process):
    """Waits for the process and returns the CPU seconds that it used."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime


def run_sides(settings, prefix, side_deck, sides, names, cpu=None):
    """One transient deck per side, each with the MAX_STEPS attempts, side by side; each side's figures and the
    number of runs it took. cpu, when given, receives each side's CPU seconds."""
    decks = {f"{prefix}_{side}": [side_deck(settings, value, step) for step in MAX_STEPS]
             for side, value in sides.items()}
    runs, seconds = {}, {}
    logs = run_decks(settings["SIGNOFF_DIR"], decks, runs=runs, cpu=seconds)
    if cpu is not None:
        cpu.update({side: seconds[f"{prefix}_{side}"] for side in sides})
    return ({side: figures(logs[f"{prefix}_{side}"], names) for side in sides},
            {side: runs[f"{prefix}_{side}"] for side in sides})


def figures(text, names):
    """The last value printed as 'name = number' for each name; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{name} was not printed")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{name} = {found[name]!r} is not a number") from None
    return values


def joined_lines(netlist):
    """The netlist's lines with each continuation line ('+') joined to the one before it."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def mos_devices(netlist, cell):
    """The MOS instances of a subcircuit in the netlist that a run simulates, schematic or extracted, as
    (name, drain, gate, source, model), names and nets in lower case.

    An extraction numbers its devices (X0, X1, ...), so a bench that needs particular ones finds them by their nets.
    """
    found = []
    inside = seen = False
    for line in joined_lines(netlist):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell.lower()
            seen = seen or inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) >= 6 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            found.append((words[0], words[1], words[2], words[3], words[5]))
    if not seen:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    return found

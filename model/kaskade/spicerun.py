"""ngspice runs for the command benches: decks around signoff's header and netlist, run side by side."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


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


def deck(title, settings, body):
    """A deck with the corner's header and netlist."""
    return "\n".join([
        title,
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        expand(body),
        "",
    ])


def check_log(name, text, returncode):
    if returncode != 0:
        raise BenchError(f"ngspice on {name} exited with {returncode}")
    for line in text.splitlines():
        if (re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line or "too small" in line
                or "Unable to open" in line):
            raise BenchError(f"{name}: {line.strip()}")


def run_decks(directory, decks, parallel=2):
    """Runs ngspice on each deck, a few at a time, and returns the logs; any error in a log fails."""
    directory = pathlib.Path(directory)
    pending = list(decks.items())
    running = []
    logs = {}
    try:
        while pending or running:
            while pending and len(running) < parallel:
                name, text = pending.pop(0)
                (directory / f"{name}.sp").write_text(text)
                with open(directory / f"{name}.log", "w") as log:
                    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log,
                                               stderr=subprocess.STDOUT)
                running.append((name, process))
            name, process = running.pop(0)
            process.wait()
            logs[name] = (directory / f"{name}.log").read_text()
            check_log(name, logs[name], process.returncode)
    finally:
        for _, process in running:
            process.kill()
            process.wait()
    return logs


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

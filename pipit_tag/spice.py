"""Running ngspice and reading what it prints."""

import math
import os
import re
import subprocess
from pathlib import Path

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

_VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)")
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!: measure)|error:|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such vector|could not find a valid modelname", re.M)


class SimulationError(RuntimeError):
    pass


def values(text):
    """{name: value} of every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            continue
        if math.isfinite(number):
            found[match[1].lower()] = number
    return found


def require(found, names):
    """The named values, or an error naming the first one missing."""
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing[:5])}")
    return [found[name.lower()] for name in names]


def run(deck_text, folder, name):
    """Run one deck in batch mode on one thread, and return its output. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # stderr apart, or a warning can land in the middle of a printed number
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    log.write_text(done.stdout + "\n* stderr\n" + done.stderr)
    problem = _ERROR.search(done.stdout) or _ERROR.search(done.stderr)
    if done.returncode != 0 or problem:
        where = problem[0] if problem else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {where}; see {log}")
    return done.stdout

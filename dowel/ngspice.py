"""Batch runs of the decks that command benches write at run time."""

import re
import subprocess
from pathlib import Path

# ngspice goes on after these, so the log is read for them
LOG_FAILURES = re.compile(r"^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted|Transient op finished|"
                          r"no such vector|Unable to open|singular matrix|iteration limit reached", re.MULTILINE)


# first lines of the control block of every generated deck
PREAMBLE = [
    "set num_threads=1",
    "set wr_singlescale",
    "set wr_vecnames",
    "option numdgt=7",
    "* a failed operating point must stop the run, not fall back to a transient one",
    "optran 1 1 1 0 1n 0",
]


class SimulationError(Exception):
    pass


def statements(text):
    """Netlist lines with continuations joined, '*' lines dropped and '$' or ';' comments cut off."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw, maxsplit=1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and instances (X lines) of every subcircuit in a netlist, names in lower case."""
    cells = {}
    name = None
    for line in statements(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            cells[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].startswith(".ends"):
            name = None
        elif name and words[0][0] == "x":
            cells[name][1].append([word for word in words if "=" not in word])
    return cells


def run_deck(folder, name, text):
    """Writes NAME.sp in `folder`, runs it in batch there and keeps its log as NAME.log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failure = LOG_FAILURES.search(log)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {done.returncode}"
        raise SimulationError(f"ngspice failed on {name}.sp ({reason}); see {folder}/{name}.log")

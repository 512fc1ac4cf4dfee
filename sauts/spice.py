# ============================================================================
# spice.py  Netlist pieces and ngspice runs for the command benches
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

from .constants import TRIM_BITS

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

CONTROLS = ["ph1", "ph1d", "ph2", "ph2d", "strobe", "phh", "phl", "usel3", "usel2", "usel1", "usel0",
            "run", "stp", "stn", "ffp", "ffn"] + [f"trim{bit}" for bit in reversed(range(TRIM_BITS))] + ["test"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def subcircuit(name, path=None):
    """Ports and instance lines of a parent netlist, continuation lines joined."""
    path = path or CIRCUITS / f"{name}.sp"
    text = Path(path).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not found:
        raise SimulationError(f"{path} holds no subcircuit {name}")
    joined = []
    for line in found[1].split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined[0].split(), joined[1:]


def flattened(name, connections):
    """A parent's instance lines at the top level, its ports renamed by connections."""
    ports, lines = subcircuit(name)
    missing = set(ports) - set(connections)
    if missing:
        raise SimulationError(f"no connection for ports {sorted(missing)} of {name}")
    out = []
    for line in lines:
        words = line.split()
        nodes = [connections.get(word, word) for word in words[1:-1]]
        out.append(" ".join([words[0], *nodes, words[-1]]))
    return out


def header_lines(header, netlist):
    return [f'.include "{header}"', f'.include "{netlist}"']


def run(deck_text, folder, name, minutes=30):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).split("\n")
                if re.search(r"(?i)^\s*error|singular matrix|timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"ngspice failed on {deck}: {(problems or ['exit ' + str(done.returncode)])[0].strip()}")
    return done.stdout


def values(text, names):
    """Each name's last printed value; a missing or failed one is an error."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text)
        if not matches or re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*failed", text):
            raise SimulationError(f"ngspice printed no value for {name}")
        found[name] = float(matches[-1])
    return found

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|undefined parameter|failed!", re.I | re.M)


class DeckError(Exception):
    pass


def write_deck(source, folder, name, header, netlist, parameters):
    """A copy of a deck of the project with the corner's header and netlist (if any), and its parameters set."""
    title, body = (ROOT / source).read_text().split("\n", 1)
    for key, value in parameters.items():
        body, count = re.subn(rf"(?m)^(\.param\b[^\n]*?\s){key}=\S+", rf"\g<1>{key}={value}", body)
        if count != 1:
            raise DeckError(f"{source}: needs one '.param {key}=' line")
    body = re.sub(r"(?m)^\.include (spice/\S+)$", lambda line: f".include {ROOT / line[1]}", body)
    deck = folder / name
    cells = f".include {netlist}\n" if netlist else ""
    deck.write_text(f"{title}\n.include {header}\n{cells}{body}")
    return deck


def simulate(deck, folder, log_name):
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    if done.returncode or FAILED.search(log):
        raise DeckError(f"ngspice failed on {deck}; see {log_name}")
    return log


def start(deck, folder, log_name):
    log = open(folder / log_name, "w")
    return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def figure(log, name, where):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise DeckError(f"{where}: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise DeckError(f"{where}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise DeckError(f"{where}: {name} is not finite")
    return value

#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
from decks import FAILED  # noqa: E402

FIGURES = ("settle_ns", "settle_cycles", "ripple_pct")


def instance_of(circuit, model, where):
    found = [name for name, _, used in circuit if used == model]
    if len(found) != 1:
        raise measure.MeasureError(f"{where}: {len(found)} instances of {model}, expected one")
    return found[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--cell", default="first_integrator", help="cell whose follower current source is measured")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    title, body = (ROOT / args.deck).read_text().split("\n", 1)

    # FINGERS OF THE SOURCE TRANSISTOR
    # Magic splits the source into fingers, named and turned as it likes, so they are found by
    # their connections in whichever netlist is simulated.
    try:
        fingers = measure.source_fingers(netlist, args.cell)
        modulator = measure.subcircuits((ROOT / "spice/modulator.sp").read_text())["modulator"][1]
        top = measure.subcircuits(".subckt deck\n" + body + "\n.ends\n")["deck"][1]
        path = instance_of(top, "modulator", args.deck) + "." + instance_of(modulator, args.cell, "spice/modulator.sp")
    except (measure.MeasureError, KeyError) as error:
        sys.exit(f"code_step: {error}")
    # The kit's MOS model reports ids in its own forward direction, so a finger that Magic turned
    # round gives the same sign. Every finger carries the source current the same way.
    vectors = [f"@n.{path}.{finger}.nsg13_lv_pmos[ids]" for finger in fingers]
    total = " + ".join(f"abs({vector})" for vector in vectors)

    # DECK WITH THE CORNER'S MODELS AND THE NETLIST
    body, includes = re.subn(r"(?m)^\.include spice/modulator\.sp$", f".include {ROOT / 'spice/modulator.sp'}", body)
    body, saves = re.subn(r"(?m)^save .*$", lambda line: line[0] + " " + " ".join(vectors), body)
    body, runs = re.subn(r"(?m)^tran .*$", lambda line: f"{line[0]}\nlet source = {total}", body)
    if (includes, saves, runs) != (1, 1, 1):
        sys.exit(f"{args.deck} needs one line each of '.include spice/modulator.sp', 'save' and 'tran'")
    deck = folder / "code_step.sp"
    deck.write_text(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}")

    # SIMULATION
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "code_step.log").write_text(log)
    if done.returncode or FAILED.search(log):
        sys.exit(f"ngspice failed on {deck}; see code_step.log")

    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", log)
        if len(found) != 1:
            sys.exit(f"code_step: {name} printed {len(found)} times in code_step.log, expected once")
        figures[name] = float(found[0])
    for line in re.findall(r"(?m)^step \d+: .*$", log):
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"source_fingers = {len(fingers)}")


if __name__ == "__main__":
    main()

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

FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|undefined parameter", re.I | re.M)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--phase", required=True, help="vector whose rise starts the step")
    parser.add_argument("--after", type=float, required=True, help="the step is the phase's first rise after this time, in s")
    args = parser.parse_args()
    corner, folder = os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"])

    # CALIBRATED CODE OF THE CORNER
    try:
        code = measure.calibrated_code(ROOT / "benches/calibrated_codes.csv", corner)
    except measure.MeasureError as error:
        sys.exit(f"integrator_step: {error}")

    # DECK WITH THE CORNER'S MODELS AND THE CELL'S NETLIST
    title, body = (ROOT / args.deck).read_text().split("\n", 1)
    body, count = re.subn(r"(?m)^\.param code=\d+$", f".param code={code}", body)
    if count != 1:
        sys.exit(f"{args.deck} has no line .param code=N")
    deck = folder / "step.sp"
    deck.write_text(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}")

    # SIMULATION
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "step.log").write_text(done.stdout + done.stderr)
    if done.returncode or FAILED.search(done.stdout + done.stderr) or not (folder / "steps.txt").exists():
        sys.exit(f"ngspice failed on {deck}; see step.log")

    # ERRORS 2.2, 3 AND 5 NS INTO THE PHASE
    # The final value is the mean from 24 to 26 ns into the phase, which the deck holds longer.
    try:
        names, time, vectors = measure.read_wrdata(folder / "steps.txt")
        phase = measure.select(folder / "steps.txt", names, vectors, args.phase)
        step = measure.rising_crossing(time, phase, 0.6, args.after)
        output = measure.select(folder / "steps.txt", names, vectors, "output")
        results = {at: measure.settling(time, output, step, step + at * 1e-9, step + 24e-9, step + 26e-9)
                   for at in (2.2, 3, 5)}
    except measure.MeasureError as error:
        sys.exit(f"integrator_step: {error}")
    print(f"error_pct = {results[2.2]['error_pct']:.6g}")
    print(f"error_3ns_pct = {results[3]['error_pct']:.6g}")
    print(f"error_5ns_pct = {results[5]['error_pct']:.6g}")
    print(f"overshoot_pct = {results[2.2]['overshoot_pct']:.6g}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()

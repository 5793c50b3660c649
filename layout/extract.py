#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from integrators import ROOT, flatten, read_subcircuits  # noqa: E402

CELLS = ("first_integrator", "second_integrator")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    out = ROOT / args.out
    twin = out / "twin"
    twin.mkdir(parents=True, exist_ok=True)

    # SCHEMATIC WITHOUT THE ISOLBOX
    follower = (ROOT / "spice/follower.sp").read_text()
    kept = [line for line in follower.splitlines(keepends=True) if not re.match(r"\s*x\S*\s.*\bisolbox\b", line)]
    if len(kept) == len(follower.splitlines()):
        raise SystemExit("spice/follower.sp has no isolbox, so the twin is not needed")
    (twin / "follower.sp").write_text("".join(kept))

    # MAGIC ON THE TWIN
    done = subprocess.run(["signoff", "extract", "layout/twin.toml", *CELLS, "--to", str(twin.relative_to(ROOT)),
                           "--out", str((twin / "logs").relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode:
        raise SystemExit(done.stderr or "signoff extract failed")

    # THE ISOLBOX PUT BACK
    # Its wells are the PCell's, and its pins are drawn as the schematic gives them.
    parts = read_subcircuits([ROOT / "spice/follower.sp", *(ROOT / f"spice/{cell}.sp" for cell in CELLS)])
    for cell in CELLS:
        boxes = [device for device in flatten(parts, cell) if device["model"] == "isolbox"]
        lines = [f"X{device['name']} {' '.join(device['nets'])} isolbox w={device['sizes']['w']:.6g} l={device['sizes']['l']:.6g}"
                 for device in boxes]
        text = (twin / f"{cell}.spice").read_text()
        end = text.rindex(f".ends {cell}")
        (out / f"{cell}.extracted.spice").write_text(text[:end] + "\n".join(lines) + "\n" + text[end:])
        print(f"wrote {args.out}/{cell}.extracted.spice with {len(lines)} isolbox")


if __name__ == "__main__":
    main()

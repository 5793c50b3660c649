#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from integrators import ROOT, flatten, number, read_subcircuits  # noqa: E402

CELLS = ("first_integrator", "second_integrator")
SIZES = re.compile(r"(\w+)=(\S+)")


def merge_fingers(text):
    """Joins the fingers that Magic writes as separate transistors into one instance each, as LVS
    does: the same model, length and width, gate and bulk, and the same pair of source and drain in
    either order. The instance takes the fingers as its multiplier, with their mean junction areas
    and perimeters, which the kit's model scales exactly as it would the separate fingers. A
    finger count (ng) would not do, because the model then changes the gate's own capacitance."""
    kept, groups = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or not words[5].startswith("sg13_lv_"):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        sizes = dict(SIZES.findall(" ".join(words[6:])))
        if set(sizes) != {"w", "l", "ad", "as", "pd", "ps", "pre_layout"}:
            raise SystemExit(f"extract: can't merge the transistor '{line}'")
        key = (model, sizes["l"], sizes["w"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "count": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "pre_layout": sizes["pre_layout"]}
            kept.append(key)
        group = groups[key]
        turned = drain != group["drain"]
        group["count"] += 1
        for side, other in (("d", "s"), ("s", "d")):
            group["a" + side] += number(sizes["a" + (other if turned else side)], {})
            group["p" + side] += number(sizes["p" + (other if turned else side)], {})
    lines = []
    for entry in kept:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        model, length, width, gate, bulk, _ = entry
        group = groups[entry]
        count = group["count"]
        lines.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                     + " ".join(f"{key}={group[key] / count:.6g}" for key in ("ad", "pd", "as", "ps"))
                     + f" w={width} l={length} m={count} pre_layout={group['pre_layout']}")
    return "\n".join(lines) + "\n", sum(group["count"] for group in groups.values()), len(groups)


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
        text, fingers, devices = merge_fingers((twin / f"{cell}.spice").read_text())
        end = text.rindex(f".ends {cell}")
        (out / f"{cell}.extracted.spice").write_text(text[:end] + "\n".join(lines) + "\n" + text[end:])
        print(f"wrote {args.out}/{cell}.extracted.spice with {len(lines)} isolbox and {fingers} fingers in {devices} transistors")


if __name__ == "__main__":
    main()

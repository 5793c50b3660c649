#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Testbench top, its sources besides the RTL, and the figures that it must print once each,
# the judged one first.
BENCHES = {
    "bench": ("logic_bench", ["benches/logic_bench.sv", "benches/replica_model.sv"],
              ["failures", "cases"]),
    "reset": ("logic_reset", ["benches/logic_reset.sv", "benches/replica_model.sv"],
              ["unknown_outputs", "failures", "cases"]),
}

# Modules of the logic besides the one under test, which --rtl can replace.
RTL_MODULES = ["rtl/clock_gate.sv"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Every name in names printed exactly once as 'name = integer'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} = {value!r} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no figure " + ", ".join(missing) + " in the simulation output")
    return found


def compile_bench(top, sources, image, parameters):
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [str(source) for source in sources]
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog not found") from None
    # Warnings fail as well, because -Wall is what reports a port or width slip in the RTL.
    if run.returncode != 0 or run.stdout.strip() or run.stderr.strip():
        raise BenchError(f"iverilog failed (exit {run.returncode}):\n{run.stdout}{run.stderr}")


def simulate(image):
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("vvp not found") from None
    output = run.stdout + run.stderr
    if run.returncode != 0:
        raise BenchError(f"vvp failed (exit {run.returncode}):\n{output}")
    if re.search(r"(?m)^(ERROR|FATAL|Error|Fatal)\b|\$fatal", output):
        raise BenchError(f"vvp reported an error:\n{output}")
    return output


def run_bench(kind, folder, rtl, parameters):
    top, sources, names = BENCHES[kind]
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    if image.exists():
        image.unlink()
    compile_bench(top, [ROOT / source for source in sources + RTL_MODULES] + [rtl], image, parameters)
    output = simulate(image)
    (folder / f"{top}.log").write_text(output)
    figures = parse_figures(output, names)
    if figures["cases"] == 0:
        raise BenchError("the testbench ran no case")
    return output, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus testbenches of the calibration logic")
    parser.add_argument("kind", choices=sorted(BENCHES))
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "calibration.sv"))
    parser.add_argument("-P", dest="parameters", action="append", default=[],
                        metavar="NAME=VALUE", help="testbench parameter")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder, give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    parameters = {}
    for item in args.parameters:
        name, _, value = item.partition("=")
        if not name or not value:
            print(f"error: parameter {item!r} is not NAME=VALUE", file=sys.stderr)
            return 2
        parameters[name] = value

    try:
        output, figures = run_bench(args.kind, Path(folder), Path(args.rtl), parameters)
    except BenchError as error:
        print(f"error: {args.kind}: {error}", file=sys.stderr)
        return 1

    # Only the testbench's own complaints are passed on, so that each figure is printed once.
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    for name in BENCHES[args.kind][2]:
        print(f"{name} = {figures[name]}")

    # The reset test judges unknown outputs only, and its figure means nothing when the
    # search did not restart and finish, so the run fails instead.
    if args.kind == "reset" and figures["failures"]:
        print(f"error: reset: the search did not restart or finish correctly in "
              f"{figures['failures']} checks", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

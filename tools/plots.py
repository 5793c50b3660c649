#!/usr/bin/env python3
import argparse
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import measure  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PERIOD = 5e-9


def read_columns(path, keys):
    names, time, vectors = measure.read_wrdata(path)
    table = {key: measure.select(path, names, vectors, key) for key in keys}
    table["time"] = time
    return table


def figure():
    fig, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, axis, run, out):
    axis.set_title(run, fontsize=8, loc="left")
    fig.tight_layout()
    fig.savefig(out)


# CALIBRATION SEARCH
# Code and replica result at each rising clock edge, from the calibration bench's sweep.txt,
# the bench's own sweep after done included.
def plot_calibration(args):
    table = read_columns(args.wave, ["clock", "pass", "done", "sweeping", "code"])
    time = table["time"]
    clock = table["clock"]
    edges = np.flatnonzero((clock[:-1] < 0.6) & (clock[1:] >= 0.6)) + 1
    if len(edges) < 2:
        raise measure.MeasureError(f"{args.wave}: fewer than two clock edges")
    start = edges[0]
    cycles = (time[edges] - time[start]) / PERIOD
    code = table["code"][edges]
    passed = table["pass"][edges] > 0.6

    fig, axis = figure()
    axis.step(cycles, code, where="post", color="k", linewidth=1)
    axis.plot(cycles[passed], code[passed], "o", color="tab:green", markersize=3, label="replica passes")
    axis.plot(cycles[~passed], code[~passed], "x", color="tab:red", markersize=3, label="replica fails")
    done = np.flatnonzero(table["done"][edges] > 0.6)
    if len(done):
        axis.axvline(cycles[done[0]], color="tab:blue", linewidth=0.8, label="done")
    sweeping = np.flatnonzero(table["sweeping"][edges] > 0.6)
    if len(sweeping):
        axis.axvspan(cycles[sweeping[0]], cycles[-1], color="0.9", label="sweep of the bench")
    axis.set_xlabel("clock cycles after the first edge of the search")
    axis.set_ylabel("bias code")
    axis.set_ylim(-1, 32)
    axis.legend(fontsize=7, loc="upper right")
    save(fig, axis, args.run, args.out)


# FOLLOWER STEP
# The follower output through the phase under test, from an integrator step bench's steps.txt.
def plot_step(args):
    table = read_columns(args.wave, ["output", args.phase])
    time = table["time"]
    phase = table[args.phase]
    rises = np.flatnonzero((phase[:-1] < 0.6) & (phase[1:] >= 0.6)) + 1
    rises = rises[time[rises] > args.after]
    if not len(rises):
        raise measure.MeasureError(f"{args.wave}: no rising edge of {args.phase} after {args.after}")
    start = time[rises[0]]
    window = (time >= start - 1e-9) & (time <= start + args.span)
    final = table["output"][(time > start + args.span - 1e-9) & (time <= start + args.span)]
    if not len(final):
        raise measure.MeasureError(f"{args.wave}: the record ends before {args.span} s after the step")

    fig, axis = figure()
    axis.plot((time[window] - start) * 1e9, table["output"][window], color="k", linewidth=1)
    axis.axvline(2.2, color="tab:red", linewidth=0.8, label="2.2 ns")
    axis.axhline(final.mean(), color="tab:blue", linewidth=0.6, linestyle="--", label="final value")
    axis.set_xlabel(f"time after {args.phase} rises (ns)")
    axis.set_ylabel("follower output (V)")
    axis.legend(fontsize=7, loc="lower right")
    save(fig, axis, args.run, args.out)


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(required=True)
    calibration = commands.add_parser("calibration")
    calibration.set_defaults(run_plot=plot_calibration)
    step = commands.add_parser("step")
    step.add_argument("--phase", default="p2")
    step.add_argument("--after", type=float, default=0.0, help="first edge of the phase after this time (s)")
    step.add_argument("--span", type=float, default=10e-9, help="time shown after the edge (s)")
    step.set_defaults(run_plot=plot_step)
    for command in (calibration, step):
        command.add_argument("--wave", required=True)
        command.add_argument("--run", required=True, help="the run that made the record, printed on the plot")
        command.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        args.run_plot(args)
    except measure.MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
import subprocess

import numpy as np

WIDTH, HEIGHT, MARGIN = 720, 360, 60
COLOURS = ["#1f4e9c", "#c0392b"]


def column(path, name):
    with open(path) as file:
        names = file.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, names.index(name)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wave", nargs=2, action="append", metavar=("LABEL", "FILE"), required=True)
    parser.add_argument("--column", default="first")
    parser.add_argument("--start", type=float, default=0.0, help="first time shown, in s")
    parser.add_argument("--title", default="")
    parser.add_argument("--png", required=True)
    args = parser.parse_args()

    traces = []
    for label, path in args.wave:
        time, value = column(path, args.column)
        keep = time >= args.start
        # One point a pixel is enough, and keeps the drawing command short
        keep &= np.arange(time.size) % max(1, np.count_nonzero(keep) // (4 * WIDTH)) == 0
        traces.append((label, (time[keep] - args.start) * 1e9, value[keep] * 1e3))
    t_high = max(trace[1][-1] for trace in traces)
    v_low = min(trace[2].min() for trace in traces)
    v_high = max(trace[2].max() for trace in traces)
    span = (v_high - v_low) or 1.0

    def point(t, v):
        return MARGIN + (WIDTH - 2 * MARGIN) * t / t_high, HEIGHT - MARGIN - (HEIGHT - 2 * MARGIN) * (v - v_low) / span

    # AXES AND TICKS
    def text(x, y, words, anchor="middle", colour="black", size=12):
        return f"push graphic-context fill '{colour}' stroke none font-size {size} text-anchor {anchor} text {x:.1f},{y:.1f} '{words}' pop graphic-context"

    draw = [f"push graphic-context fill none stroke black stroke-width 1 rectangle {MARGIN},{MARGIN} {WIDTH - MARGIN},{HEIGHT - MARGIN} pop graphic-context",
            text(WIDTH / 2, MARGIN / 2, args.title, size=14),
            text(WIDTH / 2, HEIGHT - 15, "time from the release of hold (ns)"),
            text(MARGIN - 6, MARGIN - 10, f"{args.column} state (mV)", anchor="start")]
    for tick in np.linspace(0, t_high, 6):
        x, _ = point(tick, v_low)
        draw.append(text(x, HEIGHT - MARGIN + 16, f"{tick:.0f}"))
    for tick in np.linspace(v_low, v_high, 5):
        _, y = point(0, tick)
        draw.append(text(MARGIN - 6, y + 4, f"{tick:.0f}", anchor="end"))

    # TRACES AND LEGEND
    for n, (label, time, value) in enumerate(traces):
        points = " ".join(f"{x:.1f},{y:.1f}" for x, y in (point(t, v) for t, v in zip(time, value)))
        draw.append(f"push graphic-context fill none stroke '{COLOURS[n % 2]}' stroke-width 1.2 polyline {points} pop graphic-context")
        draw.append(text(WIDTH - MARGIN - 10, MARGIN + 18 + 16 * n, label, anchor="end", colour=COLOURS[n % 2]))

    options = [word for command in draw for word in ("-draw", command)]
    subprocess.run(["convert", "-size", f"{WIDTH}x{HEIGHT}", "xc:white", "-font", "DejaVu-Sans", *options, args.png], check=True)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
import subprocess
from pathlib import Path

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
        traces.append((label, (time[keep] - args.start) * 1e9, value[keep] * 1e3))
    t_high = max(trace[1][-1] for trace in traces)
    v_low = min(trace[2].min() for trace in traces)
    v_high = max(trace[2].max() for trace in traces)
    span = (v_high - v_low) or 1.0

    def point(t, v):
        return MARGIN + (WIDTH - 2 * MARGIN) * t / t_high, HEIGHT - MARGIN - (HEIGHT - 2 * MARGIN) * (v - v_low) / span

    # AXES AND TICKS
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" font-size="12">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<rect x="{MARGIN}" y="{MARGIN}" width="{WIDTH - 2 * MARGIN}" height="{HEIGHT - 2 * MARGIN}" fill="none" stroke="black"/>',
             f'<text x="{WIDTH / 2}" y="{MARGIN / 2}" text-anchor="middle" font-size="14">{args.title}</text>',
             f'<text x="{WIDTH / 2}" y="{HEIGHT - 15}" text-anchor="middle">time from the release of hold (ns)</text>',
             f'<text x="15" y="{HEIGHT / 2}" text-anchor="middle" transform="rotate(-90 15 {HEIGHT / 2})">{args.column} state (mV)</text>']
    for tick in np.linspace(0, t_high, 6):
        x, _ = point(tick, v_low)
        parts.append(f'<text x="{x:.1f}" y="{HEIGHT - MARGIN + 16}" text-anchor="middle">{tick:.0f}</text>')
    for tick in np.linspace(v_low, v_high, 5):
        _, y = point(0, tick)
        parts.append(f'<text x="{MARGIN - 6}" y="{y + 4:.1f}" text-anchor="end">{tick:.0f}</text>')

    # TRACES AND LEGEND
    for n, (label, time, value) in enumerate(traces):
        points = " ".join(f"{x:.1f},{y:.1f}" for x, y in (point(t, v) for t, v in zip(time, value)))
        parts.append(f'<polyline points="{points}" fill="none" stroke="{COLOURS[n % 2]}" stroke-width="1.2"/>')
        parts.append(f'<text x="{WIDTH - MARGIN - 10}" y="{MARGIN + 18 + 16 * n}" text-anchor="end" fill="{COLOURS[n % 2]}">{label}</text>')
    parts.append("</svg>")

    svg = Path(args.png).with_suffix(".svg")
    svg.write_text("\n".join(parts))
    subprocess.run(["convert", str(svg), args.png], check=True)
    svg.unlink()


if __name__ == "__main__":
    main()

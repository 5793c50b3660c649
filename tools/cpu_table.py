#!/usr/bin/env python3
"""CPU time of every run in a sign-off, read from the process table while it runs.

    python3 tools/cpu_table.py sample --out cpu.csv --pid PID
    python3 tools/cpu_table.py table cpu.csv --under CLONE
"""
import argparse
import csv
import os
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
FIELDS = ("pid", "started", "folder", "command", "cpu_s")


class TableError(Exception):
    pass


# SAMPLING

def process_cpu(stat):
    """User plus system seconds of one process, from the text of /proc/PID/stat."""
    after_name = stat[stat.rindex(")") + 2:].split()
    if len(after_name) < 20:
        raise TableError(f"short /proc stat line: {stat!r}")
    return (int(after_name[11]) + int(after_name[12])) / TICKS, int(after_name[19])


def parent_of(stat):
    return int(stat[stat.rindex(")") + 2:].split()[1])


def snapshot(root):
    """Every process below the root process, wherever it works: planted faults run in copies."""
    stats = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                stats[int(entry.name)] = (entry / "stat").read_text()
            except (FileNotFoundError, ProcessLookupError):
                continue
    children = defaultdict(list)
    for pid, stat in stats.items():
        children[parent_of(stat)].append(pid)
    seen, waiting = {}, list(children[root])
    while waiting:
        pid = waiting.pop()
        waiting += children[pid]
        try:
            folder = os.readlink(f"/proc/{pid}/cwd")
            command = Path(f"/proc/{pid}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").strip()
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        cpu, started = process_cpu(stats[pid])
        seen[(pid, started)] = (folder, command, cpu)
    return seen


def sample(out, pid, interval):
    runs = {}
    while True:
        for key, (folder, command, cpu) in snapshot(pid).items():
            runs[key] = (folder, command, max(cpu, runs.get(key, (None, None, 0.0))[2]))
        write(out, runs)
        if not Path(f"/proc/{pid}").exists():
            return
        time.sleep(interval)


def write(out, runs):
    partial = Path(str(out) + ".part")
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for (pid, started), (folder, command, cpu) in sorted(runs.items()):
            writer.writerow((pid, started, folder, command, f"{cpu:.2f}"))
    partial.replace(out)


# TABLE

def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != FIELDS:
        raise TableError(f"{path}: not a CPU sample file (header {rows[0] if rows else 'missing'})")
    records = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(FIELDS):
            raise TableError(f"{path}:{number}: {len(row)} fields, expected {len(FIELDS)}")
        try:
            records.append({"folder": row[2], "command": row[3], "cpu_s": float(row[4])})
        except ValueError:
            raise TableError(f"{path}:{number}: CPU time {row[4]!r} is not a number")
    if not records:
        raise TableError(f"{path}: no process was sampled")
    return records


def run_of(folder, under):
    """The run that a process belongs to: its working folder below the sign-off's output folder
    (build/signoff), in the clone or in the copy that a planted fault runs in, else the folder
    itself, relative to the clone where it lies inside."""
    parts = Path(folder).parts
    for index in range(len(parts) - 1, 0, -1):
        if parts[index - 1:index + 1] == ("build", "signoff"):
            return "/".join(parts[index + 1:]) or "."
    relative = os.path.relpath(folder, under)
    return folder if relative.startswith("..") else relative


def totals(records, under):
    runs = defaultdict(float)
    for record in records:
        runs[run_of(record["folder"], under)] += record["cpu_s"]
    return dict(runs)


def table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - run", "     - CPU minutes"]
    for name, seconds in sorted(runs.items(), key=lambda item: (-item[1], item[0])):
        lines += [f"   * - {name}", f"     - {seconds / 60:.1f}"]
    longest = max(runs, key=runs.get)
    lines += ["", f"total {sum(runs.values()) / 60:.1f} CPU minutes in {len(runs)} runs; "
              f"longest {longest}, {runs[longest] / 60:.1f} minutes"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    sampler = commands.add_parser("sample")
    sampler.add_argument("--out", required=True)
    sampler.add_argument("--pid", type=int, required=True, help="sample until this process has ended")
    sampler.add_argument("--interval", type=float, default=1.0)
    summary = commands.add_parser("table")
    summary.add_argument("samples")
    summary.add_argument("--under", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "sample":
            sample(args.out, args.pid, args.interval)
        else:
            print(table(totals(read(args.samples), str(Path(args.under).resolve()))))
    except (TableError, OSError) as error:
        sys.exit(f"cpu_table: {error}")


if __name__ == "__main__":
    main()

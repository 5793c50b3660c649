#!/usr/bin/env python3
import argparse
import csv
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

SETTLED_FRACTION = 2e-4  # largest drift after t_final, as a fraction of the step
GAIN_BAND = 0.01
SMALLEST_STEP = 1e-6  # V


class MeasureError(Exception):
    pass


def worst(values, sense):
    """Smallest value for sense "min", largest for sense "max"."""
    if sense not in ("min", "max"):
        raise MeasureError(f"unknown sense {sense!r}, expected 'min' or 'max'")
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values are not all finite")
    return float(values.min() if sense == "min" else values.max())


# INPUT FILES

def read_wrdata(path):
    """Names (or None), scale and vectors from an ngspice wrdata file with one scale column before each vector."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = None
    rows = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            raise MeasureError(f"{path}:{number}: blank line inside the data")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            if number == 1:
                names = tokens
                continue
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
    columns = data.shape[1]
    if columns % 2:
        raise MeasureError(f"{path}: {columns} columns, expected (scale, value) pairs")
    if names is not None and len(names) != columns:
        raise MeasureError(f"{path}: header has {len(names)} names for {columns} columns")
    scale = data[:, 0]
    for column in range(2, columns, 2):
        if not np.array_equal(data[:, column], scale):
            raise MeasureError(f"{path}: column {column + 1} is not the scale, expected (scale, value) pairs")
    vectors = [data[:, column] for column in range(1, columns, 2)]
    return (names[1::2] if names else None), scale, vectors


def select(path, names, vectors, key):
    """Vector by header name, or by its position among the vectors counted from 0."""
    if key.isdigit():
        index = int(key)
        if index >= len(vectors):
            raise MeasureError(f"{path}: vector {index} requested, file has {len(vectors)}")
        return vectors[index]
    if names is None:
        raise MeasureError(f"{path}: no header line, select the vector by position")
    if names.count(key) != 1:
        raise MeasureError(f"{path}: vector {key!r} found {names.count(key)} times in {' '.join(names)}")
    return vectors[names.index(key)]


def read_bits(path, count, skip=0):
    """Bits skip to skip + count from a file with one 0 or 1 per line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    bits = []
    for number, line in enumerate(lines, start=1):
        if line.strip() not in ("0", "1"):
            raise MeasureError(f"{path}:{number}: expected 0 or 1, found {line!r}")
        bits.append(int(line))
    if len(bits) < skip + count:
        raise MeasureError(f"{path}: {len(bits)} bits, need {skip + count}")
    return bits[skip:skip + count]


def trace(x, y, points, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{what}: scale and values differ in shape")
    if x.size < points:
        raise MeasureError(f"{what}: {x.size} points, need at least {points}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: values are not all finite")
    return x, y


# IDEAL LOOP

def exact(value):
    # Decimal inputs are kept exact, so a state landing on zero (u = vref / 2 does)
    # compares the way the loop equations say rather than by rounding.
    if isinstance(value, str):
        return Fraction(value)
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"input {value} is not finite")
    return Fraction(repr(value))


def ideal_loop(u, vref, cycles, states=False):
    """Bits b[1..cycles] of the ideal second-order loop from zero states, optionally with (y1, y2).

    The input is fed forward into the second integrator as in the circuit:
    y1 += (u - vref b) / 2, then y2 += (y1 + u - vref b) / 2, then b = (y2 > 0).
    """
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, got {cycles}")
    u, vref = exact(u), exact(vref)
    half = Fraction(1, 2)
    first = second = Fraction(0)
    bit = 0
    bits, history = [], []
    for _ in range(int(cycles)):
        first += half * (u - vref * bit)
        second += half * (first + u - vref * bit)
        bit = 1 if second > 0 else 0
        bits.append(bit)
        history.append((float(first), float(second)))
    return (bits, history) if states else bits


def edges_after_done(t, clock, done, threshold):
    """Times of the rising clock edges after done has risen, each interpolated at the threshold."""
    _, clock = trace(t, clock, 3, "bits clock")
    _, done = trace(t, done, 3, "bits done")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("bits: time is not strictly increasing")
    finished = np.nonzero(done > threshold)[0]
    if finished.size == 0:
        raise MeasureError("bits: done never rises, calibration did not end")
    high = clock > threshold
    edges = np.nonzero(~high[:-1] & high[1:])[0] + 1
    edges = edges[edges > finished[0]]
    return t[edges - 1] + (threshold - clock[edges - 1]) / (clock[edges] - clock[edges - 1]) * (t[edges] - t[edges - 1])


def sample_bits(t, bit, clock, done, threshold):
    """The bit at each rising clock edge after done has risen, read as bit > threshold.

    The logic samples bit on the rising edge of clk, so the bench's own reading is taken there too.
    """
    t, bit = trace(t, bit, 3, "bits")
    crossing = edges_after_done(t, clock, done, threshold)
    return [int(np.interp(when, t, bit) > threshold) for when in crossing]


def ones_density(bits):
    bits = list(bits)
    if not bits:
        raise MeasureError("no bits")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasureError("bits must be 0 or 1")
    return sum(bits) / len(bits)


def density_error(bits, u, vref, skip=0):
    """Ones-density of bits minus that of the ideal loop over the same cycles after skip."""
    density = ones_density(bits)
    ideal = ideal_loop(u, vref, skip + len(bits))[skip:]
    return density - ones_density(ideal)


def state_ranges(vref, low, high, second_gain, threshold, step=0.005, cycles=2000, tone=True, first_gain=0.5,
                 first_state_gain=None):
    """Lowest and highest first state and second state of the ideal loop over DC inputs from low to
    high, and over a -6 dBFS tone at a quarter of the 1 MHz band when tone is set.

    Both states are voltages on their integrating capacitors, which calibration leaves at 0 V. The
    first integrator takes the input and the reference with first_gain; the second takes the input
    and the reference with second_gain and the first state with first_state_gain (second_gain when
    not given), and the bit is 1 when the second state is above threshold.
    """
    if first_state_gain is None:
        first_state_gain = second_gain
    inputs = [np.full(cycles, u) for u in np.arange(low, high + step / 2, step)]
    if tone:
        n = np.arange(cycles)
        inputs.append(vref / 2 + vref / 4 * np.sin(2 * np.pi * 0.25e6 / 200e6 * n))
    first_range, second_range = [np.inf, -np.inf], [np.inf, -np.inf]
    for u in inputs:
        first, second = 0.0, 0.0
        bit = 0
        for value in u:
            first += first_gain * (value - vref * bit)
            second += first_state_gain * first + second_gain * (value - vref * bit)
            bit = 1 if second > threshold else 0
            first_range = [min(first_range[0], first), max(first_range[1], first)]
            second_range = [min(second_range[0], second), max(second_range[1], second)]
    return tuple(map(float, first_range)), tuple(map(float, second_range))


def highest_states(vref, low, high, second_gain, threshold, step=0.005, cycles=2000, tone=True):
    """Highest first state and highest second-state capacitor voltage, as state_ranges gives them."""
    first, second = state_ranges(vref, low, high, second_gain, threshold, step, cycles, tone)
    return first[1], second[1]


def first_crossing(t, v, level, after, direction):
    """First time after `after` at which v crosses level, rising for direction 1 and falling for
    -1, linearly interpolated."""
    t, v = trace(t, v, 2, "crossing")
    signed, target = direction * v, direction * level
    index = np.nonzero((t[1:] > after) & (signed[:-1] <= target) & (signed[1:] > target))[0]
    if index.size == 0:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:g} after {after:g}")
    i = index[0]
    return float(t[i] + (target - signed[i]) / (signed[i + 1] - signed[i]) * (t[i + 1] - t[i]))


def rising_crossing(t, v, level, after):
    return first_crossing(t, v, level, after, 1)


def falling_crossing(t, v, level, after):
    return first_crossing(t, v, level, after, -1)


# CALIBRATION

def bisection_result(trials):
    """Smallest passing code and the code the search must end at, from a bisection's trials.

    trials maps each code tried to whether it passed. The tried codes must pass monotonically, and
    the smallest passing code must be bracketed: it is 0, or the code below it was tried and failed.
    The search must end at the smallest passing code plus two, at most 31, and at 31 when no code
    passes, which needs code 31 tried and failed.
    """
    if not trials:
        raise MeasureError("bisection: no trials")
    if any(code not in range(32) for code in trials):
        raise MeasureError("bisection: a trial code is outside 0 to 31")
    passing = [code for code, passed in trials.items() if passed]
    failing = [code for code, passed in trials.items() if not passed]
    if passing and failing and min(passing) < max(failing):
        raise MeasureError(f"bisection: code {min(passing)} passes below failing code {max(failing)}")
    if not passing:
        if 31 not in failing:
            raise MeasureError("bisection: no code passes, but code 31 was not tried")
        return None, 31
    smallest = min(passing)
    if smallest > 0 and smallest - 1 not in failing:
        raise MeasureError(f"bisection: code {smallest - 1}, below the smallest passing code, was not tried")
    return smallest, min(smallest + 2, 31)


def sample_sweep(t, values, start, step, offset, count=32):
    """values read at start + k step + offset for k = 0 .. count - 1."""
    t, values = trace(t, values, 2, "sweep")
    times = start + step * np.arange(count) + offset
    if times[-1] > t[-1] or times[0] < t[0]:
        raise MeasureError(f"sweep: samples run from {times[0]:g} to {times[-1]:g}, the trace from {t[0]:g} to {t[-1]:g}")
    return np.interp(times, t, values)


def rising_edges(t, clock, threshold):
    """Times at which clock rises through threshold, linearly interpolated."""
    t, clock = trace(t, clock, 3, "clock")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("clock: time is not strictly increasing")
    index = np.nonzero((clock[:-1] < threshold) & (clock[1:] >= threshold))[0]
    return t[index] + (threshold - clock[index]) / (clock[index + 1] - clock[index]) * (t[index + 1] - t[index])


def arrivals(t, signal, reference, clock, start):
    """Time from the last rising clock edge to each change of signal, both read against reference.

    reference is half the supply at each point, so that the edges and the changes are taken at half
    the supply whatever the corner. Changes before start, or before the first edge after it, are
    left out. Returns the times of the changes and their delays after the edge.
    """
    t, signal = trace(t, signal, 3, "signal")
    reference = trace(t, reference, 3, "reference")[1]
    edges = rising_edges(t, trace(t, clock, 3, "clock")[1] - reference, 0.0)
    # a fall of the signal is a rise of its negative
    level = signal - reference
    changes = np.sort(np.concatenate([rising_edges(t, level, 0.0), rising_edges(t, -level, 0.0)]))
    edges = edges[edges > start]
    if edges.size == 0:
        raise MeasureError(f"arrival: no rising clock edge after {start:g}")
    changes = changes[changes > edges[0]]
    last = edges[np.searchsorted(edges, changes, side="right") - 1]
    return changes, changes - last


def sweep_trials(codes, passes, sweeping, trial, samples):
    """Pass or fail of each swept code, from values read at successive rising clock edges.

    A code is applied just after an edge and read on the next trial edges; like a search trial it
    passes when the comparator passed at each of the last samples of them. A trial cut short by the
    end of the run is left out. Returns {code: passed}.
    """
    if not 0 < samples <= trial:
        raise MeasureError(f"sweep: need 0 < samples <= trial, got {samples} and {trial}")
    results = {}
    index = 0
    count = len(codes)
    while index < count:
        if not sweeping[index]:
            index += 1
            continue
        code = codes[index]
        end = index
        while end < count and sweeping[end] and codes[end] == code:
            end += 1
        if end - index != trial:
            if end == count and end - index < trial:
                break  # the run ended inside this trial
            raise MeasureError(f"sweep: code {code} held for {end - index} edges, expected {trial}")
        if code in results:
            raise MeasureError(f"sweep: code {code} swept twice")
        if results and code != max(results) + 1:
            raise MeasureError(f"sweep: code {code} follows {max(results)}, expected consecutive codes")
        results[code] = all(passes[index + trial - samples:end])
        index = end
    if not results:
        raise MeasureError("sweep: no swept code found")
    return results


def window_result(results):
    """Smallest passing code of a sweep over consecutive codes, and whether it is bracketed.

    The smallest passing code is the lowest code from which every swept code passes. It is exact
    (bracketed) when the code below it was swept and failed, or when it is 0; when no code passes
    it is exact only if the sweep reached 31, and is then None. Otherwise the value returned is the
    nearest bound, the lowest swept code or the one above the highest.
    """
    low, high = min(results), max(results)
    if sorted(results) != list(range(low, high + 1)):
        raise MeasureError("sweep: swept codes are not consecutive")
    smallest = None
    for code in range(high, low - 1, -1):
        if not results[code]:
            break
        smallest = code
    if smallest is None:
        return (None, True) if high == 31 else (high + 1, False)
    return smallest, smallest > low or low == 0


# LEAK

def leak(states):
    """Leak 1 - p and offset per cycle from a state sampled once a cycle with no input:
    x[n+1] - x[n] = offset - (1 - p) x[n], fitted by least squares."""
    states = np.asarray(states, dtype=float)
    if states.size < 4 or not np.all(np.isfinite(states)):
        raise MeasureError("leak: need at least four finite samples")
    if np.ptp(states) < 1e-3:
        raise MeasureError("leak: the state hardly moves, there is no step to fit")
    change = np.diff(states)
    design = np.vstack([np.ones(states.size - 1), states[:-1]]).T
    (offset, slope), *_ = np.linalg.lstsq(design, change, rcond=None)
    return float(-slope), float(offset)


# FOLLOWER STEP

def settling(t, v, t_step, t_at, t_final, t_end=None, t_start=None):
    """Error and overshoot in percent of a step that starts at t_step.

    The step is taken from the value at t_start (t_step if not given) to the final value, the mean
    over t_final to t_end (the end of the trace if not given), and overshoot is looked for from
    t_start to t_end.
    """
    t, v = trace(t, v, 3, "settling")
    if t_end is not None:
        if not t_final < t_end <= t[-1]:
            raise MeasureError(f"settling: need t_final < t_end <= {t[-1]:g}")
        keep = t <= t_end
        t, v = t[keep], v[keep]
    if np.any(np.diff(t) <= 0):
        raise MeasureError("settling: time is not strictly increasing")
    if t_start is None:
        t_start = t_step
    if not t[0] <= t_start <= t_step < t_at <= t[-1]:
        raise MeasureError(f"settling: need {t[0]:g} <= t_start <= t_step < t_at <= {t[-1]:g}")
    if not t_step < t_final < t[-1]:
        raise MeasureError(f"settling: need t_step < t_final < {t[-1]:g}")

    window = t >= t_final
    if np.count_nonzero(window) < 2:
        raise MeasureError("settling: fewer than two samples after t_final")
    tail_t, tail_v = t[window], v[window]
    final = np.sum(0.5 * (tail_v[1:] + tail_v[:-1]) * np.diff(tail_t)) / (tail_t[-1] - tail_t[0])
    start = np.interp(t_start, t, v)
    step = final - start
    if abs(step) < SMALLEST_STEP:
        raise MeasureError(f"settling: step of {step:.3g} V is too small to measure")
    drift = np.ptp(tail_v)
    if drift > SETTLED_FRACTION * abs(step):
        raise MeasureError(f"settling: still moving by {100 * drift / abs(step):.3g} % of the step "
                           f"after t_final, hold the phase longer")

    error = 100 * abs(np.interp(t_at, t, v) - final) / abs(step)
    beyond = np.max((v[t >= t_start] - final) * np.sign(step))
    overshoot = 100 * max(0.0, beyond) / abs(step)
    return {"error_pct": float(error), "overshoot_pct": float(overshoot)}


# FOLLOWER HEADROOM

def saturation_edge(vin, vout, vmid):
    """Highest vin above vmid at which dvout/dvin stays within 1 % of its value at vmid."""
    vin, vout = trace(vin, vout, 5, "headroom")
    steps = np.diff(vin)
    if np.all(steps < 0):
        vin, vout = vin[::-1], vout[::-1]
    elif not np.all(steps > 0):
        raise MeasureError("headroom: sweep is not monotonic")
    if not vin[1] <= vmid <= vin[-2]:
        raise MeasureError(f"headroom: vmid {vmid:g} is not inside the sweep {vin[0]:g} to {vin[-1]:g}")

    gain = np.gradient(vout, vin)
    reference = np.interp(vmid, vin, gain)
    if reference <= 0:
        raise MeasureError(f"headroom: gain {reference:g} at vmid is not positive")
    outside = np.abs(gain - reference) > GAIN_BAND * reference
    leaving = np.nonzero((vin > vmid) & outside)[0]
    if leaving.size == 0:
        raise MeasureError(f"headroom: gain stays within the band up to {vin[-1]:g}, extend the sweep")

    # interpolate the band crossing
    last = leaving[0]
    if vin[last - 1] > vmid:
        x0, g0 = vin[last - 1], gain[last - 1]
    else:
        x0, g0 = vmid, reference
    bound = reference * (1 + GAIN_BAND * np.sign(gain[last] - reference))
    return float(x0 + (bound - g0) / (gain[last] - g0) * (vin[last] - x0))


# CALIBRATED CODES

def calibrated_code(path, corner):
    """Bias code that the calibration ends at at a corner, from a table of corner and code."""
    with open(path) as table:
        codes = {row["corner"]: int(row["code"]) for row in csv.DictReader(line for line in table if not line.startswith("#"))}
    if corner not in codes:
        raise MeasureError(f"{path} has no code for the corner {corner!r}")
    return codes[corner]


# NETLISTS

def subcircuits(text):
    """Subcircuit name -> (ports, instances) of a SPICE netlist, each instance (name, nodes, model).

    Only X instances are kept, since the kit's devices are subcircuits too. ngspice keeps the first
    definition of a name, and so does this.
    """
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].split("$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist: continuation line before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = [word for word in line.lower().split() if "=" not in word and word != "params:"]
        if not words:
            continue
        if words[0] == ".subckt":
            if len(words) < 2 or current is not None:
                raise MeasureError(f"netlist: unexpected {line!r}")
            current = (words[1], words[2:], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError("netlist: .ends without .subckt")
            found.setdefault(current[0], current[1:])
            current = None
        elif current is not None and words[0].startswith("x"):
            if len(words) < 3:
                raise MeasureError(f"netlist: instance without nodes: {line!r}")
            current[2].append((words[0], words[1:-1], words[-1]))
    if current is not None:
        raise MeasureError(f"netlist: subcircuit {current[0]} has no .ends")
    return found


def flatten(circuits, cell):
    """Leaf instances of cell as (path, nodes, model). Inner nodes and paths join names with dots."""
    if cell not in circuits:
        raise MeasureError(f"netlist: no subcircuit {cell}")
    leaves = []

    def expand(name, mapping, prefix):
        for instance, nodes, model in circuits[name][1]:
            named = [mapping.get(node, prefix + node) for node in nodes]
            if model not in circuits:
                leaves.append((prefix + instance, named, model))
                continue
            ports = circuits[model][0]
            if len(ports) != len(named):
                raise MeasureError(f"netlist: {prefix + instance} has {len(named)} nodes, {model} has {len(ports)} ports")
            if prefix.count(".") > 20:
                raise MeasureError(f"netlist: {model} contains itself")
            expand(model, dict(zip(ports, named)), prefix + instance + ".")

    ports = circuits[cell][0]
    expand(cell, {port: port for port in ports}, "")
    return leaves


def source_fingers(text, cell, supply="vdd", source_bias="vbp", cascode_bias="vbc", device="sg13_lv_pmos",
                   resistor="rppd"):
    """Path of every finger of the cascoded current source in cell, in either orientation.

    The source fingers have their gate on the line that a resistor feeds from the port source_bias,
    one end on supply and the other on the tail, which the cascode fingers (gate on the line fed
    from cascode_bias) share.
    """
    leaves = flatten(subcircuits(text), cell)

    def line(port):
        ends = [node for _, nodes, model in leaves if model == resistor and port in nodes[:2]
                for node in nodes[:2] if node != port]
        if len(ends) != 1:
            raise MeasureError(f"netlist: {len(ends)} resistors from {port} in {cell}, expected one")
        return ends[0]

    source_gate, cascode_gate = line(source_bias), line(cascode_bias)
    devices = [(path, nodes) for path, nodes, model in leaves if model == device and len(nodes) >= 3]
    hanging = {nodes[0] if nodes[2] == supply else nodes[2] for _, nodes in devices
               if nodes[1] == source_gate and supply in (nodes[0], nodes[2])}
    cascoded = {node for _, nodes in devices if nodes[1] == cascode_gate for node in (nodes[0], nodes[2])}
    tails = hanging & cascoded
    if len(tails) != 1:
        raise MeasureError(f"netlist: {len(tails)} nodes join the source and the cascode in {cell}, expected one")
    tail = tails.pop()
    return [path for path, nodes in devices if nodes[1] == source_gate and {nodes[0], nodes[2]} == {tail, supply}]


# COMMAND LINE

def run_density(args):
    if args.cycles < 1 or args.skip < 0:
        raise MeasureError("cycles must be positive and skip not negative")
    if (args.bits is None) == (args.wave is None):
        raise MeasureError("give either --bits or --wave")
    if args.bits is not None:
        bits = read_bits(args.bits, args.cycles, args.skip)
    else:
        names, time, vectors = read_wrdata(args.wave)
        found = sample_bits(time, *(select(args.wave, names, vectors, key) for key in ("bit", "clk", "done")),
                            args.threshold)
        if len(found) < args.skip + args.cycles:
            raise MeasureError(f"{args.wave}: {len(found)} cycles after done, need {args.skip + args.cycles}")
        bits = found[args.skip:args.skip + args.cycles]
    error = density_error(bits, args.u, args.vref, args.skip)
    ideal = ideal_loop(args.u, args.vref, args.skip + args.cycles)[args.skip:]
    return [("density_error", abs(error)),
            ("density", ones_density(bits)),
            ("ideal_density", ones_density(ideal))]


def held_steps(t, phase, marker, threshold):
    """(marker edge, rise, fall) of the phase pulse that follows each rising edge of the marker."""
    steps = []
    for edge in rising_edges(t, marker, threshold):
        rise = rising_crossing(t, phase, threshold, edge)
        steps.append((edge, rise, falling_crossing(t, phase, threshold, rise)))
    if not steps:
        raise MeasureError("settling: the marker never rises, there is no step")
    return steps


def selected_bit(t, select_one, select_zero, rise, end, threshold):
    """Bit that the reference selection holds over a phase, 1 when select_one is high.

    Exactly one of the two selections must be high from the phase's rising edge to `end`, so a
    selection that comes late or changes inside the phase is refused.
    """
    inside = (t >= rise) & (t <= end)
    one = np.concatenate([[np.interp(rise, t, select_one)], select_one[inside]]) > threshold
    zero = np.concatenate([[np.interp(rise, t, select_zero)], select_zero[inside]]) > threshold
    if np.all(one) and not np.any(zero):
        return 1
    if np.all(zero) and not np.any(one):
        return 0
    raise MeasureError(f"settling: the reference selection is not one steady bit from {rise:g} to {end:g}")


def run_settling(args):
    names, time, vectors = read_wrdata(args.wave)
    if args.marker is None:
        if None in (args.t_step, args.t_at, args.t_final):
            raise MeasureError("give --t-step, --t-at and --t-final, or --marker")
        result = settling(time, select(args.wave, names, vectors, args.column), args.t_step, args.t_at,
                          args.t_final)
        return [(args.prefix + "error_pct", result["error_pct"]),
                (args.prefix + "overshoot_pct", result["overshoot_pct"])]

    if None in (args.phase, args.delay, args.final_span) or args.t_step is not None:
        raise MeasureError("--marker needs --phase, --delay and --final-span, and no --t-step")
    if args.final_guard < 0 or args.final_span <= 0 or args.delay <= 0:
        raise MeasureError("--delay and --final-span must be positive and --final-guard not negative")
    if args.bits is not None and args.cover_bits is not None:
        raise MeasureError("give --bits or --cover-bits, not both")
    wanted = args.bits if args.bits is not None else args.cover_bits
    if (args.select is None) != (wanted is None):
        raise MeasureError("give --select together with --bits or --cover-bits")
    output = select(args.wave, names, vectors, args.column)
    steps = held_steps(time, select(args.wave, names, vectors, args.phase),
                       select(args.wave, names, vectors, args.marker), args.threshold)
    if args.bits is not None and len(args.bits) != len(steps):
        raise MeasureError(f"settling: {len(steps)} steps found, --bits names {len(args.bits)}")

    figures, errors, overshoots, judged_bits = [], [], [], []
    for number, (edge, rise, fall) in enumerate(steps, start=1):
        # the final-value window closes just before the held phase ends, at every corner
        t_end = fall - args.final_guard
        t_final = t_end - args.final_span
        if t_final <= rise + args.delay:
            raise MeasureError(f"settling: step {number} holds its phase {1e9 * (fall - rise):.3g} ns, "
                               f"too short for the final window after the time judged")
        # the step starts from the output at the marker edge, which the bench places in the reset
        # phase, because the reference selection can start the transfer before the phase rises
        step_mv = 1000 * abs(np.interp(t_final, time, output) - np.interp(edge, time, output))
        label = f"{args.prefix}{number}_"
        if wanted is not None:
            bit = selected_bit(time, *(select(args.wave, names, vectors, key) for key in args.select), rise, t_end,
                               args.threshold)
            if args.bits is not None and bit != args.bits[number - 1]:
                raise MeasureError(f"settling: step {number} ran with the bit at {bit}, expected {args.bits[number - 1]}")
            figures.append((label + "bit", bit))
        figures.append((label + "step_mv", step_mv))
        if step_mv < 1000 * args.min_step:
            if not args.skip_small:
                raise MeasureError(f"settling: step {number} is {step_mv:.3g} mV, below --min-step")
            figures.append((label + "skipped", 1))
            continue
        result = settling(time, output, rise, rise + args.delay, t_final, t_end, edge)
        figures += [(label + "hold_ns", 1e9 * (fall - rise)),
                    (label + "error_pct", result["error_pct"]), (label + "overshoot_pct", result["overshoot_pct"])]
        errors.append(result["error_pct"])
        overshoots.append(result["overshoot_pct"])
        if wanted is not None:
            judged_bits.append(bit)
    if not errors:
        raise MeasureError("settling: every step is below --min-step")
    missing = sorted(set(wanted or ()) - set(judged_bits))
    if missing:
        raise MeasureError(f"settling: no step of at least --min-step ran with the bit at {' or '.join(map(str, missing))}")
    return figures + [(args.prefix + "error_pct", worst(errors, "max")),
                      (args.prefix + "overshoot_pct", worst(overshoots, "max"))]


def run_headroom(args):
    names, scale, vectors = read_wrdata(args.wave)
    if args.gate is None:
        outputs = [select(args.wave, names, vectors, key) for key in args.column] if args.column else vectors
        margins = [1000 * (saturation_edge(scale, output, args.vmid) - args.state_max) for output in outputs]
        return [("margin_mv", worst(margins, "min"))]
    # followers in the circuit: gate and output vectors in pairs, first follower then second, each
    # against the middle and the top of its own state range in the ideal loop
    if len(args.gate) != 2 or len(args.column or []) != 2:
        raise MeasureError("--gate and --column need the first follower's vector, then the second's")
    if args.second_gain is None or args.threshold is None:
        raise MeasureError("--gate needs the second integrator's --second-gain and the comparator's --threshold")
    ranges = list(state_ranges(args.vref, args.low, args.high, args.second_gain, args.threshold,
                               first_gain=args.first_gain, first_state_gain=args.first_state_gain))
    ramp = scale >= args.ramp_from
    if np.count_nonzero(ramp) < 5:
        raise MeasureError(f"{args.wave}: fewer than five points after {args.ramp_from:g} s")
    pairs = [(select(args.wave, names, vectors, gate)[ramp], select(args.wave, names, vectors, output)[ramp])
             for gate, output in zip(args.gate, args.column)]

    # the replica's state as its comparator strobes it while calibrating, against the first follower's copy
    if len({args.replica is None, args.calibrating is None, args.strobe is None}) != 1:
        raise MeasureError("--replica, --calibrating and --strobe go together")
    if args.replica is not None:
        before = np.searchsorted(scale, rising_edges(scale, select(args.wave, names, vectors, args.strobe),
                                                     args.logic_threshold), side="right") - 1
        calibrating = select(args.wave, names, vectors, args.calibrating)[before] > args.logic_threshold
        before = before[calibrating & (before >= 0) & ~ramp[before]]
        if before.size < 5:
            raise MeasureError(f"{args.wave}: fewer than five strobes while {args.calibrating} is high before the ramp")
        replica = select(args.wave, names, vectors, args.replica)[before]
        ranges.append((float(replica.min()), float(replica.max())))
        pairs.append(pairs[0])

    margins = []
    for (gate, output), (lowest, highest) in zip(pairs, ranges):
        margins.append(1000 * (saturation_edge(gate, output, (lowest + highest) / 2) - highest))
    figures = [(f"margin_{index}_mv", margin) for index, margin in enumerate(margins[:2], start=1)]
    if args.replica is not None:
        figures.append(("margin_replica_mv", margins[2]))
        figures.append(("replica_highest_mv", 1000 * ranges[2][1]))
    return figures + [("margin_mv", worst(margins, "min"))]


def run_sweep(args):
    names, time, vectors = read_wrdata(args.wave)
    vector = {key: select(args.wave, names, vectors, key)
              for key in ("clock", "pass", "done", "fail", "sweeping", "code", "result")}
    done = vector["done"] > args.threshold
    if not done[-1]:
        raise MeasureError(f"{args.wave}: done is low at the end, calibration did not end")
    # each signal as it stood just before the edge, the way a flip-flop reads it
    before = np.searchsorted(time, rising_edges(time, vector["clock"], args.threshold), side="right") - 1
    at_edges = {key: values[before] for key, values in vector.items()}
    for key in ("code", "result"):
        if np.any(np.abs(at_edges[key] - np.round(at_edges[key])) > 1e-6) or np.any(at_edges[key] < 0) \
                or np.any(at_edges[key] > 31):
            raise MeasureError(f"{args.wave}: {key} is not a code from 0 to 31 at every clock edge")
    results = sweep_trials(np.round(at_edges["code"]).astype(int), at_edges["pass"] > args.threshold,
                           at_edges["sweeping"] > args.threshold, args.trial, args.samples)
    smallest, bracketed = window_result(results)
    result = int(round(vector["result"][-1]))
    expected = 31 if smallest is None else min(smallest + 2, 31)
    failed = vector["fail"][-1] > args.threshold
    monotonic = all(results[code] <= results[code + 1] for code in range(min(results), max(results)))
    return [("smallest_passing_code", -1 if smallest is None else smallest), ("expected_code", expected),
            ("final_code", result), ("code_error", abs(result - expected)),
            ("sweep_bracketed", int(bracketed)), ("sweep_low", min(results)), ("sweep_high", max(results)),
            ("cal_fail", int(failed)), ("cal_fail_expected", int(smallest is None)),
            ("sweep_monotonic", int(monotonic))]


def run_arrival(args):
    names, time, vectors = read_wrdata(args.wave)
    signal, clock, supply, release = (select(args.wave, names, vectors, key)
                                      for key in (args.signal, args.clock, args.supply, args.release))
    start = rising_crossing(time, release - supply / 2, 0.0, time[0])
    changes, delays = arrivals(time, signal, supply / 2, clock, start)
    if delays.size == 0:
        # nothing changed, so nothing arrived outside the window; the count says so, and the rows
        # of the run judge a stuck input themselves
        return [(args.prefix + "changes", 0)]
    earliest, latest = args.window
    outside = np.nonzero((delays < earliest) | (delays > latest))[0]
    if outside.size:
        i = outside[np.argmax(np.abs(delays[outside] - (earliest + latest) / 2))]
        raise MeasureError(f"{args.wave}: {args.signal} changes {delays[i] * 1e9:.3f} ns after the rising clock edge at "
                           f"{changes[i]:.6g} s, outside the input delay window of {earliest * 1e9:g} to "
                           f"{latest * 1e9:g} ns ({outside.size} of {delays.size} changes outside)")
    return [(args.prefix + "changes", delays.size), (args.prefix + "earliest_ns", 1e9 * delays.min()),
            (args.prefix + "latest_ns", 1e9 * delays.max())]


def run_leak(args):
    names, time, vectors = read_wrdata(args.wave)
    states = sample_sweep(time, select(args.wave, names, vectors, args.column), args.start, args.period, 0.0, args.cycles)
    loss, offset = leak(states)
    return [(args.prefix + "leak_pct", 100 * loss), (args.prefix + "offset_mv", 1000 * offset)]


def run_codesweep(args):
    folder = Path(args.folder)
    trials = {}
    for path in sorted(folder.glob("trial_*")):
        code = path.name.split("_", 1)[1]
        if not code.isdigit():
            raise MeasureError(f"{path}: not a trial file of one code")
        names, time, vectors = read_wrdata(path)
        trials[int(code)] = bool(np.interp(args.read_at, time, select(path, names, vectors, "pass")) > args.threshold)
    smallest, expected = bisection_result(trials)

    path = folder / f"step_{expected}"
    if sorted(folder.glob("step_*")) != [path]:
        raise MeasureError(f"{folder}: expected one step file, step_{expected}")
    names, time, vectors = read_wrdata(path)
    if smallest is not None and not np.interp(args.read_at, time, select(path, names, vectors, "pass")) > args.threshold:
        raise MeasureError(f"{path}: code {expected} fails above the smallest passing code {smallest}")
    phase = select(path, names, vectors, "p2")
    rise = rising_crossing(time, phase, args.threshold, args.after)
    t_end = falling_crossing(time, phase, args.threshold, rise) - args.final_guard
    if t_end - args.final_span <= rise + args.delay:
        raise MeasureError(f"{path}: the held phase is too short for the final window after the time judged")
    result = settling(time, select(path, names, vectors, "first"), rise, rise + args.delay,
                      t_end - args.final_span, t_end)
    figures = [(f"pass_{code}", int(passed)) for code, passed in sorted(trials.items())]
    return figures + [("trials", len(trials)), ("smallest_passing_code", -1 if smallest is None else smallest),
                      ("expected_code", expected), ("error_at_result_pct", result["error_pct"]),
                      ("overshoot_at_result_pct", result["overshoot_pct"])]


def run_states(args):
    first, second = state_ranges(args.vref, args.low, args.high, args.second_gain, args.threshold,
                                 first_gain=args.first_gain, first_state_gain=args.first_state_gain)
    return [("first_state_min", first[0]), ("first_state_max", first[1]),
            ("second_state_min", second[0]), ("second_state_max", second[1])]


def recovery_cycles(bits, target, window, tolerance):
    """First cycle from which every window of the given length has a ones-density within tolerance of target.

    The windows slide one cycle at a time up to the end of the record, so a loop that drifts off
    again later does not count as recovered.
    """
    bits = list(bits)
    if window < 1 or len(bits) < window:
        raise MeasureError(f"recovery: {len(bits)} bits, need at least one window of {window}")
    target, tolerance = exact(target), exact(tolerance)
    off = [abs(Fraction(sum(bits[start:start + window]), window) - target) > tolerance
           for start in range(len(bits) - window + 1)]
    if off[-1]:
        raise MeasureError(f"recovery: the last window of {window} cycles is still off by more than {tolerance}")
    last_off = max((start for start, bad in enumerate(off) if bad), default=-1)
    return last_off + 1


def run_recovery(args):
    names, time, vectors = read_wrdata(args.wave)
    t, bit, clock, done = time, *(select(args.wave, names, vectors, key) for key in ("bit", "clk", "done"))
    after_done = sample_bits(t, bit, clock, done, args.threshold)
    edges = edges_after_done(t, clock, done, args.threshold)
    if t[-1] <= args.switch or edges.size == 0 or edges[0] > args.switch:
        raise MeasureError(f"recovery: the switch at {args.switch:g} s is not inside the record after calibration")
    bits = [value for value, edge in zip(after_done, edges) if edge > args.switch]
    cycles = recovery_cycles(bits, exact(args.u) / exact(args.vref), args.window, args.tolerance)
    return [("recovery_cycles", cycles), ("cycles_after_switch", len(bits)),
            ("final_density", ones_density(bits[-args.window:]))]


def parser():
    main = argparse.ArgumentParser(description="Figures from modulator testbench output.")
    commands = main.add_subparsers(dest="command", required=True)

    density = commands.add_parser("density", help="ones-density against the ideal loop")
    density.add_argument("--bits", help="file with one bit per line")
    density.add_argument("--wave", help="wrdata file with the vectors bit, clk and done, named in its header")
    density.add_argument("--threshold", type=float, default=0.6, help="logic threshold of --wave in V")
    density.add_argument("--u", required=True, help="input in V")
    density.add_argument("--vref", required=True, help="reference in V")
    density.add_argument("--cycles", required=True, type=int)
    density.add_argument("--skip", type=int, default=0, help="leading cycles dropped from both")
    density.set_defaults(run=run_density)

    step = commands.add_parser("settling", help="follower step error and overshoot")
    step.add_argument("--wave", required=True, help="wrdata file")
    step.add_argument("--column", required=True, help="vector name, or position from 0")
    step.add_argument("--t-step", type=float)
    step.add_argument("--t-at", type=float)
    step.add_argument("--t-final", type=float)
    step.add_argument("--marker", help="vector whose every rising edge, in a reset phase, starts one step; "
                      "the phase under test rises next")
    step.add_argument("--phase", help="vector of the held phase, which starts the step when it rises")
    step.add_argument("--delay", type=float, help="from the step to the time judged, in s")
    step.add_argument("--final-span", type=float, help="length of the final-value window, in s")
    step.add_argument("--final-guard", type=float, default=0.0,
                      help="from the end of the final-value window to the fall of the held phase, in s")
    step.add_argument("--min-step", type=float, default=0.0, help="smallest step accepted, in V")
    step.add_argument("--select", nargs=2, help="reference selection vectors, for the bit at 1 then at 0")
    step.add_argument("--bits", nargs="+", type=int, choices=(0, 1), help="bit expected at each step")
    step.add_argument("--cover-bits", nargs="+", type=int, choices=(0, 1),
                      help="bits that the judged steps must include, each at least once, in any order")
    step.add_argument("--skip-small", action="store_true",
                      help="leave out a step below --min-step instead of failing; one at least must remain")
    step.add_argument("--threshold", type=float, default=0.6, help="logic threshold of the phase, marker and selection in V")
    step.add_argument("--prefix", default="")
    step.set_defaults(run=run_settling)

    headroom = commands.add_parser("headroom", help="follower saturation edge against the highest state")
    headroom.add_argument("--wave", required=True, help="wrdata file of a DC sweep, gate voltage as scale")
    headroom.add_argument("--vmid", type=float)
    headroom.add_argument("--state-max", type=float)
    headroom.add_argument("--column", nargs="+", help="output vectors, all of them if omitted")
    headroom.add_argument("--gate", nargs="+", help="gate vectors of a transient ramp, one per --column")
    headroom.add_argument("--vref", type=float, default=0.3, help="with --gate: reference of the ideal loop")
    headroom.add_argument("--low", type=float, default=0.025, help="with --gate: lowest input of the range")
    headroom.add_argument("--high", type=float, default=0.275, help="with --gate: highest input of the range")
    headroom.add_argument("--second-gain", type=float, help="with --gate: gain of each branch of the second integrator")
    headroom.add_argument("--threshold", type=float, help="with --gate: loop comparator threshold on the second state (V)")
    headroom.add_argument("--first-gain", type=float, default=0.5, help="with --gate: first integrator's input and reference gain")
    headroom.add_argument("--first-state-gain", type=float,
                          help="with --gate: second integrator's gain from the first state, --second-gain if omitted")
    headroom.add_argument("--from", dest="ramp_from", type=float, default=-np.inf,
                          help="with --gate: the ramp starts at this time in s; earlier points are left out of it")
    headroom.add_argument("--replica", help="with --gate: the replica's gate vector, judged against the first follower's copy")
    headroom.add_argument("--calibrating", help="with --replica: vector that is high while the replica runs")
    headroom.add_argument("--strobe", help="with --replica: the replica's comparator clock, read just before each rise")
    headroom.add_argument("--logic-threshold", type=float, default=0.6, help="of --calibrating, in V")
    headroom.set_defaults(run=run_headroom)

    sweep = commands.add_parser("sweep", help="final code of the search against a sweep on the same circuit")
    sweep.add_argument("--wave", required=True,
                       help="wrdata file with clock, pass, done, fail, sweeping, code and result")
    sweep.add_argument("--trial", type=int, default=8, help="clock edges each swept code is held")
    sweep.add_argument("--samples", type=int, default=4, help="last edges of a trial at which it must pass")
    sweep.add_argument("--threshold", type=float, default=0.6)
    sweep.set_defaults(run=run_sweep)

    arrival = commands.add_parser("arrival", help="delay of a logic input's changes after the rising clock edge")
    arrival.add_argument("--wave", required=True, help="wrdata file with the input, the clock, the supply and the release")
    arrival.add_argument("--signal", required=True)
    arrival.add_argument("--clock", required=True)
    arrival.add_argument("--supply", required=True, help="supply vector; edges and changes are read at its half")
    arrival.add_argument("--release", required=True, help="reset vector; changes before its release are left out")
    arrival.add_argument("--window", required=True, type=float, nargs=2, metavar=("EARLIEST", "LATEST"),
                         help="input delay window in s; a change outside it fails")
    arrival.add_argument("--prefix", default="")
    arrival.set_defaults(run=run_arrival)

    decay = commands.add_parser("leak", help="leak and offset per cycle of a state left alone")
    decay.add_argument("--wave", required=True)
    decay.add_argument("--column", required=True)
    decay.add_argument("--start", required=True, type=float, help="time of the first sample")
    decay.add_argument("--period", required=True, type=float)
    decay.add_argument("--cycles", required=True, type=int)
    decay.add_argument("--prefix", default="")
    decay.set_defaults(run=run_leak)

    codes = commands.add_parser("codesweep", help="first follower error at the code a bisection on the replica gives")
    codes.add_argument("--folder", required=True, help="folder of the files trial_CODE and step_CODE")
    codes.add_argument("--read-at", required=True, type=float, help="time the replica result is read")
    codes.add_argument("--after", required=True, type=float, help="p2 rises after this time in the step cycle")
    codes.add_argument("--delay", type=float, default=2.2e-9)
    codes.add_argument("--final-span", type=float, default=1e-9)
    codes.add_argument("--final-guard", type=float, default=1.5e-9,
                       help="from the end of the final-value window to the fall of p2, in s")
    codes.add_argument("--threshold", type=float, default=0.6)
    codes.set_defaults(run=run_codesweep)

    recover = commands.add_parser("recovery", help="cycles after an input switch until the ones-density settles")
    recover.add_argument("--wave", required=True, help="wrdata file with the vectors bit, clk and done")
    recover.add_argument("--u", required=True, help="input after the switch in V")
    recover.add_argument("--vref", required=True, help="reference in V")
    recover.add_argument("--switch", required=True, type=float, help="time of the input switch in s")
    recover.add_argument("--window", required=True, type=int, help="cycles in each density window")
    recover.add_argument("--tolerance", type=float, default=0.02, help="largest density error of a settled window")
    recover.add_argument("--threshold", type=float, default=0.6, help="logic threshold in V")
    recover.set_defaults(run=run_recovery)

    states = commands.add_parser("states", help="highest ideal-loop states over an input range")
    states.add_argument("--vref", type=float, default=0.3)
    states.add_argument("--low", type=float, default=0.025)
    states.add_argument("--high", type=float, default=0.275)
    states.add_argument("--second-gain", type=float, required=True, help="gain of each branch of the second integrator")
    states.add_argument("--threshold", type=float, required=True, help="loop comparator threshold on the second state (V)")
    states.add_argument("--first-gain", type=float, default=0.5, help="first integrator's input and reference gain")
    states.add_argument("--first-state-gain", type=float, help="second integrator's gain from the first state")
    states.set_defaults(run=run_states)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
    except (MeasureError, ValueError, ZeroDivisionError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

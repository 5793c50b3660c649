#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gmid  # noqa: E402

BOLTZMANN = 1.380649e-23
CORNERS = ("typical", "slow", "fast", "cold")
KELVIN = {"typical": 298.15, "slow": 398.15, "fast": 233.15, "cold": 233.15}
OSR = 100

# JUNCTIONS OF SG13_LV_NMOS
# Zero-bias values and grading of sg13g2_moslv_parm.lib, with the corner factor on every
# component from cornerMOSlv.lib. The temperature dependence of the built-in voltage is left out.
JUNCTION = {"bottom": (0.97636e-3, 0.70829, 0.31309), "sti": (2.5279e-11, 0.79368, 0.27362),
            "gate": (3e-11, 2.0, 0.5424)}  # F/m2 or F/m, V, grading
JUNCTION_FACTOR = {"typical": 1.0, "slow": 1.08, "fast": 0.92, "cold": 1.08}
PLATE_VOLTAGE = 0.1  # middle of the state range

# OVERLAPS
# Operating points of a 1/0.13 um sg13_lv_nmos held off with 0.1 V on its drain (cgdol 0.60 fF at
# typical, 0.59 fF at cold) and of the 120/0.2 um follower device (cgdol 58 fF at both).
SWITCH_OVERLAP = 0.60e-15  # F per um of switch width, to its own gate line
FOLLOWER_OVERLAP = 58e-15 / 120  # F per um of follower width, gate to drain tap

# THE TWO INTEGRATORS AS DRAWN
# Capacitors in farads; "island" is the branch capacitance on the island in the transfer phase.
INTEGRATORS = {
    "first": {"netlist": "first_integrator", "C": 0.667e-12, "Cu": 1e-12, "island": 2e-12,
              "gain": 0.5, "moving": ("x", "gate", "out", "tap", "xfol_shift", "y"),
              "alternatives": ("sel_a", "sel_b")},
    "second": {"netlist": "second_integrator", "C": 0.5e-12, "Cu": 0.375e-12, "island": 0.375e-12,
               "gain": 0.125, "moving": ("x", "gate", "out", "drain", "xfol_shift", "y"),
               "alternatives": ()},
}
FOLLOWER_GAIN = 0.994  # DC sweep of one follower at mid-range, 0.993 to 0.996 over the corners
TAP_GAIN = 0.93  # drain tap against the output, 0.92 to 0.95


# NETLIST

NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    found = NUMBER.match(text)
    if not found or found.group(2).lower() not in SCALE:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def parse(path):
    """Wire capacitors, MIM units and transistors of one extracted subcircuit."""
    wires, units, devices = [], [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0].startswith("Cw"):
            wires.append((fields[1], fields[2], number(fields[3])))
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        if "cap_cmim" in fields:
            units.append((fields[1], fields[2], number(values["w"]) * number(values["l"])))
        elif any(model in fields for model in ("sg13_lv_nmos", "sg13_lv_pmos")):
            model = "sg13_lv_nmos" if "sg13_lv_nmos" in fields else "sg13_lv_pmos"
            device = {"d": fields[1], "g": fields[2], "s": fields[3], "model": model}
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                device[key] = number(values[key])
            device["m"] = int(values.get("m", "1"))
            devices.append(device)
    if not wires or not units or not devices:
        raise ValueError(f"{path} holds no extracted wires, units or devices")
    return wires, units, devices


def junction(area, perimeter, width, corner, voltage=PLATE_VOLTAGE):
    """Drain or source junction capacitance of one sg13_lv_nmos terminal at a reverse bias."""
    total = 0.0
    for size, (zero_bias, built_in, grading) in zip(
            (area, max(perimeter - width, 0.0), width), JUNCTION.values()):
        total += zero_bias * size * (1 + voltage / built_in) ** -grading
    return total * JUNCTION_FACTOR[corner]


# LEAK TERMS

PORTS = {"x", "y", "gate", "out", "vss", "vdd", "vin", "vref", "tap", "zero"}


def switches(devices):
    return [device for device in devices if device["model"] == "sg13_lv_nmos" and device["l"] < 0.14e-6]


def plates(devices, units, node):
    """Plate nodes that a switch joins to node, grouped by the switch's gate signal."""
    terminals = {name for a, b, _ in units for name in (a, b)} - PORTS
    groups = {}
    for device in switches(devices):
        for one, other in (("d", "s"), ("s", "d")):
            if device[one] == node and device[other] in terminals:
                groups.setdefault(device["g"], set()).add(device[other])
    return groups


def node_switches(devices, node, corner):
    total = 0.0
    for device in switches(devices):
        for side in ("d", "s"):
            if device[side] == node and device["d"] != device["s"]:
                total += device["m"] * (junction(device["a" + side], device["p" + side], device["w"], corner)
                                        + SWITCH_OVERLAP * device["w"] * 1e6)
    return total


def leak_terms(name, corner, netlists=ROOT / "build" / "layout"):
    design = INTEGRATORS[name]
    wires, units, devices = parse(Path(netlists) / f"{design['netlist']}.extracted.spice")
    state_groups = plates(devices, units, "x")
    island_groups = plates(devices, units, "y")

    # Only one of the first integrator's reference pairs joins in a cycle: count the larger.
    def chosen(groups):
        selected = set()
        for gate, nodes in groups.items():
            if gate not in design["alternatives"]:
                selected |= nodes
        options = [groups[gate] for gate in design["alternatives"] if gate in groups]
        if options:
            selected |= max(options, key=lambda nodes: sum(c for a, b, c in wires if a in nodes or b in nodes))
        return selected

    state = chosen(state_groups)
    island = chosen(island_groups) | {"y"}
    moving = set(design["moving"]) | state | island
    share = design["island"] / (design["Cu"] + design["island"])

    def to_fixed(nodes):
        return sum(c for a, b, c in wires if (a in nodes) != (b in nodes) and not {a, b} <= moving
                   and (a in nodes or b in nodes))

    def coupling(group, others):
        return sum(c for a, b, c in wires if (a in group and b in others) or (b in group and a in others))

    cgs = follower_cgs(name, corner)
    terms = [
        ("state-side plates and wires", to_fixed(state), 1.0),
        ("state-side switches", sum(node_switches(devices, node, corner) for node in state), 1.0),
        ("island plates and wires", to_fixed(island), share),
        ("island switches", sum(node_switches(devices, node, corner) for node in island), share),
        ("gate node wires", to_fixed({"gate"}), 1.0),
        ("gate switches", node_switches(devices, "gate", corner), 1.0),
        ("state to gate coupling", coupling({"x"}, {"gate"}), 1.0),
        ("state to island coupling", coupling({"x"}, island), share),
        ("gate to drain tap, wires and Cgd", coupling({"gate"}, {"tap", "drain"})
         + FOLLOWER_OVERLAP * FOLLOWERS[name] * 1e6, 1 - TAP_GAIN),
        ("(Cs + Cgs)(1 - A)", (design["Cu"] * design["island"] / (design["Cu"] + design["island"]) + cgs)
         * (1 - FOLLOWER_GAIN), 1.0),
    ]
    return [(label, value, weight, value * weight / design["C"]) for label, value, weight in terms]


def branch_strays(name, corner, netlists=ROOT / "build" / "layout"):
    """Stray to fixed nodes of each plate group, by the gate signal of its switch to x or y."""
    design = INTEGRATORS[name]
    wires, units, devices = parse(Path(netlists) / f"{design['netlist']}.extracted.spice")
    groups = {("x", gate): nodes for gate, nodes in plates(devices, units, "x").items()}
    groups.update({("y", gate): nodes for gate, nodes in plates(devices, units, "y").items()})
    moving = set(design["moving"])
    result = {}
    for key, nodes in groups.items():
        wire = sum(c for a, b, c in wires if (a in nodes) != (b in nodes) and (a in nodes or b in nodes)
                   and not ({a, b} - nodes) <= moving)
        result[key] = wire + sum(node_switches(devices, node, corner) for node in nodes)
    return result


# FOLLOWERS

FOLLOWERS = {"first": 120e-6, "second": 60e-6}  # width of xm1 and of the current source


def follower_point(name, corner, current):
    """gm, Cgg and the current source's gm of a follower at its current, from the gm/ID tables."""
    width = FOLLOWERS[name]
    density = current / width * 1e-6  # A/um
    rows = {}
    for length in (0.2, 0.3):
        table = gmid.load(str(gmid.TABLES / f"sg13_lv_pmos_{corner}.csv"))[length]
        column = gmid.NUMERIC.index("id_w_a_per_um")
        order = np.argsort(table[:, column])
        row = [np.interp(density, table[order, column], table[order, index]) for index in range(len(gmid.NUMERIC))]
        rows[length] = dict(zip(gmid.NUMERIC, row))
    gm = rows[0.2]["gm_id_per_v"] * current
    return {"gm": gm, "cgg": gm / (2 * math.pi * rows[0.2]["ft_hz"]), "vgs": rows[0.2]["vgs_v"],
            "gm_id": rows[0.2]["gm_id_per_v"], "source_gm": rows[0.3]["gm_id_per_v"] * current}


CURRENTS = {}  # (name, corner) -> follower current in A, from a simulation
DEFAULT_CURRENTS = {"first": 360e-6, "second": 180e-6}


def follower_cgs(name, corner):
    # Cgs here holds every gate capacitance but the drain overlap, because the n-well and the
    # source both sit on the output.
    current = CURRENTS.get((name, corner), DEFAULT_CURRENTS[name])
    return follower_point(name, corner, current)["cgg"] - FOLLOWER_OVERLAP * FOLLOWERS[name] * 1e6


# TRANSFER

def network(C, Cs, Cgs, Cp, Rs, gm):
    """Capacitance and conductance matrices of the state x, gate g and output o in the transfer."""
    capacitance = np.array([[C + Cs, 0.0, -Cs], [0.0, Cgs, -Cgs], [-Cs, -Cgs, Cs + Cgs + Cp]])
    conductance = np.array([[1 / Rs, -1 / Rs, 0.0], [-1 / Rs, 1 / Rs, 0.0], [0.0, -gm, gm]])
    return capacitance, conductance


def step(C, Cs, Cgs, Cp, Rs, gm, times):
    """Output against its final value when the gate switch joins a reset gate and output to x."""
    capacitance, conductance = network(C, Cs, Cgs, Cp, Rs, gm)
    system = -np.linalg.solve(capacitance, conductance)
    values, vectors = np.linalg.eig(system)
    start = np.array([1.0, 0.0, 0.0])
    weights = np.linalg.solve(vectors, start)
    still = np.abs(values) < 1e-3 * np.max(np.abs(values))
    final = np.real(vectors[2] @ (weights * still))
    moving = np.real((vectors[2] * weights * ~still) @ np.exp(np.outer(values * ~still, times)))
    return (final + moving) / final, values[~still]


def transfer(C, Cs, Cgs, Cp, Rs, gm, at=2.2e-9):
    times = np.linspace(0, 10e-9, 20001)
    response, poles = step(C, Cs, Cgs, Cp, Rs, gm, times)
    overshoot = max(0.0, float(np.max(response) - 1))
    error = float(abs(np.interp(at, times, response) - 1))
    complex_poles = poles[np.abs(poles.imag) > 1e-6 * np.abs(poles)]
    if len(complex_poles):
        pole = complex_poles[0]
        damping = float(-pole.real / abs(pole))
        resonance = float(abs(pole) / (2 * math.pi))
    else:
        damping, resonance = 1.0, 0.0
    slowest = float(1 / np.min(np.abs(poles.real)))  # s
    return {"overshoot": overshoot, "error": error, "damping": damping, "resonance_hz": resonance,
            "slowest_s": slowest}


# NOISE

def lyapunov(system, input_vector, intensity):
    size = len(system)
    identity = np.eye(size)
    operator = np.kron(identity, system) + np.kron(system, identity)
    source = intensity * np.outer(input_vector, input_vector)
    return np.linalg.solve(operator, -source.reshape(-1)).reshape(size, size)


def follower_state_noise(C, Cs, Cgs, Cp, Rs, gm, source_gm, kelvin, gamma=1.0, node=0):
    """Variance of x (or of another node) from the follower's and its source's channel noise."""
    capacitance, conductance = network(C, Cs, Cgs, Cp, Rs, gm)
    # A small conductance on x removes the floating network's conserved charge, which the output
    # noise does not excite, so that the Lyapunov equation has a solution.
    conductance = conductance + np.diag([gm * 1e-9, 0.0, 0.0])
    system = -np.linalg.solve(capacitance, conductance)
    column = np.linalg.solve(capacitance, np.array([0.0, 0.0, 1.0]))
    one_sided = 4 * BOLTZMANN * kelvin * gamma * (gm + source_gm)
    return float(lyapunov(system, column, one_sided / 2)[node, node])


def follower_reset_noise(Cload, Cgs, Rs, gm, source_gm, kelvin, gamma=1.0):
    """Output variance of the follower with its gate grounded through Rs, on Cu with y grounded."""
    # A very large C stands in for ground on x, and no island couples it to the output.
    return follower_state_noise(1e-6, 0.0, Cgs, Cload, Rs, gm, source_gm, kelvin, gamma, node=2)


def second_shaping(first_pole, first_gain=0.5, tap_ratio=0.93, osr=OSR, points=1024):
    """Rms over the band of the transfer from the second integrator's input to the modulator's.

    The input reaches the second integrator through the first one as well, with the first gain,
    the tap gain and the first pole, so the second integrator's own noise is divided by that path.
    """
    frequency = (np.arange(points) + 0.5) / points * 0.5 / osr  # cycles per clock
    leak = 1 - first_pole * np.exp(-2j * np.pi * frequency)
    return float(np.sqrt(np.mean(np.abs(leak / (first_gain * tap_ratio + leak)) ** 2)))


# KT/C
# Charges sampled on each node when its switch opens, and their weight on x in the transfer.

def ktc_first(kelvin, C=0.667e-12, Cu=1e-12, C1=1e-12, C2=1e-12):
    """Input-referred rms of every kT/C sampling of the first integrator, per cycle."""
    kt = BOLTZMANN * kelvin
    total = Cu + C1 + C2
    gain = Cu * C1 / (C * total)
    island_p1 = Cu + C1  # the reference branch is off the island in p1
    series = C1 * Cu / (C1 + Cu)
    cs = Cu * (C1 + C2) / total
    return {
        # p1a opens first: the island's charge, less the part the input plate takes with it
        "island reset, p1a": math.sqrt(kt * island_p1) * abs((C1 + C2) / total - C1 / island_p1) / C / gain,
        # p1 opens with the island floating: the input plate's charge enters x whole
        "input plate, p1": math.sqrt(kt * series) / C / gain,
        "reference branch, p1": math.sqrt(kt / C2),
        "state, end of p2": math.sqrt(kt / (C + cs)) / gain,
    }


def ktc_second(kelvin, C=0.5e-12, Cu=0.375e-12, branch=0.125e-12):
    """The same for the second integrator, referred to its own input (gain 0.125)."""
    kt = BOLTZMANN * kelvin
    total = Cu + 3 * branch
    gain = Cu * branch / (C * total)
    island_p2 = Cu + branch  # only the input branch's bottom plate is on the island in p2
    series = branch * Cu / (branch + Cu)
    cs = Cu * 3 * branch / total
    return {
        "island reset, p2a": math.sqrt(kt * island_p2) * abs(3 * branch / total - branch / island_p2) / C / gain,
        "input plate, p2": math.sqrt(kt * series) / C / gain,
        "first-state branch, p2": math.sqrt(kt / branch),
        "reference branch, p2": math.sqrt(kt / branch),
        "state, end of p1": math.sqrt(kt / (C + cs)) / gain,
    }


def follower_noise(name, corner, current, Rs_transfer, Rs_reset, gamma=1.0):
    """Input-referred rms of the follower and its source, reset sample and transfer sample."""
    design = INTEGRATORS[name]
    point = follower_point(name, corner, current)
    kelvin = KELVIN[corner]
    cgs = follower_cgs_at(name, point)
    Cs = design["Cu"] * design["island"] / (design["Cu"] + design["island"])
    load = LOADS[name]
    variance = follower_state_noise(design["C"], Cs, cgs, load, Rs_transfer, point["gm"], point["source_gm"],
                                    kelvin, gamma)
    reset = follower_reset_noise(design["Cu"] + load, cgs, Rs_reset, point["gm"], point["source_gm"], kelvin, gamma)
    island_gain = design["island"] / (design["Cu"] + design["island"])
    branch_gain = design["gain"] * design["C"] / design["Cu"]  # branch's share of the island
    return {"transfer": math.sqrt(variance) / design["gain"],
            "reset": math.sqrt(reset) * island_gain / branch_gain}


# Output n-well, cascode drain, level shifter gate and wires, half of it for the half-size second
# follower, which also drives the loop comparator's input (about 0.06 pF at scale 0.2).
LOADS = {"first": 0.12e-12, "second": 0.12e-12}


def follower_cgs_at(name, point):
    return point["cgg"] - FOLLOWER_OVERLAP * FOLLOWERS[name] * 1e6


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description="Leak, gain, transfer and noise terms of the integrators.")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "layout")
    parser.add_argument("--current", nargs=3, action="append", default=[], metavar=("NAME", "CORNER", "AMPS"),
                        help="follower current at a corner, from a simulation")
    parser.add_argument("--switch", nargs=4, action="append", default=[],
                        metavar=("NAME", "CORNER", "TRANSFER_OHM", "RESET_OHM"), help="gate switch resistances")
    args = parser.parse_args()
    for name, corner, amps in args.current:
        CURRENTS[(name, corner)] = float(amps)
    switch = {(name, corner): (float(transfer_ohm), float(reset_ohm))
              for name, corner, transfer_ohm, reset_ohm in args.switch}

    for name in INTEGRATORS:
        print(f"LEAK, {name} integrator (fF, weight, % of C)")
        for corner in CORNERS:
            terms = leak_terms(name, corner, args.netlists)
            print(f"  {corner}: total {100 * sum(term[3] for term in terms):.2f} %")
            for label, value, weight, fraction in terms:
                print(f"    {label:34s} {value * 1e15:7.2f} {weight:5.3f} {100 * fraction:6.2f}")
        print(f"BRANCH STRAYS, {name} integrator (fF, typical and cold)")
        for key, value in branch_strays(name, "typical", args.netlists).items():
            print(f"    {key[0]} {key[1]:6s} {value * 1e15:6.2f} {branch_strays(name, 'cold', args.netlists)[key] * 1e15:6.2f}")

    for (name, corner), current in sorted(CURRENTS.items()):
        point = follower_point(name, corner, current)
        design = INTEGRATORS[name]
        print(f"FOLLOWER {name} {corner}: {current * 1e6:.0f} uA, gm {point['gm'] * 1e3:.2f} mS, "
              f"gm/ID {point['gm_id']:.1f}, Cgg {point['cgg'] * 1e15:.0f} fF, |Vgs| {point['vgs']:.3f} V, "
              f"source gm {point['source_gm'] / point['gm']:.2f} of gm")
        if (name, corner) not in switch:
            continue
        transfer_ohm, reset_ohm = switch[(name, corner)]
        Cs = design["Cu"] * design["island"] / (design["Cu"] + design["island"])
        cgs = follower_cgs_at(name, point)
        for label, ohm in (("as drawn", transfer_ohm), ("gm Rs = 2", 2 / point["gm"]), ("gm Rs = 1", 1 / point["gm"])):
            result = transfer(design["C"], Cs, cgs, LOADS[name], ohm, point["gm"])
            print(f"    transfer {label:9s} Rs {ohm:6.0f} ohm, gm Rs {point['gm'] * ohm:4.2f}: overshoot "
                  f"{100 * result['overshoot']:5.2f} %, error at 2.2 ns {100 * result['error']:.4f} %, damping "
                  f"{result['damping']:.2f} at {result['resonance_hz'] / 1e9:.2f} GHz, slowest {result['slowest_s'] * 1e12:.0f} ps")
        noise = follower_noise(name, corner, current, transfer_ohm, reset_ohm)
        print(f"    follower noise, input-referred: transfer {noise['transfer'] * 1e6:.0f} uV, reset "
              f"{noise['reset'] * 1e6:.0f} uV, both {math.hypot(*noise.values()) * 1e6:.0f} uV")

    for corner in CORNERS:
        for name, terms in (("first", ktc_first(KELVIN[corner])), ("second", ktc_second(KELVIN[corner]))):
            listed = ", ".join(f"{label} {value * 1e6:.0f}" for label, value in terms.items())
            total = math.sqrt(sum(value ** 2 for value in terms.values()))
            print(f"KT/C {name} {corner} (uV): {listed}; all {total * 1e6:.0f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Fits the loop model to block runs at the corner, runs it, and checks it against the transistors.

Figures, all from the model with the fitted parameters unless stated:
  sndr_db        2^16 cycles, -6 dBFS tone at an odd bin near 250 kHz, Hann window, band of 1 MHz
                 (bins 2 to 327), tone bins +-3 around it, DC and its neighbour left out
  noise_uvrms    in-band, input-referred; an estimate from the followers' .noise and kT/C of the
                 sampling capacitors, not a transient noise run
  density_delta  200-cycle ones-density at 150 mV, model against the whole modulator at the same
                 corner with the calibrated code of benches/calibrated_codes.csv
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# This script's own folder leaves the path, because the script's name would shadow the model package.
sys.path = [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]
import measure  # noqa: E402
from decks import FAILED, DeckError, figure, simulate, start, write_deck  # noqa: E402
from model import modulator  # noqa: E402

BOLTZMANN = 1.380649e-23
VREF = 0.3
FIT_CYCLES = 40
HELD_CYCLES = 4
TCLOCK = 1e-6
PERIOD = 5e-9
SEED = 7
DENSITY_INPUT = 0.15
DENSITY_CYCLES = 200
SNDR_CYCLES = 2 ** 16

# DRAWN CAPACITORS
# Each role is the sum of the cap_cmim units of the schematic that join its two nodes; the input
# branch comes first among the branches.
CMIM_PF_PER_UM2 = 1.5e-3
FIRST_ROLES = {"C": ("x", "vss"), "Cu": ("y", "out"), "input": ("a1[lr]", "y"), "reference": ("a2a[lr]", "b2a[lr]")}
SECOND_ROLES = {"C": ("x", "vss"), "Cu": ("y", "out"), "input": ("a3[lr]", "y"), "first_state": ("a1[lr]", "b1[lr]"),
                "reference": ("a2[lr]", "b2[lr]")}

# COMPARATOR ESTIMATES
# The nominal run has no mismatch, so the loop comparator's offset is zero; its noise is an
# estimate of kT/C on the latch's internal nodes (about 10 fF at scale 0.2), not a simulation.
COMPARATOR_OFFSET = 0.0
COMPARATOR_NOISE = 0.6e-3


# A deck that fails is reported as the bench's own faults are.
BenchError = DeckError


def micrometres(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(u?)", text)
    if not match:
        raise BenchError(f"cap_cmim size {text!r} is not a plain number of micrometres")
    return float(match[1]) * (1 if match[2] else 1e6)


def drawn_capacitors(path, cell, roles):
    """Capacitance in pF of each role in a cell of a schematic, from its cap_cmim units."""
    inside, found = False, {role: 0.0 for role in roles}
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) >= 4 and words[0].lower().startswith("x") and words[3] == "cap_cmim":
            sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            nodes = words[1:3]
            for role, pattern in roles.items():
                if any(re.fullmatch(pattern[0], a) and re.fullmatch(pattern[1], b) for a, b in (nodes, nodes[::-1])):
                    found[role] += micrometres(sizes["w"]) * micrometres(sizes["l"]) * CMIM_PF_PER_UM2
    missing = [role for role, value in found.items() if value == 0]
    if not inside or missing:
        raise BenchError(f"{path}: no cap_cmim of {', '.join(missing) or 'any role'} in {cell}")
    return found


# STIMULUS OF THE INTEGRATOR RUN

def fit_stimulus():
    """Inputs and bits of the integrator run, drawn apart from each other so that the fit can tell
    the input's gain from the reference's. The leaks keep both states within their swing."""
    rng = np.random.default_rng(SEED)
    u = rng.uniform(0.02, 0.28, FIT_CYCLES)
    bits = rng.integers(0, 2, FIT_CYCLES)
    return u, bits


def pwl(times, values):
    points = [(0.0, values[0])]
    for when, value in zip(times, values):
        points += [(when, points[-1][1]), (when + 50e-12, value)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def integrator_stimulus(u, bits, vdd):
    """Cycle n starts at the clock edge TCLOCK + (HELD_CYCLES + n) PERIOD. Its bit is set 1 ns after
    that edge, while p2d is low. Its input is set 3.3 ns after the edge before, between the end of
    p1 and the end of p2 at every corner, so the first integrator takes u[n] in cycle n and the
    second takes u[n + 1]."""
    edges = TCLOCK + (HELD_CYCLES + np.arange(FIT_CYCLES)) * PERIOD
    levels = np.asarray(bits, dtype=float) * vdd
    return "\n".join([
        f"vinsource insource 0 {pwl(edges - PERIOD + 3.3e-9, u)}",
        f"vq q 0 {pwl(edges + 1e-9, levels)}",
        f"vqb qb 0 {pwl(edges + 1e-9, vdd - levels)}",
    ]) + "\n"


def phase_ends(t, phase, vdd):
    high = phase > vdd / 2
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    return t[falls] + (vdd / 2 - phase[falls]) / (phase[falls + 1] - phase[falls]) * (t[falls + 1] - t[falls])


def sampled_states(path, vdd):
    """For every fitted cycle, 30 ps before the phases fall: the input at the end of p1 (first
    integrator's sample), x1 and the input at the end of the following p2, and x2 at the end of the
    p1 after that, when the second integrator has taken them in."""
    names, t, vectors = measure.read_wrdata(path)
    first, second, vin, p1, p2 = (measure.select(path, names, vectors, key)
                                  for key in ("first", "second", "vin", "p1", "p2"))
    edges = TCLOCK + (HELD_CYCLES + np.arange(FIT_CYCLES)) * PERIOD
    p2_ends, p1_ends = phase_ends(t, p2, vdd), phase_ends(t, p1, vdd)
    x1, x2, u1, u2 = [], [], [], []
    for edge in edges:
        sample = lambda when, v: float(np.interp(when - 30e-12, t, v))
        transfer = p2_ends[(p2_ends > edge + PERIOD / 2) & (p2_ends < edge + 1.5 * PERIOD)]
        if transfer.size != 1:
            raise BenchError(f"{path}: no single end of p2 in the cycle at {edge:.4g} s")
        before = p1_ends[(p1_ends > transfer[0] - PERIOD) & (p1_ends < transfer[0])]
        after = p1_ends[(p1_ends > transfer[0]) & (p1_ends < transfer[0] + PERIOD)]
        if before.size != 1 or after.size != 1:
            raise BenchError(f"{path}: no single end of p1 around the cycle at {edge:.4g} s")
        u1.append(sample(before[0], vin))
        x1.append(sample(transfer[0], first))
        u2.append(sample(transfer[0], vin))
        x2.append(sample(after[0], second))
    return np.array(x1), np.array(x2), np.array(u1), np.array(u2)


# FITS

def fit_integrators(u, bits, x1, x2, u1, u2):
    """Least squares of each sampled state on the previous one, its square and cube, the input, the
    bit and a constant, and for the second state also the new first state. The input is the source's
    level, so the switches' kick on the input node joins the offset. The levels seen at vin where the
    branches sample must be those intended, or the stimulus missed a phase."""
    second_u = np.concatenate((u[1:], u[-1:]))
    for seen, meant, branch in ((u1, u, "first"), (u2, second_u, "second")):
        if np.max(np.abs(seen - meant)) > 0.05:
            raise BenchError(f"the {branch} integrator's input samples are more than 50 mV off the stimulus")
    previous1 = np.concatenate(([0.0], x1[:-1]))
    previous2 = np.concatenate(([0.0], x2[:-1]))
    feedback = VREF * np.asarray(bits, dtype=float)
    one = np.ones_like(u)

    rows1 = np.column_stack([previous1, previous1 ** 2, previous1 ** 3, u, -feedback, one])
    c1, residual1 = solve(rows1, x1, "first state")
    rows2 = np.column_stack([previous2, previous2 ** 2, previous2 ** 3, x1, second_u, -feedback, one])
    c2, residual2 = solve(rows2, x2, "second state")
    first = {"pole": c1[0], "bend": [c1[1], c1[2]], "gain_input": c1[3], "gain_reference": c1[4],
             "offset": c1[5], "fit_rms_v": residual1}
    second = {"pole": c2[0], "bend": [c2[1], c2[2]], "gain_tap": c2[3], "gain_input": c2[4],
              "gain_reference": c2[5], "offset": c2[6], "fit_rms_v": residual2}
    return first, second


def solve(rows, target, what):
    # Skip the first cycles, which still carry the hold's release.
    rows, target = rows[2:], target[2:]
    coefficients, _, rank, _ = np.linalg.lstsq(rows, target, rcond=None)
    if rank < rows.shape[1]:
        raise BenchError(f"{what}: fit is singular")
    residual = float(np.sqrt(np.mean((rows @ coefficients - target) ** 2)))
    return [float(value) for value in coefficients], residual


def fit_follower(gate, output, low, high):
    """Cubic of a follower's output against its gate over the state swing from low to high."""
    inside = (gate >= low - 1e-9) & (gate <= high + 1e-9)
    if inside.sum() < 8:
        raise BenchError(f"follower transfer: {inside.sum()} points between {low} and {high} V")
    return [float(value) for value in np.polynomial.polynomial.polyfit(gate[inside], output[inside], 3)]


def threshold_state(gate, second, threshold_output):
    """The second state at which the second follower's output equals the threshold follower's."""
    if not (second.min() < threshold_output < second.max()):
        raise BenchError("threshold follower's output lies outside the second follower's sweep")
    order = np.argsort(second)
    return float(np.interp(threshold_output, second[order], gate[order]))


# PARAMETERS

def parameters_from(runs, temperature):
    kt = BOLTZMANN * (273.15 + temperature)
    first_fit, second_fit = runs["fit"]
    first_caps = drawn_capacitors(ROOT / "spice/first_integrator.sp", "first_integrator", FIRST_ROLES)
    second_caps = drawn_capacitors(ROOT / "spice/second_integrator.sp", "second_integrator", SECOND_ROLES)

    # Cs / C of each island: the island's series capacitance against the state
    def share(caps):
        branches = sum(value for role, value in caps.items() if role not in ("C", "Cu"))
        return caps["Cu"] * branches / (caps["Cu"] + branches) / caps["C"]

    first_share, second_share = share(first_caps), share(second_caps)

    # Static bend from the DC sweep, scaled by the island's share; the rest of the fitted bend is
    # the transfer's dynamic part, mostly incomplete settling.
    def static(cubic, share):
        slope = cubic[1]
        return [share * cubic[2] / slope, share * cubic[3] / slope]

    first_static = static(runs["first_cubic"], first_share)
    second_static = static(runs["second_cubic"], second_share)

    # kT/C, twice for each branch (its sampling and its transfer), referred to the input branch
    # through the ratio of the branch to it, and once for C through the fitted input gain
    def ktc(caps, gain):
        pf = 1e-12
        branches = [value for role, value in caps.items() if role not in ("C", "Cu")]
        return np.sqrt(sum(2 * kt * value * pf / (caps["input"] * pf) ** 2 for value in branches)
                       + kt / (caps["C"] * pf) / gain ** 2)

    first_ktc = ktc(first_caps, first_fit["gain_input"])
    second_ktc = ktc(second_caps, second_fit["gain_input"])
    # The follower's noise is sampled at the end of reset and of transfer and reaches the state
    # through the island's share.
    first_follower = np.sqrt(2) * runs["first_noise"] * first_share / first_fit["gain_input"]
    second_follower = np.sqrt(2) * runs["second_noise"] * second_share / second_fit["gain_input"]

    def integrator(fit, bend_static, ktc, follower):
        record = {key: fit[key] for key in ("gain_input", "gain_reference", "pole", "offset")}
        record["transfer"] = bend_static
        record["dynamic"] = [total - part for total, part in zip(fit["bend"], bend_static)]
        record["ktc_input_v"] = float(ktc)
        record["follower_noise_v"] = float(follower)
        record["fit_rms_v"] = fit["fit_rms_v"]
        return record

    parameters = {
        "loop": {"vref": VREF, "fs": 1 / PERIOD},
        "first": integrator(first_fit, first_static, first_ktc, first_follower),
        "second": integrator(second_fit, second_static, second_ktc, second_follower),
        "comparator": {"threshold": runs["threshold"], "offset": COMPARATOR_OFFSET, "noise_v": COMPARATOR_NOISE},
        "follower": {"tap_gain": runs["tap_gain"], "first_cubic": runs["first_cubic"],
                     "second_cubic": runs["second_cubic"], "vbp": runs["vbp"], "vbc": runs["vbc"]},
    }
    parameters["second"]["gain_tap"] = second_fit["gain_tap"]
    return modulator.check(parameters)


# BLOCK RUNS

def block_runs(folder, header, netlist, code, vdd):
    u, bits = fit_stimulus()
    (folder / "stimulus.inc").write_text(integrator_stimulus(u, bits, vdd))
    deck = write_deck("benches/model_integrators.sp", folder, "model_integrators.sp", header, netlist,
                      {"code": code})
    log = simulate(deck, folder, "model_integrators.log")
    vbp, vbc = figure(log, "vbp", "model_integrators.log"), figure(log, "vbc", "model_integrators.log")
    x1, x2, u1, u2 = sampled_states(folder / "states.txt", vdd)
    fit = fit_integrators(u, bits, x1, x2, u1, u2)

    (folder / "stimulus.inc").write_text(f".param vbp={vbp:.6g} vbc={vbc:.6g}\n")
    deck = write_deck("benches/model_follower.sp", folder, "model_follower.sp", header, netlist, {})
    log = simulate(deck, folder, "model_follower.log")
    names, gate, vectors = measure.read_wrdata(folder / "transfer.txt")
    first, tap, second = (measure.select("transfer.txt", names, vectors, key) for key in ("first", "tap", "second"))
    first_cubic = fit_follower(gate, first, -0.15, 0.25)
    second_cubic = fit_follower(gate, second, -0.2, 0.2)
    tap_cubic = fit_follower(gate, tap, -0.15, 0.25)
    return {
        "fit": fit, "states": (x1.tolist(), x2.tolist()),
        "first_cubic": first_cubic, "second_cubic": second_cubic, "tap_gain": tap_cubic[1] / first_cubic[1],
        "threshold": threshold_state(gate, second, figure(log, "threshold_output", "model_follower.log")),
        "first_noise": figure(log, "first_noise", "model_follower.log"),
        "second_noise": figure(log, "second_noise", "model_follower.log"),
        "vbp": vbp, "vbc": vbc,
    }


# TRANSISTOR DENSITY

def transistor_density(folder):
    names, t, vectors = measure.read_wrdata(folder / "bits.txt")
    found = measure.sample_bits(t, *(measure.select("bits.txt", names, vectors, key) for key in ("bit", "clk", "done")),
                                float(os.environ["SIGNOFF_VDD"]) / 2)
    if len(found) < DENSITY_CYCLES:
        raise BenchError(f"bits.txt: {len(found)} cycles after done, need {DENSITY_CYCLES}")
    return measure.ones_density(found[:DENSITY_CYCLES])


def main():
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    try:
        code = measure.calibrated_code(ROOT / "benches/calibrated_codes.csv", corner)
        deck = write_deck("benches/density_fixed_code.sp", folder, "model_density.sp", header, netlist,
                          {"u": DENSITY_INPUT, "code": code})
        modulator_run, modulator_log = start(deck, folder, "model_density.log")
        try:
            runs = block_runs(folder, header, netlist, code, vdd)
        except BaseException:
            modulator_run.kill()
            raise
        parameters = parameters_from(runs, temperature)
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

        signal, signal_bin = modulator.tone(SNDR_CYCLES, -6.0, VREF)
        bits = modulator.run(parameters, signal)
        sndr = modulator.sndr(bits, signal_bin, VREF)
        noise = modulator.noise_estimate(parameters)
        model_density = modulator.density(parameters, DENSITY_INPUT, DENSITY_CYCLES)

        modulator_run.wait()
        modulator_log.close()
        log = (folder / "model_density.log").read_text()
        if modulator_run.returncode or FAILED.search(log):
            raise BenchError("ngspice failed on model_density.sp; see model_density.log")
        circuit_density = transistor_density(folder)
    except (BenchError, measure.MeasureError, modulator.ParameterError, OSError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")

    for section in ("first", "second"):
        record = parameters[section]
        print(f"{section}: pole {record['pole']:.4f}, gains {record['gain_input']:.4f} input, "
              f"{record['gain_reference']:.4f} reference, offset {record['offset'] * 1e3:.2f} mV, "
              f"fit rms {record['fit_rms_v'] * 1e3:.2f} mV")
    print(f"code = {code}")
    print(f"model_density = {model_density:.6g}")
    print(f"transistor_density = {circuit_density:.6g}")
    print(f"sndr_db = {sndr:.6g}")
    print(f"noise_uvrms = {noise * 1e6:.6g}")
    print(f"density_delta = {abs(model_density - circuit_density):.6g}")


if __name__ == "__main__":
    main()

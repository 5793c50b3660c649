import io
import math
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from types import SimpleNamespace

import numpy as np

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def first_order(t, t_step, start, final, tau):
    v = np.full_like(t, start)
    after = t >= t_step
    v[after] = final + (start - final) * np.exp(-(t[after] - t_step) / tau)
    return v


def second_order(t, t_step, start, final, zeta, omega):
    v = np.full_like(t, start)
    after = t >= t_step
    damped = omega * math.sqrt(1 - zeta ** 2)
    x = t[after] - t_step
    response = 1 - np.exp(-zeta * omega * x) / math.sqrt(1 - zeta ** 2) * np.sin(damped * x + math.acos(zeta))
    v[after] = start + (final - start) * response
    return v


def follower(vin, knee, gain=0.98, curvature=0.5, offset=0.45):
    # constant gain below the knee, falling by 2 * curvature per volt above it
    excess = np.clip(vin - knee, 0, None)
    return offset + gain * vin - curvature * excess ** 2


def run_main(args):
    """measure.main on args, with its exit status, its printed figures and its error text."""
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = measure.main([str(arg) for arg in args])
    figures = dict(line.split(" = ") for line in output.getvalue().splitlines())
    return status, {key: float(value) for key, value in figures.items()}, errors.getvalue()


def write_wrdata(path, scale, vectors, names=None, scale_name="time"):
    lines = []
    if names:
        lines.append(" ".join(f"{scale_name} {name}" for name in names))
    for row in range(len(scale)):
        lines.append(" ".join(f"{scale[row]:.10e} {vector[row]:.10e}" for vector in vectors))
    Path(path).write_text("\n".join(lines) + "\n")


class Worst(unittest.TestCase):
    def test_min_either_order(self):
        self.assertEqual(measure.worst([3.0, -1.5], "min"), -1.5)
        self.assertEqual(measure.worst([-1.5, 3.0], "min"), -1.5)

    def test_max_either_order(self):
        self.assertEqual(measure.worst([0.2, 0.7], "max"), 0.7)
        self.assertEqual(measure.worst([0.7, 0.2], "max"), 0.7)

    def test_bad_input(self):
        for values, sense in (([], "min"), ([1.0, float("nan")], "min"), ([1.0], "worst")):
            with self.assertRaises(MeasureError):
                measure.worst(values, sense)


class IdealLoop(unittest.TestCase):
    def test_first_bits_at_half_scale(self):
        # hand-worked from zero states, input fed forward: the period 1100 from the start
        self.assertEqual(measure.ideal_loop(0.15, 0.3, 12), [1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0])

    def test_first_bits_at_quarter_scale(self):
        self.assertEqual(measure.ideal_loop(0.075, 0.3, 8), [1, 0, 0, 0, 1, 0, 0, 0])

    def test_states(self):
        bits, states = measure.ideal_loop(0.15, 0.3, 4, states=True)
        expected = [(0.075, 0.1125), (0.0, 0.0375), (-0.075, -0.075), (0.0, 0.0)]
        for (y1, y2), (e1, e2) in zip(states, expected):
            self.assertAlmostEqual(y1, e1, places=12)
            self.assertAlmostEqual(y2, e2, places=12)

    def test_half_scale_density(self):
        bits = measure.ideal_loop(0.15, 0.3, 204)
        self.assertEqual(measure.ones_density(bits[4:]), 0.5)
        self.assertEqual(measure.ones_density(bits[:200]), 0.5)

    def test_window_start_matters(self):
        bits = measure.ideal_loop(0.1, 0.3, 204)
        self.assertEqual(measure.ones_density(bits[:200]), 0.335)
        self.assertEqual(measure.ones_density(bits[4:]), 0.33)

    def test_quarter_scale_density(self):
        bits = measure.ideal_loop(0.075, 0.3, 200)
        self.assertAlmostEqual(measure.ones_density(bits), 0.25, delta=0.01)

    def test_zero_input_never_fires(self):
        self.assertEqual(sum(measure.ideal_loop(0.0, 0.3, 50)), 0)


class DensityError(unittest.TestCase):
    def test_ideal_bits_match(self):
        bits = measure.ideal_loop(0.075, 0.3, 200)
        self.assertEqual(measure.density_error(bits, 0.075, 0.3), 0.0)

    def test_sign(self):
        self.assertAlmostEqual(measure.density_error([1] * 200, 0.075, 0.3), 0.75, places=12)
        self.assertAlmostEqual(measure.density_error([0] * 200, 0.075, 0.3), -0.25, places=12)

    def test_skip_drops_the_same_cycles(self):
        window = measure.ideal_loop(0.1, 0.3, 204)[4:]
        self.assertEqual(measure.density_error(window, 0.1, 0.3, skip=4), 0.0)
        self.assertAlmostEqual(measure.density_error(window, 0.1, 0.3, skip=0), -0.005, places=12)

    def test_bad_bits(self):
        for bits in ([], [0, 2, 1]):
            with self.assertRaises(MeasureError):
                measure.density_error(bits, 0.15, 0.3)


class Settling(unittest.TestCase):
    t = np.linspace(0, 8e-9, 8001)

    def test_first_order_rising(self):
        v = first_order(self.t, 1e-9, 0.40, 0.55, 0.3e-9)
        result = measure.settling(self.t, v, 1e-9, 3.2e-9, 6e-9)
        self.assertAlmostEqual(result["error_pct"], 100 * math.exp(-2.2 / 0.3), delta=1e-3)
        self.assertLess(result["overshoot_pct"], 1e-4)

    def test_first_order_falling(self):
        v = first_order(self.t, 1e-9, 0.55, 0.40, 0.3e-9)
        result = measure.settling(self.t, v, 1e-9, 3.2e-9, 6e-9)
        self.assertAlmostEqual(result["error_pct"], 100 * math.exp(-2.2 / 0.3), delta=1e-3)
        self.assertLess(result["overshoot_pct"], 1e-4)

    def test_error_depends_on_t_at(self):
        v = first_order(self.t, 1e-9, 0.40, 0.55, 0.3e-9)
        result = measure.settling(self.t, v, 1e-9, 1.6e-9, 6e-9)
        self.assertAlmostEqual(result["error_pct"], 100 * math.exp(-2.0), delta=1e-2)

    def test_underdamped_overshoot(self):
        zeta, omega = 0.5, 1e10
        expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
        for start, final in ((0.40, 0.55), (0.55, 0.40)):
            v = second_order(self.t, 1e-9, start, final, zeta, omega)
            result = measure.settling(self.t, v, 1e-9, 3.2e-9, 6e-9)
            self.assertAlmostEqual(result["overshoot_pct"], expected, delta=0.05)
            at = second_order(np.array([3.2e-9]), 1e-9, start, final, zeta, omega)[0]
            self.assertAlmostEqual(result["error_pct"], 100 * abs(at - final) / 0.15, delta=1e-3)

    def test_refuses_unsettled_tail(self):
        v = first_order(self.t, 1e-9, 0.40, 0.55, 1e-9)
        with self.assertRaises(MeasureError):
            measure.settling(self.t, v, 1e-9, 3.2e-9, 6e-9)

    def test_refuses_bad_times(self):
        v = first_order(self.t, 1e-9, 0.40, 0.55, 0.3e-9)
        for times in ((1e-9, 9e-9, 6e-9), (3.2e-9, 1e-9, 6e-9), (1e-9, 3.2e-9, 8e-9)):
            with self.assertRaises(MeasureError):
                measure.settling(self.t, v, *times)

    def test_window_ends_before_the_next_phase(self):
        # a second step after 7 ns must not enter the final value when the window ends at 7 ns
        v = first_order(self.t, 1e-9, 0.40, 0.55, 0.3e-9) + np.where(self.t > 7e-9, 0.1, 0.0)
        result = measure.settling(self.t, v, 1e-9, 3.2e-9, 6e-9, t_end=7e-9)
        self.assertAlmostEqual(result["error_pct"], 100 * math.exp(-2.2 / 0.3), delta=1e-3)
        with self.assertRaises(MeasureError):
            measure.settling(self.t, v, 1e-9, 3.2e-9, 6e-9)

    def test_refuses_flat_trace(self):
        with self.assertRaises(MeasureError):
            measure.settling(self.t, np.full_like(self.t, 0.4), 1e-9, 3.2e-9, 6e-9)


class SaturationEdge(unittest.TestCase):
    vin = np.linspace(0.0, 0.6, 601)

    def test_known_knee(self):
        # the gain falls 1 % (0.0098) at 0.0098 V above the knee
        edge = measure.saturation_edge(self.vin, follower(self.vin, 0.40), 0.15)
        self.assertAlmostEqual(edge, 0.4098, delta=2e-4)

    def test_descending_sweep(self):
        edge = measure.saturation_edge(self.vin[::-1], follower(self.vin, 0.40)[::-1], 0.15)
        self.assertAlmostEqual(edge, 0.4098, delta=2e-4)

    def test_scan_starts_at_vmid(self):
        # a gain droop below vmid must not count as the edge
        vout = follower(self.vin, 0.40) + 0.5 * np.clip(0.05 - self.vin, 0, None) ** 2
        edge = measure.saturation_edge(self.vin, vout, 0.15)
        self.assertAlmostEqual(edge, 0.4098, delta=2e-4)

    def test_gain_rising_above_band(self):
        vout = 0.45 + 0.98 * self.vin + 0.5 * np.clip(self.vin - 0.30, 0, None) ** 2
        self.assertAlmostEqual(measure.saturation_edge(self.vin, vout, 0.15), 0.3098, delta=2e-4)

    def test_refuses_sweep_without_edge(self):
        with self.assertRaises(MeasureError):
            measure.saturation_edge(self.vin, 0.45 + 0.98 * self.vin, 0.15)

    def test_refuses_vmid_outside(self):
        with self.assertRaises(MeasureError):
            measure.saturation_edge(self.vin, follower(self.vin, 0.40), 0.7)


class StepFromPhase(unittest.TestCase):
    def test_rising_crossing(self):
        t = np.linspace(0, 10e-9, 1001)
        phase = np.where((t > 2e-9) & (t < 4e-9), 1.2, 0.0) + np.where(t > 6e-9, 1.2, 0.0)
        self.assertAlmostEqual(measure.rising_crossing(t, phase, 0.6, 0), 2e-9, delta=1e-11)
        self.assertAlmostEqual(measure.rising_crossing(t, phase, 0.6, 3e-9), 6e-9, delta=1e-11)
        with self.assertRaises(MeasureError):
            measure.rising_crossing(t, phase, 0.6, 7e-9)

    def test_falling_crossing(self):
        t = np.linspace(0, 10e-9, 1001)
        phase = np.where((t > 2e-9) & (t < 4e-9), 1.2, 0.0)
        self.assertAlmostEqual(measure.falling_crossing(t, phase, 0.6, 0), 4e-9, delta=1e-11)
        with self.assertRaises(MeasureError):
            measure.falling_crossing(t, phase, 0.6, 5e-9)


class HeldSteps(unittest.TestCase):
    # two held phases, 5 to 20 ns and 25 to 38 ns, each announced by a marker edge 1 ns before
    PHASES = ((5e-9, 20e-9), (25e-9, 38e-9))

    def setUp(self):
        self.path = Path(tempfile.mkdtemp())
        self.t = np.linspace(0, 40e-9, 8001)

    def wave(self, taus, bits=(0, 1), late=0.0, finals=(0.65, 0.65)):
        t = self.t
        out = np.full_like(t, 0.5)
        phase = np.zeros_like(t)
        marker = np.zeros_like(t)
        one = np.zeros_like(t)
        zero = np.zeros_like(t)
        for (rise, fall), tau, bit, final in zip(self.PHASES, taus, bits, finals):
            inside = (t >= rise) & (t < fall)
            phase[inside] = 1.2
            marker[(t >= rise - 1e-9) & (t < rise - 0.5e-9)] = 1.2
            out[inside] = final + (0.5 - final) * np.exp(-(t[inside] - rise) / tau)
            selected = (t >= rise - 0.1e-9 + late) & (t < fall + 0.1e-9)
            (one if bit else zero)[selected] = 1.2
        path = self.path / "steps.txt"
        write_wrdata(path, t, [marker, out, phase, one, zero], ["mark", "first", "p2", "ra", "rb"])
        return path

    def run_steps(self, path, *extra):
        args = ["settling", "--wave", path, "--column", "first", "--phase", "p2", "--marker", "mark",
                "--delay", 2.2e-9, "--final-span", 2e-9, "--final-guard", 0.5e-9, "--prefix", "first_", *extra]
        return run_main(args)

    def test_each_step_and_the_worst_in_either_order(self):
        slow, fast = 100 * math.exp(-2.2 / 0.4), 100 * math.exp(-2.2 / 0.3)
        for taus, errors in (((0.4e-9, 0.3e-9), (slow, fast)), ((0.3e-9, 0.4e-9), (fast, slow))):
            status, figures, _ = self.run_steps(self.wave(taus))
            self.assertEqual(status, 0)
            # the phase edge is read half a sample early, which adds about 1 % to each error
            self.assertAlmostEqual(figures["first_1_error_pct"], errors[0], delta=0.02 * errors[0])
            self.assertAlmostEqual(figures["first_2_error_pct"], errors[1], delta=0.02 * errors[1])
            self.assertAlmostEqual(figures["first_error_pct"], slow, delta=0.02 * slow)
            self.assertAlmostEqual(figures["first_1_step_mv"], 150, delta=0.1)
            self.assertAlmostEqual(figures["first_1_hold_ns"], 15, delta=0.01)
            self.assertAlmostEqual(figures["first_2_hold_ns"], 13, delta=0.01)

    def test_step_starts_at_the_marker(self):
        # a kick 0.2 ns before the phase rises belongs to the step: it neither shrinks the step nor
        # escapes the overshoot
        path = self.wave((0.3e-9, 0.3e-9))
        names, t, vectors = measure.read_wrdata(path)
        out = vectors[1]
        out[(t >= 24.8e-9) & (t < 25e-9)] = 0.68
        write_wrdata(path, t, vectors, names)
        status, figures, _ = self.run_steps(path)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["first_2_step_mv"], 150, delta=0.1)
        self.assertAlmostEqual(figures["first_2_overshoot_pct"], 20, delta=0.1)
        self.assertLess(figures["first_1_overshoot_pct"], 1e-3)

    def test_window_ends_with_the_held_phase(self):
        # the output drops back as each phase falls; a window past the fall would see it
        status, figures, _ = self.run_steps(self.wave((0.3e-9, 0.3e-9)), "--final-guard", 0)
        self.assertEqual(status, 0)
        self.assertLess(figures["first_error_pct"], 0.1)
        status, _, message = self.run_steps(self.wave((0.3e-9, 0.3e-9)), "--final-span", 11.5e-9)
        self.assertNotEqual(status, 0)
        self.assertIn("too short", message)

    def test_bits_of_the_selection(self):
        path = self.wave((0.3e-9, 0.3e-9), bits=(0, 1))
        status, figures, _ = self.run_steps(path, "--select", "ra", "rb", "--bits", 0, 1)
        self.assertEqual(status, 0)
        self.assertEqual((figures["first_1_bit"], figures["first_2_bit"]), (0, 1))
        for bits in ((1, 0), (0, 0), (0,)):
            status, _, _ = self.run_steps(path, "--select", "ra", "rb", "--bits", *bits)
            self.assertNotEqual(status, 0)
        # a selection that arrives 0.2 ns after the phase has risen is refused
        status, _, message = self.run_steps(self.wave((0.3e-9, 0.3e-9), late=0.3e-9),
                                            "--select", "ra", "rb", "--bits", 0, 1)
        self.assertNotEqual(status, 0)
        self.assertIn("selection", message)

    def test_refused_inputs(self):
        path = self.wave((0.3e-9, 0.3e-9))
        status, _, _ = self.run_steps(path, "--min-step", 0.2)
        self.assertNotEqual(status, 0)
        status, _, _ = self.run_steps(self.wave((0.3e-9, 0.3e-9), finals=(0.65, 0.5)), "--min-step", 0.1)
        self.assertNotEqual(status, 0)
        for extra in (("--marker", "missing"), ("--select", "ra", "rb"), ("--t-step", 1e-9), ("--delay", 0)):
            status, _, _ = self.run_steps(path, *extra)
            self.assertNotEqual(status, 0, extra)
        text = path.read_text().splitlines()
        garbled = self.path / "garbled.txt"
        garbled.write_text("\n".join(text[:100] + [text[100].replace("e-", "x-", 1)] + text[101:]) + "\n")
        status, _, _ = self.run_steps(garbled)
        self.assertNotEqual(status, 0)


class SkippedSteps(HeldSteps):
    # the first held phase barely moves the output, the second is a 150 mV step
    def test_small_step_left_out(self):
        path = self.wave((0.3e-9, 0.4e-9), bits=(1, 0), finals=(0.505, 0.65))
        status, figures, _ = self.run_steps(path, "--min-step", 0.1, "--skip-small", "--select", "ra", "rb",
                                            "--cover-bits", 0)
        self.assertEqual(status, 0)
        self.assertEqual((figures["first_1_bit"], figures["first_1_skipped"]), (1, 1))
        self.assertAlmostEqual(figures["first_1_step_mv"], 5, delta=0.1)
        self.assertNotIn("first_1_error_pct", figures)
        expected = 100 * math.exp(-2.2 / 0.4)
        self.assertAlmostEqual(figures["first_error_pct"], expected, delta=0.02 * expected)
        self.assertEqual(figures["first_2_bit"], 0)

    def test_bits_in_either_order(self):
        for bits in ((0, 1), (1, 0)):
            path = self.wave((0.3e-9, 0.3e-9), bits=bits)
            status, figures, _ = self.run_steps(path, "--min-step", 0.1, "--skip-small", "--select", "ra", "rb",
                                                "--cover-bits", 0, 1)
            self.assertEqual(status, 0, bits)
            self.assertEqual((figures["first_1_bit"], figures["first_2_bit"]), bits)

    def saved(self, name, **wave):
        path = self.path / name
        self.wave((0.3e-9, 0.3e-9), **wave).rename(path)
        return path

    def test_refused(self):
        small = self.saved("small.txt", bits=(1, 0), finals=(0.505, 0.65))
        cases = {
            "bit 1 only in the skipped step": (small, ("--min-step", 0.1, "--skip-small", "--select", "ra", "rb",
                                                       "--cover-bits", 0, 1)),
            "small step without --skip-small": (small, ("--min-step", 0.1, "--select", "ra", "rb", "--cover-bits", 0)),
            "every step small": (small, ("--min-step", 0.2, "--skip-small")),
            "both bit options": (small, ("--select", "ra", "rb", "--bits", 1, 0, "--cover-bits", 0)),
            "no selection": (small, ("--cover-bits", 0)),
            "same bit twice": (self.saved("zeros.txt", bits=(0, 0)),
                               ("--select", "ra", "rb", "--cover-bits", 0, 1)),
        }
        for name, (path, extra) in cases.items():
            with self.subTest(name):
                status, _, _ = self.run_steps(path, *extra)
                self.assertNotEqual(status, 0)


SCHEMATIC = """
.subckt follower gate out drain vbp vbc vdd vss size=1
xm1 out gate drain out sg13_lv_pmos w={120u*size} l=0.2u ng={24*size}
xm5 tail vbpl vdd vdd sg13_lv_pmos w={120u*size} l=0.3u ; source
xm6 out vbcl tail vdd sg13_lv_pmos w={120u*size}
+ l=0.5u
xm7 shift vbpl vdd vdd sg13_lv_pmos w={6u*size} l=0.3u ng=1
xrp vbp vbpl vss rppd w=0.5u l=1.6u
xrc vbc vbcl vss rppd w=0.5u l=1.6u
.ends
.subckt integrator x out vbp vbc vdd vss
* FOLLOWER
xfol gate out tap vbp vbc vdd vss follower size=1
xc x vss cap_cmim w=21u l=21u
.ends
"""

EXTRACTED = """
.subckt integrator x out vbp vbc vdd vss
X0 xfol_tail xfol_vbpl vdd vdd sg13_lv_pmos ad=1.9p w=10u l=0.3u
X7 vdd xfol_vbpl xfol_tail vdd sg13_lv_pmos ad=1.9p w=10u l=0.3u
X3 xfol_shift xfol_vbpl vdd vdd sg13_lv_pmos w=6u l=0.3u
X4 vdd xfol_vbpl xfol_shift vdd sg13_lv_pmos w=6u l=0.3u
X5 xfol_tail xfol_vbcl out vdd sg13_lv_pmos w=10u l=0.5u
X6 out xfol_vbcl xfol_tail vdd sg13_lv_pmos w=10u l=0.5u
X9 vbc xfol_vbcl vss rppd l=1.6u w=0.5u b=0
X65 vbp xfol_vbpl vss rppd l=1.6u w=0.5u b=0
Cw1 vss xfol_vbpl 6.8e-15
.ends
"""


class SourceFingers(unittest.TestCase):
    def test_schematic(self):
        self.assertEqual(measure.source_fingers(SCHEMATIC, "integrator"), ["xfol.xm5"])

    def test_extracted_fingers_either_way_round(self):
        self.assertEqual(measure.source_fingers(EXTRACTED, "integrator"), ["x0", "x7"])

    def test_first_definition_wins(self):
        text = EXTRACTED + SCHEMATIC
        self.assertEqual(measure.source_fingers(text, "integrator"), ["x0", "x7"])

    def test_refused(self):
        cases = {
            "no such cell": (EXTRACTED, "first_integrator"),
            "no resistor from vbp": (EXTRACTED.replace("X65 vbp", "X65 vbpx"), "integrator"),
            "no cascode": ("\n".join(line for line in EXTRACTED.splitlines() if "xfol_vbcl out" not in line
                                     and "out xfol_vbcl" not in line), "integrator"),
            "no .ends": (EXTRACTED.replace(".ends", ""), "integrator"),
            "empty": ("", "integrator"),
            "port count": (SCHEMATIC.replace("xfol gate out tap", "xfol gate out"), "integrator"),
        }
        for name, (text, cell) in cases.items():
            with self.subTest(name):
                with self.assertRaises(MeasureError):
                    measure.source_fingers(text, cell)


class CodeSweep(unittest.TestCase):
    # the replica passes from code 13, so the step is judged at 15; p2 is held from 25 to 45 ns
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.t = np.linspace(0, 48e-9, 9601)

    def write(self, trials, step_code=15, step_pass=True, tau=0.3e-9):
        t = self.t
        for code, passed in trials.items():
            write_wrdata(self.folder / f"trial_{code}", t, [np.full_like(t, 1.2 if passed else 0.0)], ["pass"])
        phase = np.where((t >= 25e-9) & (t < 45e-9), 1.2, 0.0)
        first = np.full_like(t, 0.5)
        inside = phase > 0
        first[inside] = 0.65 - 0.15 * np.exp(-(t[inside] - 25e-9) / tau)
        if step_code is not None:
            write_wrdata(self.folder / f"step_{step_code}", t,
                         [first, phase, np.full_like(t, 1.2 if step_pass else 0.0)], ["first", "p2", "pass"])

    def run_sweep(self):
        return run_main(["codesweep", "--folder", self.folder, "--read-at", "19.5e-9", "--after", "22e-9"])[:2]

    TRIALS = {16: True, 8: False, 12: False, 14: True, 13: True}

    def test_error_at_the_result(self):
        for tau in (0.3e-9, 0.4e-9):
            with self.subTest(tau=tau):
                self.folder = Path(tempfile.mkdtemp())
                self.write(self.TRIALS, tau=tau)
                status, figures = self.run_sweep()
                self.assertEqual(status, 0)
                self.assertEqual((figures["smallest_passing_code"], figures["expected_code"]), (13, 15))
                expected = 100 * math.exp(-2.2e-9 / tau)
                self.assertAlmostEqual(figures["error_at_result_pct"], expected, delta=0.02 * expected)

    def test_refused_folders(self):
        cases = {
            "step at the wrong code": dict(step_code=14),
            "no step": dict(step_code=None),
            "result fails": dict(step_pass=False),
        }
        for name, options in cases.items():
            with self.subTest(name):
                self.folder = Path(tempfile.mkdtemp())
                self.write(self.TRIALS, **options)
                self.assertNotEqual(self.run_sweep()[0], 0)
        self.folder = Path(tempfile.mkdtemp())
        self.write({16: True, 8: False, 12: True})
        self.assertNotEqual(self.run_sweep()[0], 0)
        self.folder = Path(tempfile.mkdtemp())
        self.write(self.TRIALS)
        (self.folder / "trial_12").write_text("time pass\n1.0e-9 garbled\n")
        self.assertNotEqual(self.run_sweep()[0], 0)


class Leak(unittest.TestCase):
    def test_known_leak_and_offset(self):
        states = [0.15]
        for _ in range(20):
            states.append(states[-1] * (1 - 0.02) + 0.0005)
        loss, offset = measure.leak(states)
        self.assertAlmostEqual(loss, 0.02, places=9)
        self.assertAlmostEqual(offset, 0.0005, places=9)
        # a growing state is a negative leak, not a positive one
        self.assertAlmostEqual(measure.leak([0.1 * 1.01 ** n for n in range(10)])[0], -0.01, places=9)

    def test_refuses_flat_or_short(self):
        for states in ([0.1] * 10, [0.1, 0.09, 0.08]):
            with self.assertRaises(MeasureError):
                measure.leak(states)


class Calibration(unittest.TestCase):
    def test_bisection_result(self):
        self.assertEqual(measure.bisection_result({16: True, 8: False, 12: False, 14: True, 13: True}), (13, 15))
        self.assertEqual(measure.bisection_result({16: True, 8: True, 4: True, 2: True, 1: True, 0: True}), (0, 2))
        self.assertEqual(measure.bisection_result({16: False, 24: False, 28: False, 30: True, 29: False}), (30, 31))
        self.assertEqual(measure.bisection_result({16: False, 24: False, 28: False, 30: False, 31: False}), (None, 31))

    def test_bisection_refuses(self):
        cases = {
            "not monotonic": {16: True, 8: False, 12: True, 10: False, 11: False, 9: True},
            "not bracketed": {16: True, 8: True, 4: True},
            "31 not tried": {16: False, 24: False, 28: False, 30: False},
            "outside the range": {32: False},
            "empty": {},
        }
        for name, trials in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                measure.bisection_result(trials)

    def test_window_result(self):
        self.assertEqual(measure.window_result({8: False, 9: False, 10: True, 11: True}), (10, True))
        self.assertEqual(measure.window_result({8: True, 9: True, 10: True, 11: True}), (8, False))
        self.assertEqual(measure.window_result({0: True, 1: True}), (0, True))
        self.assertEqual(measure.window_result({8: False, 9: False, 10: False, 11: False}), (12, False))
        self.assertEqual(measure.window_result({27: False, 28: False, 29: False, 30: False, 31: False}), (None, True))
        self.assertEqual(measure.window_result({8: False, 9: True, 10: False, 11: True}), (11, True))
        with self.assertRaises(MeasureError):
            measure.window_result({8: False, 10: True})


def sweep_wave(path, result, passing, trial=8, early=False, columns=None, high=None, cut=0):
    """A calibration run seen at 20 points a cycle: done after 10 cycles, then a sweep from four codes
    below result up to the one below it, each code held for trial cycles. With early set, the
    comparator passes only in the first half of each trial, the wrong edges."""
    period, vdd = 5e-9, 1.2
    low = max(result - 4, 0)
    if high is None:
        high = 31 if result == 31 else result - 1
    swept = list(range(low, high + 1))
    cycles = 14 + trial * len(swept) - cut
    point = np.arange(cycles * 20)
    t = point * period / 20
    cycle = point // 20
    clock = np.where(point % 20 < 10, vdd, 0.0)
    done = np.where(cycle >= 10, vdd, 0.0)
    step = cycle - 11
    sweeping = (step >= 0) & (step < trial * len(swept))
    code = np.where(sweeping, low + np.clip(step, 0, None) // trial, result)
    position = np.clip(step, 0, None) % trial
    passed = np.array([passing(value) for value in code])
    if early:
        passed &= position < trial // 2
    vectors = {"clock": clock, "pass": np.where(sweeping & passed, vdd, 0.0), "done": done,
               "fail": np.zeros_like(t), "sweeping": np.where(sweeping, vdd, 0.0),
               "code": code.astype(float), "result": np.full_like(t, result)}
    names = columns or list(vectors)
    write_wrdata(path, t, [vectors[name] for name in names], names)


class SweepCommand(unittest.TestCase):
    def figures(self, arguments):
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(measure.main(arguments), 0)
        return {name: float(value) for name, value in (line.split(" = ") for line in output.getvalue().splitlines())}

    def fails(self, arguments):
        with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
            self.assertNotEqual(measure.main(arguments), 0)

    def test_known_answers(self):
        path = Path(tempfile.mkdtemp()) / "sweep.txt"
        for result, smallest, error, bracketed in ((12, 10, 0, 1), (11, 10, 1, 1), (13, 10, 1, 1), (14, 10, 2, 0),
                                                   (10, 10, 2, 0), (2, 0, 0, 1)):
            sweep_wave(path, result, lambda code: code >= 10 or result == 2)
            figures = self.figures(["sweep", "--wave", str(path)])
            self.assertEqual(figures["final_code"], result)
            self.assertEqual(figures["smallest_passing_code"], smallest)
            self.assertEqual(figures["code_error"], error)
            self.assertEqual(figures["sweep_bracketed"], bracketed)

    def test_sweep_continued_upwards(self):
        path = Path(tempfile.mkdtemp()) / "sweep.txt"
        sweep_wave(path, 10, lambda code: code >= 13, high=13)
        figures = self.figures(["sweep", "--wave", str(path)])
        self.assertEqual((figures["smallest_passing_code"], figures["code_error"], figures["sweep_bracketed"]), (13, 5, 1))
        # the run ends inside the trial of code 13, which is left out
        sweep_wave(path, 10, lambda code: code >= 13, high=13, cut=6)
        figures = self.figures(["sweep", "--wave", str(path)])
        self.assertEqual((figures["smallest_passing_code"], figures["sweep_high"], figures["sweep_bracketed"]), (13, 12, 0))

    def test_no_code_passes(self):
        path = Path(tempfile.mkdtemp()) / "sweep.txt"
        sweep_wave(path, 31, lambda code: False)
        figures = self.figures(["sweep", "--wave", str(path)])
        self.assertEqual((figures["sweep_low"], figures["sweep_high"]), (27, 31))
        self.assertEqual(figures["smallest_passing_code"], -1)
        self.assertEqual(figures["cal_fail_expected"], 1)
        self.assertEqual(figures["code_error"], 0)

    def test_passes_on_the_wrong_edges(self):
        path = Path(tempfile.mkdtemp()) / "sweep.txt"
        sweep_wave(path, 12, lambda code: code >= 10, early=True)
        self.assertEqual(self.figures(["sweep", "--wave", str(path)])["smallest_passing_code"], 12)

    def test_trial_length(self):
        path = Path(tempfile.mkdtemp()) / "sweep.txt"
        sweep_wave(path, 12, lambda code: code >= 10, trial=16)
        self.fails(["sweep", "--wave", str(path)])
        self.assertEqual(self.figures(["sweep", "--wave", str(path), "--trial", "16"])["code_error"], 0)

    def test_bad_inputs(self):
        folder = Path(tempfile.mkdtemp())
        self.fails(["sweep", "--wave", str(folder / "missing.txt")])
        path = folder / "sweep.txt"
        sweep_wave(path, 12, lambda code: code >= 10, columns=["clock", "pass", "done", "fail", "code", "result"])
        self.fails(["sweep", "--wave", str(path)])
        sweep_wave(path, 12, lambda code: code >= 10)
        text = path.read_text().splitlines()
        path.write_text("\n".join(text[:200] + ["1e-9 garbled"] + text[201:]) + "\n")
        self.fails(["sweep", "--wave", str(path)])
        sweep_wave(path, 12, lambda code: code >= 10)
        names, t, vectors = measure.read_wrdata(path)
        vectors[names.index("code")] = vectors[names.index("code")] + 0.5
        write_wrdata(path, t, vectors, names)
        self.fails(["sweep", "--wave", str(path)])
        vectors[names.index("code")] = vectors[names.index("code")] - 0.5
        vectors[names.index("done")] = np.zeros_like(t)
        write_wrdata(path, t, vectors, names)
        self.fails(["sweep", "--wave", str(path)])


class CalibratedCode(unittest.TestCase):
    def test_code_of_each_corner(self):
        path = Path(tempfile.mkdtemp()) / "codes.csv"
        path.write_text("corner,code\ntypical,12\ncold,24\n")
        self.assertEqual(measure.calibrated_code(path, "typical"), 12)
        self.assertEqual(measure.calibrated_code(path, "cold"), 24)
        with self.assertRaises(measure.MeasureError):
            measure.calibrated_code(path, "slow")
        path.write_text("corner,code\ntypical,twelve\n")
        with self.assertRaises(ValueError):
            measure.calibrated_code(path, "typical")


class HighestStates(unittest.TestCase):
    def test_headroom_against_ideal_states(self):
        # ranges of the ideal loop over 25 to 275 mV with the plan's second integrator (gains 0.5,
        # threshold vref / 2): first -0.12 to 0.195, second -0.05625 to 0.43125
        gate = np.linspace(-0.2, 0.7, 901)
        for knees, expected in (((0.30, 0.45), (114.8, 28.55)), ((0.45, 0.30), (264.8, -121.45))):
            path = Path(tempfile.mkdtemp()) / "ramp.txt"
            outputs = [follower(gate, knee) for knee in knees]
            with path.open("w") as stream:
                stream.write("time g1 time o1 time g2 time o2\n")
                for row in zip(gate, gate, gate, outputs[0], gate, gate, gate, outputs[1]):
                    stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
            output = io.StringIO()
            with redirect_stdout(output):
                self.assertEqual(measure.main(["headroom", "--wave", str(path), "--gate", "g1", "g2",
                                               "--column", "o1", "o2", "--second-gain", "0.5",
                                               "--threshold", "0.15"]), 0)
            figures = {name: float(value) for name, value in (line.split(" = ") for line in output.getvalue().splitlines())}
            self.assertAlmostEqual(figures["margin_1_mv"], expected[0], delta=0.3)
            self.assertAlmostEqual(figures["margin_2_mv"], expected[1], delta=0.3)
            self.assertAlmostEqual(figures["margin_mv"], min(expected), delta=0.3)

    def test_single_input(self):
        # u = 150 mV from 0 V on both capacitors, gains 0.5 and threshold 0.15: y1 0.075 then 0.15,
        # y2 0.1125 (below the threshold, bit 0) then 0.2625
        first, second = measure.highest_states(0.3, 0.15, 0.15, 0.5, 0.15, cycles=2, tone=False)
        self.assertAlmostEqual(first, 0.15, places=12)
        self.assertAlmostEqual(second, 0.2625, places=12)

    def test_single_input_design_loop(self):
        # second gain 0.125 and threshold 0: y1 0.075, y2 0.028125 (bit 1); then y1 0 and
        # y2 0.028125 + 0.125 (0 + 0.15 - 0.3) = 0.009375
        first, second = measure.state_ranges(0.3, 0.15, 0.15, 0.125, 0.0, cycles=2, tone=False)
        self.assertAlmostEqual(first[1], 0.075, places=12)
        self.assertAlmostEqual(first[0], 0.0, places=12)
        self.assertAlmostEqual(second[1], 0.028125, places=12)
        self.assertAlmostEqual(second[0], 0.009375, places=12)

    def replica_ramp(self, replica_high, knee):
        # calibration for the first microsecond (the replica's gate from -0.1 V to replica_high while
        # calibrating is high), then the gate ramp of the follower copies
        calibration = np.linspace(0, 0.99e-6, 100)
        ramp_time = np.linspace(1e-6, 2e-6, 901)
        gate = np.concatenate([np.full(100, -0.2), np.linspace(-0.2, 0.7, 901)])
        replica = np.concatenate([-0.1 + (replica_high + 0.1) * (0.5 + 0.5 * np.sin(calibration * 4e7)),
                                  np.zeros(901)])
        calibrating = np.concatenate([np.where((calibration > 0.1e-6) & (calibration < 0.9e-6), 1.2, 0.0),
                                      np.zeros(901)])
        # strobes every tenth point; between them the replica's gate overshoots by 50 mV
        strobe = np.concatenate([np.where(np.arange(100) % 10 == 5, 1.2, 0.0), np.zeros(901)])
        overshoot = replica + np.concatenate([np.where(np.arange(100) % 10 == 7, 0.05, 0.0), np.zeros(901)])
        time = np.concatenate([calibration, ramp_time])
        path = Path(tempfile.mkdtemp()) / "ramp.txt"
        write_wrdata(path, time, [gate, follower(gate, knee), gate, follower(gate, 0.6), overshoot, calibrating,
                                  strobe], ["g1", "o1", "g2", "o2", "rg", "cal", "strobe"])
        read = (np.roll(strobe, -1) > 0.6) & (strobe < 0.6) & (calibrating > 0.6)
        return path, replica[read].max()

    def headroom_figures(self, path, *extra):
        output = io.StringIO()
        with redirect_stdout(output):
            status = measure.main(["headroom", "--wave", str(path), "--gate", "g1", "g2", "--column", "o1", "o2",
                                   "--second-gain", "0.5", "--threshold", "0.15", *extra])
        if status:
            return None
        return {name: float(value) for name, value in (line.split(" = ") for line in output.getvalue().splitlines())}

    def test_replica_column_worst_either_way(self):
        # first follower's edge at the knee plus 9.8 mV; ideal first state up to 0.195 V
        for replica_high, worst in ((0.22, "replica"), (0.15, "first")):
            path, highest = self.replica_ramp(replica_high, 0.30)
            figures = self.headroom_figures(path, "--from", "1e-6", "--replica", "rg", "--calibrating", "cal",
                                            "--strobe", "strobe")
            self.assertAlmostEqual(figures["replica_highest_mv"], 1000 * highest, delta=0.01)
            self.assertAlmostEqual(figures["margin_replica_mv"], 309.8 - 1000 * highest, delta=0.3)
            self.assertAlmostEqual(figures["margin_1_mv"], 114.8, delta=0.3)
            expected = figures["margin_replica_mv"] if worst == "replica" else figures["margin_1_mv"]
            self.assertEqual(figures["margin_mv"], expected)

    def test_replica_column_bad_inputs(self):
        path, _ = self.replica_ramp(0.2, 0.30)
        replica = ["--replica", "rg", "--calibrating", "cal", "--strobe", "strobe"]
        self.assertIsNotNone(self.headroom_figures(path, "--from", "1e-6", *replica))
        self.assertIsNone(self.headroom_figures(path, *replica))
        self.assertIsNone(self.headroom_figures(path, "--from", "1e-6", "--replica", "rg", "--calibrating", "cal"))
        self.assertIsNone(self.headroom_figures(path, "--from", "1e-6", "--replica", "rg", "--strobe", "strobe"))
        self.assertIsNone(self.headroom_figures(path, "--from", "1e-6", "--replica", "rg", "--calibrating", "g2",
                                                "--strobe", "strobe"))
        self.assertIsNone(self.headroom_figures(path, "--from", "3e-6", *replica))
        self.assertIsNone(self.headroom_figures(path, "--from", "1e-6", "--replica", "none", "--calibrating", "cal",
                                                "--strobe", "strobe"))

    def test_headroom_needs_the_loop(self):
        path = Path(tempfile.mkdtemp()) / "ramp.txt"
        gate = np.linspace(-0.2, 0.7, 901)
        with path.open("w") as stream:
            stream.write("time g1 time o1 time g2 time o2\n")
            for row in zip(gate, gate, gate, follower(gate, 0.3), gate, gate, gate, follower(gate, 0.3)):
                stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        with redirect_stdout(io.StringIO()):
            self.assertNotEqual(measure.main(["headroom", "--wave", str(path), "--gate", "g1", "g2",
                                              "--column", "o1", "o2"]), 0)

    def test_first_gain_and_first_state_gain(self):
        # u = 150 mV, first gain 0.25, second gains 0.0625 with 0.125 from the first state, threshold
        # 0: y1 0.0375, y2 0.125 x 0.0375 + 0.0625 x 0.15 = 0.0140625 (bit 1); then y1 0.0375 - 0.0375 = 0
        # and y2 0.0140625 + 0.0625 (0.15 - 0.3) = 0.0046875
        first, second = measure.state_ranges(0.3, 0.15, 0.15, 0.0625, 0.0, cycles=2, tone=False,
                                             first_gain=0.25, first_state_gain=0.125)
        self.assertAlmostEqual(first[1], 0.0375, places=12)
        self.assertAlmostEqual(first[0], 0.0, places=12)
        self.assertAlmostEqual(second[1], 0.0140625, places=12)
        self.assertAlmostEqual(second[0], 0.0046875, places=12)
        # halving the first gain and doubling its weight in the second integrator leaves the bits
        # and the second state as they were, and halves the first state
        plain = measure.state_ranges(0.3, 0.05, 0.25, 0.125, 0.0, cycles=300, tone=True)
        scaled = measure.state_ranges(0.3, 0.05, 0.25, 0.125, 0.0, cycles=300, tone=True, first_gain=0.25,
                                      first_state_gain=0.25)
        self.assertAlmostEqual(scaled[0][1], plain[0][1] / 2, places=9)
        self.assertAlmostEqual(scaled[1][1], plain[1][1], places=9)

    def test_wider_range_is_higher(self):
        narrow = measure.highest_states(0.3, 0.1, 0.2, 0.5, 0.15, cycles=300, tone=False)
        wide = measure.highest_states(0.3, 0.025, 0.275, 0.5, 0.15, cycles=300, tone=False)
        self.assertGreaterEqual(wide[0] + 1e-12, narrow[0])
        self.assertAlmostEqual(narrow[1], 0.36, places=9)
        self.assertAlmostEqual(wide[1], 0.43125, places=9)


def clocked_wave(bits, period=5e-9, done_at=12e-9, lag=2.6e-9, points=50):
    """clk high for the first half of each period, done rising at done_at, and each bit
    changing lag after the rising edge that it follows."""
    t = np.arange(0, (len(bits) + 4) * period, period / points)
    clk = np.where((t % period) < period / 2, 1.2, 0.0)
    done = np.where(t >= done_at, 1.2, 0.0)
    bit = np.zeros_like(t)
    for index, value in enumerate(bits):
        bit[t >= index * period + lag] = 1.2 * value
    return t, bit, clk, done


class Recovery(unittest.TestCase):
    def test_settled_record(self):
        self.assertEqual(measure.recovery_cycles([0, 1] * 150, 0.5, 100, 0.02), 0)

    def test_clipped_start(self):
        # 40 ones then a half-scale pattern: the windows starting at 35 and 36 hold 52 ones, which is
        # still within 0.02, and the one starting at 34 holds 53
        bits = [1] * 40 + [0, 1] * 130
        self.assertEqual(measure.recovery_cycles(bits, 0.5, 100, 0.02), 35)
        # a tolerance half as wide moves it
        self.assertEqual(measure.recovery_cycles(bits, 0.5, 100, 0.01), 37)

    def test_late_relapse_counts(self):
        bits = [0, 1] * 60 + [1] * 30 + [0, 1] * 100
        self.assertEqual(measure.recovery_cycles(bits, 0.5, 100, 0.02), 145)

    def test_never_recovered_fails(self):
        with self.assertRaises(MeasureError):
            measure.recovery_cycles([1] * 300, 0.5, 100, 0.02)
        with self.assertRaises(MeasureError):
            measure.recovery_cycles([0, 1] * 30, 0.5, 100, 0.02)


class SampleBits(unittest.TestCase):
    def test_reads_at_rising_edges_after_done(self):
        pattern = [1, 0, 0, 1, 1, 0, 1, 0]
        t, bit, clk, done = clocked_wave(pattern)
        # edges at 15, 20, ... ns follow done at 12 ns; the edge at 15 ns reads the bit set at 12.6 ns
        self.assertEqual(measure.sample_bits(t, bit, clk, done, 0.6)[:5], pattern[2:7])

    def test_late_bit_is_missed(self):
        # a bit that changes after the edge belongs to the next cycle (a swapped edge would pass this)
        t, bit, clk, done = clocked_wave([0, 0, 1, 0, 0, 0], lag=5.2e-9)
        self.assertEqual(measure.sample_bits(t, bit, clk, done, 0.6)[:3], [0, 1, 0])
        t, bit, clk, done = clocked_wave([0, 0, 1, 0, 0, 0])
        self.assertEqual(measure.sample_bits(t, bit, clk, done, 0.6)[:3], [1, 0, 0])

    def test_done_never_rises(self):
        t, bit, clk, done = clocked_wave([1, 0, 1, 0])
        with self.assertRaises(MeasureError):
            measure.sample_bits(t, bit, clk, np.zeros_like(done), 0.6)


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_tool(self, *args):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            try:
                code = measure.main([str(arg) for arg in args])
            except SystemExit as stop:
                code = stop.code
        return SimpleNamespace(returncode=code, stdout=output.getvalue(), stderr=errors.getvalue())

    def run_script(self, *args):
        environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
        return subprocess.run([sys.executable, str(TOOLS / "measure.py"), *map(str, args)],
                              capture_output=True, text=True, timeout=30, env=environment)

    def figures(self, run):
        self.assertEqual(run.returncode, 0, run.stderr)
        pairs = [line.split(" = ") for line in run.stdout.splitlines()]
        return {name: float(value) for name, value in pairs}

    def assert_fails(self, run):
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")
        self.assertTrue(run.stderr.strip())

    # DENSITY

    def write_bits(self, bits):
        path = self.path / "bits.txt"
        path.write_text("".join(f"{bit}\n" for bit in bits))
        return path

    def test_density(self):
        path = self.write_bits(measure.ideal_loop(0.15, 0.3, 204))
        run = self.run_tool("density", "--bits", path, "--u", 0.15, "--vref", 0.3, "--cycles", 200, "--skip", 4)
        self.assertEqual(self.figures(run), {"density_error": 0.0, "density": 0.5, "ideal_density": 0.5})

    def test_density_from_wave(self):
        bits = measure.ideal_loop(0.075, 0.3, 210)
        t, bit, clk, done = clocked_wave([0, 0] + bits, done_at=7e-9)
        path = self.path / "wave.txt"
        with path.open("w") as stream:
            stream.write("time bit time clk time done\n")
            for row in zip(t, bit, t, clk, t, done):
                stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")
        run = self.run_tool("density", "--wave", path, "--u", 0.075, "--vref", 0.3, "--cycles", 200)
        self.assertEqual(self.figures(run), {"density_error": 0.0, "density": 0.25, "ideal_density": 0.25})
        self.assert_fails(self.run_tool("density", "--wave", path, "--u", 0.075, "--vref", 0.3, "--cycles", 300))
        self.assert_fails(self.run_tool("density", "--wave", path, "--bits", path, "--u", 0.075, "--vref", 0.3,
                                        "--cycles", 200))

    def write_clocked(self, bits, done_at=7e-9):
        t, bit, clk, done = clocked_wave(bits, done_at=done_at)
        path = self.path / "clocked.txt"
        with path.open("w") as stream:
            stream.write("time bit time clk time done\n")
            for row in zip(t, bit, t, clk, t, done):
                stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")
        return path

    def test_recovery(self):
        # edges at 5 ns steps; the switch at 502 ns leaves the bits read from 505 ns on
        bits = [1] * 100 + [1] * 40 + [0, 1] * 130
        path = self.write_clocked(bits)
        run = self.run_tool("recovery", "--wave", path, "--u", 0.15, "--vref", 0.3, "--switch", 502e-9,
                            "--window", 100)
        figures = self.figures(run)
        self.assertEqual(figures["recovery_cycles"], 35)
        # the record holds the last bit, a one, for three more edges, which lifts the final window to 0.52
        self.assertEqual(figures["cycles_after_switch"], 303)
        self.assertEqual(figures["final_density"], 0.52)
        # the wrong target (u and vref swapped in meaning) never settles
        self.assert_fails(self.run_tool("recovery", "--wave", path, "--u", 0.075, "--vref", 0.3,
                                        "--switch", 502e-9, "--window", 100))
        # a switch after the record ends
        self.assert_fails(self.run_tool("recovery", "--wave", path, "--u", 0.15, "--vref", 0.3,
                                        "--switch", 5e-6, "--window", 100))
        self.assert_fails(self.run_tool("recovery", "--wave", self.path / "missing.txt", "--u", 0.15,
                                        "--vref", 0.3, "--switch", 502e-9, "--window", 100))

    def test_density_error_is_magnitude(self):
        path = self.write_bits([0] * 200)
        run = self.run_tool("density", "--bits", path, "--u", 0.1, "--vref", 0.3, "--cycles", 200)
        self.assertEqual(self.figures(run), {"density_error": 0.335, "density": 0.0, "ideal_density": 0.335})

    def test_script_exit_codes(self):
        good = self.write_bits(measure.ideal_loop(0.075, 0.3, 200))
        run = self.run_script("density", "--bits", good, "--u", 0.075, "--vref", 0.3, "--cycles", 200)
        self.assertEqual(self.figures(run)["density_error"], 0.0)
        self.assert_fails(self.run_script("density", "--bits", good, "--u", 0.075, "--vref", 0.3, "--cycles", 201))
        self.assert_fails(self.run_script("density", "--bits", good, "--u", "x", "--vref", 0.3, "--cycles", 200))

    def test_density_bad_inputs(self):
        short = self.write_bits([1, 0] * 50)
        self.assert_fails(self.run_tool("density", "--bits", short, "--u", 0.15, "--vref", 0.3, "--cycles", 200))
        self.assert_fails(self.run_tool("density", "--bits", self.path / "none.txt",
                                        "--u", 0.15, "--vref", 0.3, "--cycles", 200))
        empty = self.path / "empty.txt"
        empty.write_text("")
        self.assert_fails(self.run_tool("density", "--bits", empty, "--u", 0.15, "--vref", 0.3, "--cycles", 200))
        for garbage in ("2", "0.5", "x", ""):
            garbled = self.path / "garbled.txt"
            garbled.write_text("1\n0\n" * 60 + garbage + "\n" + "1\n0\n" * 60)
            self.assert_fails(self.run_tool("density", "--bits", garbled,
                                            "--u", 0.15, "--vref", 0.3, "--cycles", 200))

    # SETTLING

    def step_file(self, names=True):
        t = np.linspace(0, 8e-9, 2001)
        path = self.path / "step.txt"
        write_wrdata(path, t, [np.full_like(t, 0.1), first_order(t, 1e-9, 0.40, 0.55, 0.3e-9)],
                     ["v(other)", "v(out1)"] if names else None)
        return path

    def test_settling(self):
        expected = 100 * math.exp(-2.2 / 0.3)
        for key, names in (("v(out1)", True), ("1", True), ("1", False)):
            run = self.run_tool("settling", "--wave", self.step_file(names), "--column", key,
                                "--t-step", 1e-9, "--t-at", 3.2e-9, "--t-final", 6e-9, "--prefix", "first_")
            figures = self.figures(run)
            self.assertEqual(sorted(figures), ["first_error_pct", "first_overshoot_pct"])
            self.assertAlmostEqual(figures["first_error_pct"], expected, delta=2e-3)
            self.assertLess(figures["first_overshoot_pct"], 1e-4)

    def test_settling_bad_inputs(self):
        args = ("--t-step", 1e-9, "--t-at", 3.2e-9, "--t-final", 6e-9)
        good = self.step_file().read_text().splitlines()
        cases = {
            "garbled": good[:50] + [good[50].replace("e-", "x-", 1)] + good[51:],
            "ragged": good[:50] + [good[50] + " 1.0"] + good[51:],
            "odd": [line.rsplit(" ", 1)[0] for line in good],
            "blank": good[:50] + [""] + good[51:],
            "short": good[:2],
            "empty": [],
            "header only": good[:1],
        }
        for name, lines in cases.items():
            path = self.path / "bad.txt"
            path.write_text("\n".join(lines) + "\n" if lines else "")
            with self.subTest(name):
                self.assert_fails(self.run_tool("settling", "--wave", path, "--column", "1", *args))
        self.assert_fails(self.run_tool("settling", "--wave", self.path / "none.txt", "--column", "1", *args))
        self.assert_fails(self.run_tool("settling", "--wave", self.step_file(), "--column", "v(missing)", *args))
        self.assert_fails(self.run_tool("settling", "--wave", self.step_file(), "--column", "2", *args))

    def test_single_scale_file_is_refused(self):
        t = np.linspace(0, 8e-9, 2001)
        path = self.path / "single.txt"
        rows = [f"{x:.10e} {y:.10e} {0.2:.10e} {0.3:.10e}"
                for x, y in zip(t, first_order(t, 1e-9, 0.40, 0.55, 0.3e-9))]
        path.write_text("\n".join(rows) + "\n")
        self.assert_fails(self.run_tool("settling", "--wave", path, "--column", "0", "--t-step", 1e-9,
                                        "--t-at", 3.2e-9, "--t-final", 6e-9))

    # HEADROOM

    def test_headroom_worst_of_two_in_either_order(self):
        vin = np.linspace(0.0, 0.6, 601)
        for knees in ((0.40, 0.42), (0.42, 0.40)):
            path = self.path / "sweep.txt"
            write_wrdata(path, vin, [follower(vin, knee) for knee in knees], ["v(y1)", "v(y2)"], "v-sweep")
            run = self.run_tool("headroom", "--wave", path, "--vmid", 0.15, "--state-max", 0.35)
            self.assertAlmostEqual(self.figures(run)["margin_mv"], 59.8, delta=0.2)
            run = self.run_tool("headroom", "--wave", path, "--vmid", 0.15, "--state-max", 0.35,
                                "--column", "v(y1)")
            self.assertAlmostEqual(self.figures(run)["margin_mv"], 1000 * (knees[0] + 0.0098 - 0.35), delta=0.2)

    def test_headroom_bad_inputs(self):
        vin = np.linspace(0.0, 0.6, 601)
        path = self.path / "flat.txt"
        write_wrdata(path, vin, [follower(vin, 0.40), 0.45 + 0.98 * vin], ["v(y1)", "v(y2)"], "v-sweep")
        self.assert_fails(self.run_tool("headroom", "--wave", path, "--vmid", 0.15, "--state-max", 0.35))
        self.assert_fails(self.run_tool("headroom", "--wave", self.path / "none.txt",
                                        "--vmid", 0.15, "--state-max", 0.35))


class Arrival(unittest.TestCase):
    """Delay of an input's changes after the rising clock edge, read at half the supply."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "sweep.txt"

    def tearDown(self):
        self.folder.cleanup()

    def wave(self, delays, supply=1.08, release=15e-9, glitch=None):
        # 5 ns clock with 50 ps edges rising at 2.5 ns + k * 5 ns, which cross half the supply 25 ps
        # after they start; the input toggles after each edge from the third on by the delay given
        # for it, the first of them before the release.
        t = np.arange(0, 60e-9, 10e-12)
        phase = np.mod(t - 2.5e-9, 5e-9)
        clock = supply * np.clip(np.minimum(phase / 50e-12, (2.5e-9 - phase) / 50e-12 + 1), 0, 1)
        signal = np.zeros_like(t)
        level = 0.0
        for k, delay in enumerate(delays):
            change = 2.5e-9 + (k + 2) * 5e-9 + delay
            level = supply - level
            signal[t >= change] = level
        if glitch is not None:
            signal[(t >= glitch[0]) & (t < glitch[1])] = supply - signal[(t >= glitch[0]) & (t < glitch[1])]
        reset = np.where(t >= release, supply, 0.0)
        # before the release the input moves with no relation to the clock
        signal[(t > 1e-9) & (t < 1.7e-9)] = supply
        write_wrdata(self.path, t, [signal, clock, np.full_like(t, supply), reset],
                     ["pass", "clock", "supply", "rst_n"])
        return self.path

    def run_arrival(self, window=(2.5e-9, 4.5e-9)):
        args = ["arrival", "--wave", self.path, "--signal", "pass", "--clock", "clock", "--supply", "supply",
                "--release", "rst_n", "--window", *window, "--prefix", "cal_pass_"]
        return run_main(args)

    def test_earliest_and_latest_after_the_release(self):
        self.wave([1e-9, 3.56e-9, 2.93e-9, 3.97e-9, 3.2e-9])
        status, figures, errors = self.run_arrival()
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures["cal_pass_changes"], 4)
        self.assertAlmostEqual(figures["cal_pass_earliest_ns"], 2.93 - 0.025, delta=0.015)
        self.assertAlmostEqual(figures["cal_pass_latest_ns"], 3.97 - 0.025, delta=0.015)

    def test_read_at_half_the_supply(self):
        # the clock's 50 ps ramp crosses half the supply 25 ps after it starts, at any supply
        for supply in (1.08, 1.32):
            with self.subTest(supply=supply):
                self.wave([1e-9, 3e-9, 3e-9, 3e-9], supply=supply)
                status, figures, errors = self.run_arrival()
                self.assertEqual(status, 0, errors)
                self.assertAlmostEqual(figures["cal_pass_latest_ns"], 3 - 0.025, delta=0.015)

    def test_glitch_counts_both_changes(self):
        # a pulse from 3.70 to 3.97 ns after the edge at 22.5 ns
        self.wave([1e-9, 3e-9, 3e-9, 3e-9, 3e-9], glitch=(26.2e-9, 26.47e-9))
        status, figures, errors = self.run_arrival()
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures["cal_pass_changes"], 6)
        self.assertAlmostEqual(figures["cal_pass_latest_ns"], 3.97 - 0.025, delta=0.015)

    def test_late_change_fails(self):
        self.wave([1e-9, 3e-9, 4.6e-9, 3e-9])
        status, figures, errors = self.run_arrival()
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        self.assertIn("outside the input delay window of 2.5 to 4.5 ns", errors)
        self.assertIn("1 of 3 changes outside", errors)

    def test_early_change_fails(self):
        self.wave([1e-9, 3e-9, 2.3e-9, 3e-9])
        status, _, errors = self.run_arrival()
        self.assertNotEqual(status, 0)
        self.assertRegex(errors, r"changes 2\.2[6-8]\d ns after")
        self.assertIn("1 of 3 changes outside", errors)

    def test_no_change_is_counted(self):
        # a stuck input voids no other figure of the run: it reports no change and no delay
        self.wave([1e-9])
        status, figures, errors = self.run_arrival()
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures, {"cal_pass_changes": 0})

    def test_missing_vector_fails(self):
        self.wave([1e-9, 3e-9, 3e-9])
        text = self.path.read_text().replace("rst_n", "reset")
        self.path.write_text(text)
        status, _, errors = self.run_arrival()
        self.assertNotEqual(status, 0)
        self.assertIn("'rst_n' found 0 times", errors)


if __name__ == "__main__":
    unittest.main()

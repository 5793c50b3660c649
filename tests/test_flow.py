import importlib.util
import re
import tomllib
import tempfile
import unittest
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"

# Loaded by path, because tests/run.py has the same module name.
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError


def case(name):
    return (CASES / name).read_text()


class WorstSlack(unittest.TestCase):
    def test_met(self):
        self.assertEqual(flow.parse_worst_slacks(case("sta_met.rpt")), (0.478, 0.297))

    def test_violated_keeps_sign(self):
        self.assertEqual(flow.parse_worst_slacks(case("sta_violated.rpt")), (-0.214, -0.036))

    def test_setup_and_hold_not_swapped(self):
        text = "worst slack min 0.125\nworst slack max 1.379\n"
        self.assertEqual(flow.parse_worst_slacks(text), (1.379, 0.125))

    def test_path_slacks_ignored(self):
        # only the timer's own worst counts, never a single path of the report
        setup, _ = flow.parse_worst_slacks(case("sta_met.rpt"))
        self.assertNotEqual(setup, 0.48)

    def test_missing_hold(self):
        with self.assertRaises(FlowError):
            flow.parse_worst_slacks(case("sta_no_hold.rpt"))

    def test_garbled(self):
        with self.assertRaises(FlowError):
            flow.parse_worst_slacks(case("sta_garbled.rpt"))

    def test_no_timed_path(self):
        with self.assertRaises(FlowError):
            flow.parse_worst_slacks(case("sta_unconstrained.rpt"))

    def test_repeated_line(self):
        with self.assertRaises(FlowError):
            flow.parse_worst_slacks(case("sta_met.rpt") + "worst slack max 2.000\n")

    def test_empty(self):
        with self.assertRaises(FlowError):
            flow.parse_worst_slacks("")


class RouteViolations(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(flow.parse_route_violations(case("route_clean.json")), 0)

    def test_final_count_not_an_iteration(self):
        self.assertEqual(flow.parse_route_violations(case("route_violations.json")), 7)

    def test_missing_count(self):
        with self.assertRaises(FlowError):
            flow.parse_route_violations(case("route_no_count.json"))

    def test_truncated(self):
        with self.assertRaises(FlowError):
            flow.parse_route_violations(case("route_truncated.json"))

    def test_not_a_count(self):
        for value in ('"0"', "-1", "2.5", "null", "true"):
            with self.subTest(value=value), self.assertRaises(FlowError):
                flow.parse_route_violations('{"detailedroute__route__drc_errors": %s}' % value)


class Reports(unittest.TestCase):
    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FlowError):
                flow.read_report(Path(folder) / "sta_slow.rpt")

    def test_empty_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "5_2_route.json"
            path.write_text("\n")
            with self.assertRaises(FlowError):
                flow.read_report(path)


class CalPassWindow(unittest.TestCase):
    """The calibration bench holds cal_pass's changes to the input delay that the flow times."""

    def test_bench_window_is_the_constraint(self):
        root = SCRIPT.parents[1]
        sdc = (root / "flow" / "constraint.sdc").read_text()
        delays = dict(re.findall(r"(?m)^set_input_delay -clock clk -(min|max) (\S+) \[get_ports cal_pass\]$", sdc))
        self.assertEqual(sorted(delays), ["max", "min"])
        with open(root / "signoff" / "modulator.toml", "rb") as file:
            benches = {bench["name"]: bench for bench in tomllib.load(file)["bench"]}
        windows = re.findall(r"--window (\S+) (\S+)", benches["calibration"]["post"])
        self.assertEqual(len(windows), 1)
        earliest, latest = (float(value) * 1e9 for value in windows[0])
        self.assertAlmostEqual(earliest, float(delays["min"]))
        self.assertAlmostEqual(latest, float(delays["max"]))


if __name__ == "__main__":
    unittest.main()

import importlib.util
import json
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import modulator  # noqa: E402

CYCLES = 2 ** 16


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


class Loop(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.signal, cls.bin = modulator.tone(CYCLES)
        cls.ideal_db = modulator.sndr(modulator.run(modulator.ideal(), cls.signal, noise=False), cls.bin)

    def test_ideal_sqnr(self):
        self.assertAlmostEqual(self.ideal_db, 78.0, delta=2.0)

    def test_leak_follows_ntf(self):
        # Both poles at 0.9: the linearised NTF's in-band rms rises by about 24.6 dB over the ideal
        # loop's, and the run must land within 1.5 dB of the ideal SQNR less that.
        drop = 20 * np.log10(modulator.ntf_in_band_gain(0.9, 0.9) / modulator.ntf_in_band_gain(1.0, 1.0))
        self.assertGreater(drop, 20)
        leaky = modulator.sndr(modulator.run(modulator.ideal(first_pole=0.9, second_pole=0.9), self.signal,
                                             noise=False), self.bin)
        self.assertAlmostEqual(leaky, self.ideal_db - drop, delta=1.5)

    def test_white_input_noise_reads_back(self):
        # 1 mV rms white at the input gives 1 mV sqrt(2 x 1 MHz / 200 MHz) = 100 uV in the band.
        noise = np.random.default_rng(3).standard_normal(CYCLES) * 1e-3
        bits = modulator.run(modulator.ideal(), self.signal + noise, noise=False)
        self.assertAlmostEqual(modulator.in_band_rms(bits, self.bin) * 1e6, 100.0, delta=10.0)

    def test_noise_estimate_of_first_integrator(self):
        parameters = modulator.ideal()
        parameters["first"]["ktc_input_v"] = 1e-3
        self.assertAlmostEqual(modulator.noise_estimate(parameters) * 1e6, 100.0, delta=1.0)

    def test_density_at_half_scale(self):
        self.assertAlmostEqual(modulator.density(modulator.ideal(), 0.15, noise=False), 0.5, delta=0.01)
        self.assertAlmostEqual(modulator.density(modulator.ideal(), 0.075, noise=False), 0.25, delta=0.01)


class Parameters(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "parameters.json"
        path.write_text(text)
        return path

    def test_round_trip(self):
        loaded = modulator.load(self.write(json.dumps(modulator.ideal())))
        self.assertEqual(loaded["first"]["gain_input"], 0.5)

    def test_missing_file(self):
        with self.assertRaises(modulator.ParameterError):
            modulator.load(Path(tempfile.gettempdir()) / "no_such_model_parameters.json")

    def test_garbled_file(self):
        with self.assertRaises(modulator.ParameterError):
            modulator.load(self.write('{"loop": {"vref": 0.3,'))

    def test_missing_key(self):
        parameters = modulator.ideal()
        del parameters["second"]["pole"]
        with self.assertRaises(modulator.ParameterError):
            modulator.load(self.write(json.dumps(parameters)))

    def test_text_for_a_number(self):
        parameters = modulator.ideal()
        parameters["comparator"]["noise_v"] = "small"
        with self.assertRaises(modulator.ParameterError):
            modulator.check(parameters)


class BenchParsing(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.bench = load_bench()

    def test_figure_read(self):
        self.assertEqual(self.bench.figure("vbp = 0.6667\nvbc = 0.45\n", "vbp", "log"), 0.6667)

    def test_missing_figure(self):
        with self.assertRaises(self.bench.BenchError):
            self.bench.figure("vbc = 0.45\n", "vbp", "log")

    def test_repeated_or_garbled_figure(self):
        with self.assertRaises(self.bench.BenchError):
            self.bench.figure("vbp = 0.6\nvbp = 0.7\n", "vbp", "log")
        with self.assertRaises(self.bench.BenchError):
            self.bench.figure("vbp = nan\n", "vbp", "log")

    def test_missing_code(self):
        with self.assertRaises(self.bench.measure.MeasureError):
            self.bench.measure.calibrated_code(ROOT / "benches/calibrated_codes.csv", "hot")

    def test_threshold_state(self):
        gate = np.linspace(-0.2, 0.4, 121)
        output = 0.5 + 0.99 * gate
        self.assertAlmostEqual(self.bench.threshold_state(gate, output, 0.5 + 0.99 * 0.01), 0.01, places=6)
        with self.assertRaises(self.bench.BenchError):
            self.bench.threshold_state(gate, output, 2.0)

    def test_fit_recovers_known_integrators(self):
        u, bits = self.bench.fit_stimulus()
        feedback = 0.3 * bits
        x1, x2 = np.zeros(u.size), np.zeros(u.size)
        second_u = np.concatenate((u[1:], u[-1:]))
        y1 = y2 = 0.0
        for n in range(u.size):
            y1 = 0.88 * y1 + 0.45 * u[n] - 0.41 * feedback[n] - 0.005
            y2 = 0.89 * y2 + 0.13 * y1 + 0.12 * second_u[n] - 0.10 * feedback[n] + 0.004
            x1[n], x2[n] = y1, y2
        first, second = self.bench.fit_integrators(u, bits, x1, x2, u, second_u)
        self.assertAlmostEqual(first["pole"], 0.88, places=4)
        self.assertAlmostEqual(first["gain_reference"], 0.41, places=4)
        self.assertAlmostEqual(second["gain_tap"], 0.13, places=4)
        self.assertAlmostEqual(second["offset"], 0.004, places=5)
        with self.assertRaises(self.bench.BenchError):
            self.bench.fit_integrators(u, bits, x1, x2, u + 0.1, second_u)


class DrawnCapacitors(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.bench = load_bench()

    def write(self, text):
        path = Path(tempfile.mkdtemp()) / "cell.sp"
        path.write_text(text)
        return path

    def test_roles_summed_in_either_node_order(self):
        path = self.write(".subckt cell x y out vss\n"
                          "xc x vss cap_cmim w=20u l=10u        ; 0.3 pF\n"
                          "xcu out y cap_cmim w=10u l=10u\n"
                          "xal a1l y cap_cmim w=10u l=5u\n"
                          "xar y a1r cap_cmim w=10u l=5u\n"
                          "xr a2al b2al cap_cmim w=10u l=10u\n"
                          "xs a1l p1 vin vss sg13_lv_nmos w=1u l=0.13u\n"
                          ".ends\n")
        caps = self.bench.drawn_capacitors(path, "cell", self.bench.FIRST_ROLES)
        self.assertAlmostEqual(caps["C"], 0.3, places=9)
        self.assertAlmostEqual(caps["Cu"], 0.15, places=9)
        self.assertAlmostEqual(caps["input"], 0.15, places=9)
        self.assertAlmostEqual(caps["reference"], 0.15, places=9)

    def test_missing_role_or_cell_or_size_fails(self):
        without_reference = self.write(".subckt cell x y out vss\nxc x vss cap_cmim w=20u l=10u\n"
                                       "xcu out y cap_cmim w=10u l=10u\nxal a1l y cap_cmim w=10u l=5u\n.ends\n")
        with self.assertRaises(self.bench.BenchError):
            self.bench.drawn_capacitors(without_reference, "cell", self.bench.FIRST_ROLES)
        with self.assertRaises(self.bench.BenchError):
            self.bench.drawn_capacitors(without_reference, "other", {"C": ("x", "vss")})
        expression = self.write(".subckt cell x vss\nxc x vss cap_cmim w={2*10u} l=10u\n.ends\n")
        with self.assertRaises(self.bench.BenchError):
            self.bench.drawn_capacitors(expression, "cell", {"C": ("x", "vss")})

    def test_schematics_have_every_role(self):
        first = self.bench.drawn_capacitors(ROOT / "spice/first_integrator.sp", "first_integrator",
                                            self.bench.FIRST_ROLES)
        second = self.bench.drawn_capacitors(ROOT / "spice/second_integrator.sp", "second_integrator",
                                             self.bench.SECOND_ROLES)
        self.assertTrue(all(value > 0.01 for value in [*first.values(), *second.values()]))


if __name__ == "__main__":
    unittest.main()

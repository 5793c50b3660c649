import math
import sys
import tempfile
import unittest
from pathlib import Path

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

import budget  # noqa: E402

NETLIST = """* first_integrator, extracted by Magic
.subckt first_integrator vin x out tap p1 p1a p2 sel_a sel_b hold vref vbp vbc vdd vss
X1 a1 y cap_cmim l=10u w=10u
X2 a1 p1 vin vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=0.13u m=1
X3 a1 p2 x vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=0.13u m=1
X4 y p1a vss vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=0.13u m=1
X5 x vss cap_cmim l=10u w=10u
Cw0 a1 vss 10f
Cw1 y vss 6f
Cw2 a1 x 50f
Cw3 x y 3f
.ends
"""


class Leak(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        Path(self.folder.name, "first_integrator.extracted.spice").write_text(NETLIST)

    def tearDown(self):
        self.folder.cleanup()

    def terms(self):
        return {label: (value, weight) for label, value, weight, _ in
                budget.leak_terms("first", "typical", self.folder.name)}

    def test_state_plate_counts_in_full_and_island_by_share(self):
        terms = self.terms()
        self.assertAlmostEqual(terms["state-side plates and wires"][0], 10e-15)
        self.assertEqual(terms["state-side plates and wires"][1], 1.0)
        self.assertAlmostEqual(terms["island plates and wires"][0], 6e-15)
        self.assertAlmostEqual(terms["island plates and wires"][1], 2 / 3)
        self.assertAlmostEqual(terms["state to island coupling"][0], 3e-15)

    def test_switch_without_junction_keeps_its_overlap(self):
        self.assertAlmostEqual(self.terms()["state-side switches"][0], 2 * budget.SWITCH_OVERLAP)

    def test_netlist_without_wires_fails(self):
        broken = Path(self.folder.name, "first_integrator.extracted.spice")
        broken.write_text("\n".join(line for line in NETLIST.splitlines() if not line.startswith("Cw")))
        with self.assertRaises(ValueError):
            self.terms()


class Junction(unittest.TestCase):
    def test_one_micrometre_switch_against_the_kit(self):
        # cjd of a 1/0.13 um sg13_lv_nmos at 0.1 V in an ngspice operating point at typical: 0.396 fF
        value = budget.junction(3.4e-13, 2.68e-6, 1e-6, "typical")
        self.assertAlmostEqual(value / 0.396e-15, 1, delta=0.05)

    def test_corner_factor(self):
        ratio = budget.junction(1e-12, 4e-6, 1e-6, "slow") / budget.junction(1e-12, 4e-6, 1e-6, "fast")
        self.assertAlmostEqual(ratio, 1.08 / 0.92)


class Transfer(unittest.TestCase):
    def test_damping_of_a_follower_fed_through_a_resistor(self):
        # x held by a huge C and no island: damping (Cgs + Cp) / (2 sqrt(gm Rs Cgs Cp))
        Cgs, Cp, Rs, gm = 0.2e-12, 0.45e-12, 1200.0, 4.5e-3
        result = budget.transfer(1e-6, 0.0, Cgs, Cp, Rs, gm)
        expected = (Cgs + Cp) / (2 * math.sqrt(gm * Rs * Cgs * Cp))
        self.assertAlmostEqual(result["damping"], expected, delta=0.01 * expected)
        self.assertGreater(result["overshoot"], 0.1)

    def test_lower_resistance_damps_more(self):
        values = [budget.transfer(0.667e-12, 0.667e-12, 0.16e-12, 0.12e-12, ohm, 4.9e-3)["overshoot"]
                  for ohm in (1800.0, 400.0)]
        self.assertGreater(values[0], values[1])
        self.assertLess(values[1], 0.01)


class Noise(unittest.TestCase):
    def test_first_integrator_samplings(self):
        kelvin = 398.15
        terms = budget.ktc_first(kelvin)
        kt = budget.BOLTZMANN * kelvin
        self.assertAlmostEqual(terms["reference branch, p1"], math.sqrt(kt / 1e-12))
        # island floating: the input plate's charge kT C1 Cu / (C1 + Cu) reaches x whole, gain 1/3 C1 / C
        self.assertAlmostEqual(terms["input plate, p1"], 3 * math.sqrt(kt * 0.5e-12) / 1e-12)
        expected = math.sqrt(kt / (0.667e-12 + 2 / 3 * 1e-12)) / 0.5
        self.assertAlmostEqual(terms["state, end of p2"] / expected, 1, places=3)

    def test_follower_with_grounded_gate_is_a_single_pole(self):
        kelvin, gm, source_gm, load, cgs = 300.0, 5e-3, 4.3e-3, 1.1e-12, 0.16e-12
        variance = budget.follower_reset_noise(load, cgs, 1.0, gm, source_gm, kelvin)
        expected = budget.BOLTZMANN * kelvin * (1 + source_gm / gm) / (load + cgs)
        self.assertAlmostEqual(variance / expected, 1, delta=0.002)
        self.assertGreater(budget.follower_reset_noise(load, cgs, 1500.0, gm, source_gm, kelvin), variance)

    def test_second_integrator_shaping_with_ideal_pole(self):
        expected = math.pi / budget.OSR / math.sqrt(3) / (0.5 * 0.93)
        self.assertAlmostEqual(budget.second_shaping(1.0), expected, delta=0.01 * expected)
        self.assertGreater(budget.second_shaping(0.97), budget.second_shaping(0.99))


if __name__ == "__main__":
    unittest.main()

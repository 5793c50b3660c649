import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

import gmid  # noqa: E402


def write_table(folder, device="sg13_lv_pmos", corner="cold", stamp=True):
    # gm/ID = 30 - 40 (Vgs - 0.3) with a flat first step, ID/W = Vgs uA/um at 0.2 um and half that at 0.4 um
    lines = [gmid.STAMP] if stamp else []
    lines.append(",".join(gmid.COLUMNS))
    for length, scale in ((0.2, 1.0), (0.4, 0.5)):
        for vgs in np.round(np.arange(0.29, 0.805, 0.01), 3):
            ratio = 30.0 if vgs < 0.3 else 30 - 40 * (vgs - 0.3)
            values = (length, vgs, 0.3, ratio, scale * vgs * 1e-6, 20 * scale, 1e9 / scale, 0.1, 0.45)
            lines.append(",".join([device, corner] + [f"{value:.6g}" for value in values]))
    path = Path(folder) / f"{device}_{corner}.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


class Lookup(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.tables = Path(self.folder.name)
        write_table(self.tables)

    def tearDown(self):
        self.folder.cleanup()

    def test_on_grid_length(self):
        row = gmid.lookup("sg13_lv_pmos", "cold", 0.2, 20, self.tables)
        self.assertAlmostEqual(row["vgs_v"], 0.55, places=9)
        self.assertAlmostEqual(row["id_w_a_per_um"], 0.55e-6, places=15)
        self.assertEqual((row["device"], row["corner"], row["gm_id_per_v"]), ("sg13_lv_pmos", "cold", 20.0))

    def test_between_lengths(self):
        row = gmid.lookup("sg13_lv_pmos", "cold", 0.3, 20, self.tables)
        self.assertAlmostEqual(row["id_w_a_per_um"], 0.75 * 0.55e-6, places=15)
        self.assertAlmostEqual(row["ft_hz"], 1.5e9, delta=1)

    def test_branch_top(self):
        row = gmid.lookup("sg13_lv_pmos", "cold", 0.4, 30, self.tables)
        self.assertAlmostEqual(row["vgs_v"], 0.30, places=9)

    def test_out_of_range(self):
        for device, corner, length, ratio in (("sg13_lv_pmos", "cold", 0.5, 20),
                                              ("sg13_lv_pmos", "cold", 0.2, 31),
                                              ("sg13_lv_pmos", "cold", 0.2, 5),
                                              ("sg13_lv_pmos", "hot", 0.2, 20)):
            with self.assertRaises(ValueError):
                gmid.lookup(device, corner, length, ratio, self.tables)

    def test_missing_or_foreign_table(self):
        with self.assertRaises(FileNotFoundError):
            gmid.lookup("sg13_lv_nmos", "cold", 0.2, 20, self.tables)
        write_table(self.tables, device="sg13_lv_nmos", stamp=False)
        with self.assertRaises(ValueError):
            gmid.lookup("sg13_lv_nmos", "cold", 0.2, 20, self.tables)


class Environment(unittest.TestCase):
    def run_tool(self, environment):
        with tempfile.TemporaryDirectory() as out:
            return subprocess.run([sys.executable, str(TOOLS / "gmid.py"), "--out", out],
                                  capture_output=True, text=True, timeout=60, env=environment)

    def test_missing_pdk(self):
        environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
        run = self.run_tool(environment)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("PDK_ROOT", run.stderr)

    def test_missing_ngspice(self):
        with tempfile.TemporaryDirectory() as empty:
            run = self.run_tool(dict(os.environ, PATH=empty))
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("ngspice is not on PATH", run.stderr)


if __name__ == "__main__":
    unittest.main()

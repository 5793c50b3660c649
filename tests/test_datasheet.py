import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

LIMITS = """
[[corner]]
name = "typical"
[[corner]]
name = "slow"
[[spec]]
name = "power"
figure = "power.total_mw"
max = 1.5
unit = "mW"
[[spec]]
name = "startup"
figure = "startup.bias_ua"
min = 1
unit = "uA"
"""


class Datasheet(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="datasheet_"))
        self.limits = self.folder / "limits.toml"
        self.limits.write_text(LIMITS)

    def values(self, text):
        path = self.folder / "values.csv"
        path.write_text("row,where,value,unit,netlist\n" + text)
        return path

    def build(self, text):
        corners, rows = datasheet.read_limits([self.limits])
        return datasheet.table(corners, rows, datasheet.read_values(self.values(text)), "test run")

    def cells(self, table, row):
        lines = table.splitlines()
        start = lines.index(f"   * - {row}")
        return [line.split("- ", 1)[1] for line in lines[start + 1:start + 9]]

    def test_margin_signs(self):
        self.assertAlmostEqual(datasheet.margin({"max": 1.5}, 1.2), 0.3)
        self.assertAlmostEqual(datasheet.margin({"max": 1.5}, 1.8), -0.3)
        self.assertAlmostEqual(datasheet.margin({"min": 1}, 6), 5)
        self.assertAlmostEqual(datasheet.margin({"min": 1}, 0.5), -0.5)
        self.assertAlmostEqual(datasheet.margin({"min": 0, "max": 10}, 9), 1)

    def test_known_table(self):
        table = self.build("power,typical,1.2,mW,extracted\nstartup,typical,10,uA,schematic\n"
                           "startup,slow,0.5,uA,schematic\n")
        self.assertIn("test run", table.splitlines()[0])
        self.assertEqual(self.cells(table, "power")[:7], ["at most 1.5 mW", "1.2", "", "", "0.3", "extracted", "met"])
        startup = self.cells(table, "startup")
        self.assertEqual(startup[:7], ["at least 1 uA", "10", "0.5", "", "-0.5", "schematic", "not met"])

    def test_worst_in_both_orders(self):
        for text in ("startup,typical,3,uA,schematic\nstartup,typical,2,uA,schematic\n",
                     "startup,typical,2,uA,schematic\nstartup,typical,3,uA,schematic\n"):
            startup = self.cells(self.build(text), "startup")
            self.assertEqual(startup[1], "2")
            self.assertEqual(startup[4], "1")

    def test_samples_column(self):
        table = self.build("power,typical,1.0,mW,schematic\npower,typical/3,1.4,mW,schematic\n"
                           "power,typical/1,1.1,mW,schematic\n")
        self.assertEqual(self.cells(table, "power")[3], "2, worst 1.4")

    def test_row_not_run(self):
        self.assertIn("no value", self.cells(self.build("power,typical,1.0,mW,schematic\n"), "startup"))

    def test_bad_inputs_fail(self):
        for text in ("power,typical,abc,mW,schematic\n", "power,typical,nan,mW,schematic\n",
                     "noise,typical,1,uV,schematic\n", ""):
            with self.subTest(text=text), self.assertRaises(datasheet.DatasheetError):
                self.build(text)
        path = self.folder / "short.csv"
        path.write_text("row,value\npower,1\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(self.folder / "missing.csv")

    def test_command_fails_on_missing_file(self):
        run = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--values", "missing.csv",
                              "--limits", str(self.limits), "--run", "x", "--out", str(self.folder / "out.rst")],
                             capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse((self.folder / "out.rst").exists())


if __name__ == "__main__":
    unittest.main()

import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "logic_netlist.py"
CASES = ROOT / "tests" / "cases" / "logic_netlist"
spec = importlib.util.spec_from_file_location("logic_netlist", SCRIPT)
logic_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_netlist)


def case(name):
    return (CASES / name).read_text()


class Convert(unittest.TestCase):

    def convert(self, cdl=None, spef=None, cells=None, ports="q[0] clk rst_n", edit=None):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            files = {"cdl": cdl or case("divider.cdl"), "spef": spef or case("divider_spef.txt"),
                     "cells": cells or case("cells.spice")}
            if edit:
                files = edit(files)
            for key, text in files.items():
                (folder / key).write_text(text)
            run = subprocess.run([sys.executable, str(SCRIPT), "--cdl", str(folder / "cdl"),
                                  "--spef", str(folder / "spef"), "--cells", str(folder / "cells"),
                                  "--name", "divider_logic", "--ports", ports, "--out", str(folder / "out.sp")],
                                 capture_output=True, text=True)
            out = (folder / "out.sp").read_text() if (folder / "out.sp").exists() else None
        return run, out

    def lines(self, out):
        return [line for line in out.splitlines() if line and not line.startswith("*")]

    # KNOWN ANSWER

    def test_divider(self):
        run, out = self.convert()
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("3 cells, 0.009 pF of wire", run.stdout)
        lines = self.lines(out)
        self.assertTrue(lines[0].startswith('.include "') and lines[0].endswith('/cells"'))
        self.assertEqual(lines[1], ".subckt divider_logic q_0_ clk rst_n vdd vss")
        self.assertEqual(lines[2], "x_1_ next q_0___reg vdd vss sg13g2_inv_1")
        self.assertEqual(lines[3], "xq_0___reg q_0___reg clk next rst_n vdd vss sg13g2_dfrbpq_1")
        self.assertEqual(lines[4], "xoutput1 q_0_ q_0___reg vdd vss sg13g2_inv_1")
        wires = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("cw")}
        self.assertEqual(wires, {"clk": 4e-15, "next": 1.5e-15, "q_0_": 1e-15, "q_0___reg": 2.5e-15})
        self.assertEqual(lines[-1], ".ends divider_logic")

    def test_port_order_follows_request(self):
        run, out = self.convert(ports="clk rst_n q[0]")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn(".subckt divider_logic clk rst_n q_0_ vdd vss", out)

    def test_escapes_placed_differently(self):
        # The flow's CDL writes a hierarchical net plain and its SPEF escapes the dot.
        run, out = self.convert(cdl=case("divider.cdl").replace("next", "gate.next"),
                                spef=case("divider_spef.txt").replace("*1 next", "*1 gate\\.next"))
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("x_1_ gate_next q_0___reg vdd vss sg13g2_inv_1", out)
        self.assertIn("gate_next vss 1.5000e-15", out)

    def test_capacitance_unit(self):
        run, out = self.convert(spef=case("divider_spef.txt").replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("cw0 clk vss 4.0000e-18", out)

    # BAD INPUT

    def test_ports_not_the_netlist(self):
        for ports in ("clk rst_n", "clk rst_n q[0] q[1]", "clk rst_n q"):
            with self.subTest(ports=ports):
                run, out = self.convert(ports=ports)
                self.assertEqual(run.returncode, 1)
                self.assertIn("are not the netlist's", run.stderr)
                self.assertIsNone(out)

    def test_unknown_cell(self):
        run, out = self.convert(cells=case("cells.spice").replace("sg13g2_inv_1", "sg13g2_inv_2"))
        self.assertEqual(run.returncode, 1)
        self.assertIn("sg13g2_inv_1 is not a kit cell", run.stderr)
        self.assertIsNone(out)

    def test_pin_count_differs(self):
        run, out = self.convert(cells=case("cells.spice").replace("Y A VDD VSS", "Y A B VDD VSS"))
        self.assertEqual(run.returncode, 1)
        self.assertIn("4 nets for the 5 pins of sg13g2_inv_1", run.stderr)

    def test_garbled_or_missing_wires(self):
        edits = {
            "unreadable total": lambda text: text.replace("*D_NET *3 0.004", "*D_NET *3 four"),
            "two points": lambda text: text.replace("*D_NET *3 0.004", "*D_NET *3 0.0.4"),
            "unmapped net": lambda text: text.replace("*4 q[0]\n", ""),
            "net twice": lambda text: text.replace("*D_NET *4 0.001", "*D_NET *3 0.001"),
            "no unit": lambda text: text.replace("*C_UNIT 1 PF\n", ""),
            "unknown unit": lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"),
            "foreign net": lambda text: text.replace("*4 q[0]", "*4 q[7]"),
            "no nets": lambda text: text.split("*D_NET")[0],
        }
        for what, edit in edits.items():
            with self.subTest(what=what):
                run, out = self.convert(spef=edit(case("divider_spef.txt")))
                self.assertEqual(run.returncode, 1, what)
                self.assertTrue(run.stderr.startswith("logic_netlist: "), run.stderr)
                self.assertIsNone(out)

    def test_garbled_netlist(self):
        edits = {
            "no subcircuit": lambda text: text.replace(".SUBCKT divider", "divider"),
            "stray line": lambda text: text.replace("Xoutput1", "Youtput1"),
            "no instance": lambda text: "\n".join(line for line in text.splitlines()
                                                  if not line.startswith(("X", "+ sg13g2"))),
            "two subcircuits": lambda text: text + ".SUBCKT other a\n",
        }
        for what, edit in edits.items():
            with self.subTest(what=what):
                run, out = self.convert(cdl=edit(case("divider.cdl")))
                self.assertEqual(run.returncode, 1, what)
                self.assertIsNone(out)

    def test_names_that_collide(self):
        cdl = case("divider.cdl").replace("X_1_ next", "X_1_ q_0_")
        run, out = self.convert(cdl=cdl)
        self.assertEqual(run.returncode, 1)
        self.assertIn("both become q_0_", run.stderr)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, str(SCRIPT), "--cdl", str(Path(folder) / "none.cdl"),
                                  "--spef", str(CASES / "divider_spef.txt"), "--cells", str(CASES / "cells.spice"),
                                  "--name", "x", "--ports", "clk", "--out", str(Path(folder) / "out.sp")],
                                 capture_output=True, text=True)
            self.assertEqual(run.returncode, 1)
            self.assertIn("none.cdl", run.stderr)
            self.assertFalse((Path(folder) / "out.sp").exists())

    def test_node_names(self):
        self.assertEqual(logic_netlist.node("count\\[1\\]"), "count_1_")
        self.assertEqual(logic_netlist.node("\\clknet_0_gate.gated_clk"), "clknet_0_gate_gated_clk")


if __name__ == "__main__":
    unittest.main()

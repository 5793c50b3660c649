import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"
RTL = ROOT / "rtl" / "calibration.sv"
FAULT = ROOT / "tests" / "faults" / "logic_margin_one_code.patch"

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

# Cases that each testbench must report: 33 thresholds at lags 0 to 4 and four forced
# failures, and the reset scenarios.
BENCH_CASES = 170
RESET_CASES = 14


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = int(value)
    return found


class LogicScripts(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp", "patch"):
            if not shutil.which(tool):
                raise AssertionError(f"{tool} not found on PATH")
        cls.scratch = Path(tempfile.mkdtemp(prefix="logic_bench_"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.scratch, ignore_errors=True)

    def run_script(self, kind, folder, *options, environment=None):
        return subprocess.run([sys.executable, str(SCRIPT), kind, *options],
                              cwd=ROOT, capture_output=True, text=True,
                              env=environment or dict(os.environ, SIGNOFF_DIR=str(self.scratch / folder)))

    def rtl_copy(self, name, edit):
        folder = self.scratch / name
        (folder / "rtl").mkdir(parents=True)
        path = folder / "rtl" / "calibration.sv"
        path.write_text(edit(RTL.read_text()))
        return path

    # DESIGN AS IT STANDS

    def test_bench_passes(self):
        for wait in (4, 5):
            with self.subTest(wait=wait):
                run = self.run_script("bench", f"bench_{wait}", "-P", f"WAIT={wait}")
                self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
                self.assertEqual(figures(run.stdout), {"failures": 0, "cases": BENCH_CASES})

    def test_wait_of_six_exceeds_64_cycles(self):
        # Six trials of a wait of 6, four samples and the registered input's cycle, after the
        # 3 edges of the release, take 69 cycles, so the bench must report the cycle limit.
        run = self.run_script("bench", "bench_6", "-P", "WAIT=6")
        self.assertGreater(figures(run.stdout)["failures"], 0, run.stdout)
        self.assertIn("took 69 cycles", run.stdout)

    def test_reset_passes(self):
        run = self.run_script("reset", "reset")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertEqual(figures(run.stdout),
                         {"unknown_outputs": 0, "failures": 0, "cases": RESET_CASES})

    # BROKEN LOGIC AND MODEL

    def test_fault_patch_caught(self):
        rtl = self.rtl_copy("fault", lambda text: text)
        subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=rtl.parents[1], check=True)
        self.assertNotEqual(rtl.read_text(), RTL.read_text())
        run = self.run_script("bench", "fault_run", "--rtl", str(rtl))
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertGreater(figures(run.stdout)["failures"], 0)
        self.assertIn("final code, expected 13", run.stdout)

    def test_lag_beyond_wait_fails(self):
        # The first sample comes WAIT + 1 edges after a code change, so a lag of WAIT is
        # the longest that the search can take.
        run = self.run_script("bench", "lag_4", "-P", "LAG_FIRST=4", "-P", "LAG_LAST=4")
        self.assertEqual(figures(run.stdout)["failures"], 0, run.stdout)
        run = self.run_script("bench", "lag_5", "-P", "LAG_FIRST=5", "-P", "LAG_LAST=5")
        self.assertGreater(figures(run.stdout)["failures"], 0, run.stdout)

    def test_output_left_out_of_reset(self):
        text = RTL.read_text()
        line = "            cal_fail   <= 1'b0;\n"
        self.assertEqual(text.count(line), 1)
        rtl = self.rtl_copy("no_reset", lambda text: text.replace(line, ""))
        run = self.run_script("reset", "no_reset_run", "--rtl", str(rtl))
        self.assertGreater(figures(run.stdout)["unknown_outputs"], 0, run.stdout)
        self.assertIn("UNKNOWN cal_fail", run.stdout)

    def test_clock_left_running_after_done_fails(self):
        text = RTL.read_text()
        enable = ".enable(!done),"
        self.assertEqual(text.count(enable), 1)
        rtl = self.rtl_copy("ungated", lambda text: text.replace(enable, ".enable(1'b1),"))
        run = self.run_script("reset", "ungated_run", "--rtl", str(rtl))
        self.assertEqual(run.returncode, 1)
        self.assertIn("clock edges reached the flip-flops after done", run.stdout)

    def test_reset_fails_when_search_is_wrong(self):
        rtl = self.rtl_copy("margin", lambda text: text.replace("+ 6'd3;", "+ 6'd2;"))
        run = self.run_script("reset", "margin_run", "--rtl", str(rtl))
        self.assertEqual(run.returncode, 1)
        self.assertIn("did not restart or finish", run.stderr)

    # SCRIPT FAILURES

    def test_compile_error_fails(self):
        rtl = self.rtl_copy("garbled", lambda text: text.replace("endmodule", ""))
        for kind in ("bench", "reset"):
            with self.subTest(kind=kind):
                run = self.run_script(kind, f"garbled_{kind}", "--rtl", str(rtl))
                self.assertEqual(run.returncode, 1)
                self.assertIn("iverilog failed", run.stderr)
                self.assertNotIn(" = ", run.stdout)

    def test_missing_rtl_fails(self):
        run = self.run_script("bench", "missing", "--rtl", str(self.scratch / "none.sv"))
        self.assertEqual(run.returncode, 1)
        self.assertNotIn("failures", run.stdout)

    def test_no_run_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        run = self.run_script("bench", "unused", environment=environment)
        self.assertEqual(run.returncode, 2)
        self.assertIn("SIGNOFF_DIR", run.stderr)

    def test_figures_parsed_once(self):
        names = ["failures", "cases"]
        self.assertEqual(logic.parse_figures("cases = 3\nFAIL x\nfailures = 0\n", names),
                         {"failures": 0, "cases": 3})
        for text in ("cases = 3\n",
                     "cases = 3\nfailures = 0\nfailures = 0\n",
                     "cases = 3\nfailures = x\n",
                     "cases = 3\nfailures = 1.5\n",
                     "cases = 3\nfailures = -1\n",
                     "cases = 3\nfailures =\n",
                     ""):
            with self.subTest(text=text):
                with self.assertRaises(logic.BenchError):
                    logic.parse_figures(text, names)


if __name__ == "__main__":
    unittest.main()

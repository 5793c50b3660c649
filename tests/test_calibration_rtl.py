import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TIMEOUT = 120

# deck, final_code, cal_fail, cycles from rst_n release to done
COSIM_CASES = [
    ("cosim_smoke", 13, 0, 48),
    ("cosim_no_pass", 31, 1, 48),
    ("cosim_zero_pass", 2, 0, 57),
]


def figures(text):
    """Each 'name = number' line once; a name printed twice or without a number fails."""
    found = {}
    for name, value in re.findall(r"(?m)^([A-Za-z_]\w*) = *(\S*)\s*$", text):
        if name in found:
            raise AssertionError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise AssertionError(f"{name} = {value!r} is not a number") from None
    return found


def require(tool):
    path = shutil.which(tool)
    if not path:
        raise AssertionError(f"{tool} not found on PATH")
    return path


class CalibrationLogic(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp", "ngspice"):
            require(tool)
        cls.scratch = Path(tempfile.mkdtemp(prefix="calibration_rtl_"))
        build = cls.scratch / "build" / "cosim"
        subprocess.run([str(ROOT / "tools" / "build_cosim.sh"), str(build)],
                       check=True, capture_output=True, text=True, timeout=TIMEOUT)
        for name in ("calibration_cosim.vvp", "calibration_cosim.inc"):
            if not (build / name).is_file():
                raise AssertionError(f"build_cosim.sh did not write {name}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.scratch, ignore_errors=True)

    # NGSPICE D_COSIM

    def run_deck(self, deck):
        # The fresh build is searched before the project root, so a stale
        # build/cosim in the tree cannot stand in for it.
        folder = self.scratch / f"run_{deck}"
        folder.mkdir()
        (folder / ".spiceinit").write_text(
            "set num_threads=1\n"
            f"setcs sourcepath = ( $sourcepath '{self.scratch}' '{ROOT}' )\n")
        environment = dict(os.environ, ROOT=str(ROOT))
        run = subprocess.run(["ngspice", "-b", str(CASES / f"{deck}.sp")], cwd=folder,
                             env=environment, capture_output=True, text=True,
                             timeout=TIMEOUT)
        log = run.stdout + run.stderr
        self.assertEqual(run.returncode, 0, log)
        self.assertNotIn("mismatched XSPICE/co-simulator", log)
        self.assertNotRegex(log, r"(?i)\berror\b")
        return figures(log)

    def test_cosim_cases(self):
        for deck, code, fail, cycles in COSIM_CASES:
            with self.subTest(deck=deck):
                result = self.run_deck(deck)
                for name in ("final_code", "cycles", "cal_fail"):
                    self.assertIn(name, result)
                self.assertEqual(result["final_code"], code)
                self.assertEqual(result["cal_fail"], fail)
                self.assertEqual(result["cycles"], cycles)
                self.assertLessEqual(result["cycles"], 64)


if __name__ == "__main__":
    unittest.main()

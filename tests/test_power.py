import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import power  # noqa: E402
from decks import DeckError  # noqa: E402

ANALOG = "analog_mw = 1.477\nanalog_20_cycles_mw = 1.479\nanalog_10_cycles_mw = 1.482\n"
LOGIC = "logic_mw = 0.0031\nlogic_search_mw = 0.136\nlogic_code = 11\nlogic_cal_fail = 0\n"


class Total(unittest.TestCase):

    def test_logic_added_to_analog(self):
        figures = power.total(ANALOG, LOGIC)
        self.assertAlmostEqual(figures["total_mw"], 1.4801)
        self.assertEqual(figures["analog_mw"], 1.477)
        self.assertEqual(figures["logic_mw"], 0.0031)
        self.assertEqual(figures["logic_search_mw"], 0.136)

    def test_order_of_runs_matters(self):
        # Each run's figures are read from its own log only.
        with self.assertRaises(DeckError):
            power.total(LOGIC, ANALOG)

    def test_logic_that_ends_elsewhere_is_not_read(self):
        for edit in (("logic_code = 11", "logic_code = 12"), ("logic_code = 11", "logic_code = 31"),
                     ("logic_cal_fail = 0", "logic_cal_fail = 1")):
            with self.subTest(edit=edit):
                with self.assertRaises(DeckError) as raised:
                    power.total(ANALOG, LOGIC.replace(*edit))
                self.assertIn("expected code 11", str(raised.exception))

    def test_missing_or_garbled_figures(self):
        for analog, logic in ((ANALOG.replace("analog_mw = 1.477\n", ""), LOGIC),
                              (ANALOG, LOGIC.replace("logic_mw = 0.0031\n", "")),
                              (ANALOG, LOGIC.replace("logic_mw = 0.0031", "logic_mw = nan")),
                              (ANALOG, LOGIC + "logic_mw = 0.2\n"),
                              (ANALOG.replace("1.477", "1.477mW"), LOGIC)):
            with self.subTest(analog=analog, logic=logic):
                with self.assertRaises(DeckError):
                    power.total(analog, logic)

    def test_without_the_sign_off_environment(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        run = subprocess.run([sys.executable, str(ROOT / "benches" / "power.py")], env=environment,
                             capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("SIGNOFF_DIR is not set", run.stderr)
        self.assertNotIn("total_mw", run.stdout)


if __name__ == "__main__":
    unittest.main()

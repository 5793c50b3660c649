import importlib.util
import sys
import unittest
from pathlib import Path

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))
spec = importlib.util.spec_from_file_location("extract", LAYOUT / "extract.py")
extract = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extract)

FINGER = "X{name} {drain} g {source} vdd sg13_lv_pmos ad={ad} pd={pd} as={as_} ps={ps} w=5u l=0.2u pre_layout=0"


def finger(name, drain, source, ad="1p", pd="6u", as_="2p", ps="10u", gate="g"):
    return FINGER.format(name=name, drain=drain, source=source, ad=ad, pd=pd, as_=as_, ps=ps).replace(" g ", f" {gate} ")


def sizes(line):
    return dict(word.split("=") for word in line.split()[6:])


class MergeFingers(unittest.TestCase):
    def test_turned_finger_swaps_its_areas(self):
        text = "\n".join([".subckt cell a b g vdd", finger(1, "a", "b", ad="1p", as_="3p"),
                          finger(2, "b", "a", ad="5p", as_="2p", pd="8u", ps="4u"), ".ends cell"])
        merged, fingers, devices = extract.merge_fingers(text)
        lines = merged.splitlines()
        self.assertEqual((fingers, devices), (2, 1))
        self.assertEqual(lines[1].split()[1:6], ["a", "g", "b", "vdd", "sg13_lv_pmos"])
        found = sizes(lines[1])
        self.assertEqual(found["m"], "2")
        self.assertEqual(found["w"], "5u")
        self.assertAlmostEqual(float(found["ad"]), 1.5e-12)
        self.assertAlmostEqual(float(found["as"]), 4e-12)
        self.assertAlmostEqual(float(found["pd"]), 5e-6)
        self.assertAlmostEqual(float(found["ps"]), 9e-6)
        self.assertEqual(lines[-1], ".ends cell")

    def test_other_gate_or_nets_stay_apart(self):
        text = "\n".join([finger(1, "a", "b"), finger(2, "a", "b", gate="h"), finger(3, "a", "c"), finger(4, "a", "b")])
        merged, fingers, devices = extract.merge_fingers(text)
        self.assertEqual((fingers, devices), (4, 3))
        self.assertEqual([sizes(line)["m"] for line in merged.splitlines()], ["2", "1", "1"])

    def test_other_lines_kept_in_place(self):
        text = "\n".join(["* cell", "X9 a b cap_cmim l=2u w=2u", finger(1, "a", "b")])
        merged, _, _ = extract.merge_fingers(text)
        self.assertEqual(merged.splitlines()[:2], ["* cell", "X9 a b cap_cmim l=2u w=2u"])

    def test_finger_count_refused(self):
        with self.assertRaises(SystemExit):
            extract.merge_fingers(finger(1, "a", "b") + " ng=2")

    def test_missing_size_refused(self):
        with self.assertRaises(SystemExit):
            extract.merge_fingers(finger(1, "a", "b").replace(" ps=10u", ""))


if __name__ == "__main__":
    unittest.main()

import importlib.util
import os
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "cpu_table.py"
spec = importlib.util.spec_from_file_location("cpu_table", SCRIPT)
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)
TableError = cpu_table.TableError
HEADER = "pid,started,folder,command,cpu_s\n"


def stat_line(name, parent, user_ticks, system_ticks, started):
    # fields after the name: state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt
    # utime stime cutime cstime priority nice threads itrealvalue starttime
    rest = ["S", parent, 1, 1, 0, -1, 0, 0, 0, 0, 0, user_ticks, system_ticks, 7, 7, 20, 0, 1, 0, started]
    return f"4242 ({name}) " + " ".join(str(field) for field in rest) + " 0 0 0\n"


def samples(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class ProcessStat(unittest.TestCase):
    def test_user_and_system_added(self):
        ticks = cpu_table.TICKS
        cpu, started = cpu_table.process_cpu(stat_line("ngspice", 10, 3 * ticks, ticks, 555))
        self.assertAlmostEqual(cpu, 4.0)
        self.assertEqual(started, 555)

    def test_children_not_counted(self):
        ticks = cpu_table.TICKS
        cpu, _ = cpu_table.process_cpu(stat_line("make", 10, ticks, 0, 1))
        self.assertAlmostEqual(cpu, 1.0)

    def test_name_with_spaces_and_brackets(self):
        ticks = cpu_table.TICKS
        cpu, _ = cpu_table.process_cpu(stat_line("a (b) c", 10, 2 * ticks, 0, 1))
        self.assertAlmostEqual(cpu, 2.0)
        self.assertEqual(cpu_table.parent_of(stat_line("a (b) c", 77, 0, 0, 1)), 77)

    def test_short_line(self):
        with self.assertRaises(TableError):
            cpu_table.process_cpu("4242 (ngspice) S 1 2 3\n")


class RunNames(unittest.TestCase):
    def test_run_folder_in_clone(self):
        name = cpu_table.run_of("/ci/clone/build/signoff/modulator/spec/density_150mv/typical", "/ci/clone")
        self.assertEqual(name, "modulator/spec/density_150mv/typical")

    def test_fault_copy_elsewhere(self):
        name = cpu_table.run_of("/tmp/copy/build/signoff/modulator/spec/model/slow", "/ci/clone")
        self.assertEqual(name, "modulator/spec/model/slow")

    def test_innermost_output_folder(self):
        folder = "/ci/clone/build/signoff/modulator/faults/x/build/signoff/modulator/spec/calibration/fast"
        self.assertEqual(cpu_table.run_of(folder, "/ci/clone"), "modulator/spec/calibration/fast")

    def test_other_folders(self):
        self.assertEqual(cpu_table.run_of("/ci/clone/build/flow", "/ci/clone"), "build/flow")
        self.assertEqual(cpu_table.run_of("/ci/clone", "/ci/clone"), ".")
        self.assertEqual(cpu_table.run_of("/opt/other", "/ci/clone"), "/opt/other")


class Table(unittest.TestCase):
    def test_processes_of_a_run_added(self):
        path = samples(HEADER + "1,5,/c/build/signoff/m/spec/a/typical,ngspice,60\n"
                       "2,6,/c/build/signoff/m/spec/a/typical,python3,30\n"
                       "3,7,/c/build/signoff/m/spec/b/typical,ngspice,120\n")
        runs = cpu_table.totals(cpu_table.read(path), "/c")
        self.assertEqual(runs, {"m/spec/a/typical": 90.0, "m/spec/b/typical": 120.0})

    def test_longest_in_either_order(self):
        for runs in ({"a": 60.0, "b": 600.0}, {"a": 600.0, "b": 60.0}):
            text = cpu_table.table(runs)
            longest = max(runs, key=runs.get)
            self.assertIn(f"longest {longest}, 10.0 minutes", text)
            self.assertIn("total 11.0 CPU minutes in 2 runs", text)
            self.assertLess(text.index(f"* - {longest}"), text.index(f"* - {min(runs, key=runs.get)}"))

    def test_missing_header(self):
        with self.assertRaises(TableError):
            cpu_table.read(samples("1,5,/c,ngspice,60\n"))

    def test_garbled_time(self):
        with self.assertRaises(TableError):
            cpu_table.read(samples(HEADER + "1,5,/c,ngspice,sixty\n"))

    def test_short_row(self):
        with self.assertRaises(TableError):
            cpu_table.read(samples(HEADER + "1,5,/c\n"))

    def test_empty(self):
        with self.assertRaises(TableError):
            cpu_table.read(samples(HEADER))
        with self.assertRaises(TableError):
            cpu_table.read(samples(""))

    def test_missing_file(self):
        with self.assertRaises(OSError):
            cpu_table.read("/nonexistent/cpu.csv")


class Sampling(unittest.TestCase):
    def test_own_child_sampled(self):
        # The child burns 0.3 s of CPU and then sleeps, so its last sample must show 0.3 s.
        child = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                                  "while time.process_time() < end: pass\ntime.sleep(5)"],
                                 cwd=tempfile.gettempdir())
        try:
            for _ in range(40):
                time.sleep(0.1)
                mine = [value for (pid, _), value in cpu_table.snapshot(os.getpid()).items() if pid == child.pid]
                if mine and mine[0][2] >= 0.29:
                    break
        finally:
            child.kill()
            child.wait()
        self.assertEqual(len(mine), 1)
        folder, command, cpu = mine[0]
        self.assertEqual(folder, str(Path(tempfile.gettempdir()).resolve()))
        self.assertIn("process_time", command)
        self.assertGreater(cpu, 0.28)
        self.assertLess(cpu, 0.6)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
import sys
import unittest
from pathlib import Path

# The plain closing line "N passed, N failed" is what CI reads.
suite = unittest.defaultTestLoader.discover(str(Path(__file__).resolve().parent), top_level_dir=str(Path(__file__).resolve().parent))
result = unittest.TextTestRunner(verbosity=1).run(suite)
failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
skipped = len(result.skipped)
print(f"unit tests: {result.testsRun - failed - skipped} passed, {failed} failed" + (f", {skipped} skipped" if skipped else ""))
sys.exit(1 if failed or result.testsRun == 0 else 0)

# ======================================================================
# test_clock_bars.py
# Cases for the power-clock bar clearance check
# ======================================================================
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
SCRIPT = HERE / "clock_bars.py"
sys.path.insert(0, str(HERE))
import clock_bars  # noqa: E402


def macro(left, right, width=1.38):
    return (f"MACRO x\n  SIZE {width:.3f} BY 2.380 ;\n  PIN PC\n    PORT\n      LAYER met2 ;\n"
            f"        RECT {left:.3f} 1.730 {right:.3f} 2.010 ;\n    END\n  END PC\nEND x\n")


class ClockBars(unittest.TestCase):

    def run_on(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cell.lef")
            pathlib.Path(path).write_text(text)
            return subprocess.run([sys.executable, str(SCRIPT), path], capture_output=True, text=True)

    # Committed views
    def test_committed_cells_clear(self):
        paths = sorted(str(path) for path in (ROOT / "lef").glob("dcs_*.lef"))
        self.assertTrue(paths)
        result = subprocess.run([sys.executable, str(SCRIPT), *paths], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    # Limits
    def test_at_the_limit_passes(self):
        self.assertEqual(self.run_on(macro(0.070, 1.310)).returncode, 0)

    def test_just_past_left_fails(self):
        self.assertEqual(self.run_on(macro(0.065, 1.310)).returncode, 1)

    def test_just_past_right_fails(self):
        self.assertEqual(self.run_on(macro(0.070, 1.315)).returncode, 1)

    # Least of two
    def test_least_in_both_orders(self):
        self.assertAlmostEqual(clock_bars.clearance(1.0, [(0.1, 0, 0.8, 1), (0.3, 0, 0.95, 1)]), 0.05)
        self.assertAlmostEqual(clock_bars.clearance(1.0, [(0.3, 0, 0.95, 1), (0.1, 0, 0.8, 1)]), 0.05)

    # Bad input
    def test_missing_file_fails(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "no_such.lef"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)

    def test_garbled_rect_fails(self):
        self.assertEqual(self.run_on(macro(0.07, 1.31).replace("1.730 ", "x ")).returncode, 2)

    def test_missing_size_fails(self):
        self.assertEqual(self.run_on(macro(0.07, 1.31).replace("SIZE", "SIZ")).returncode, 2)


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "headroom"
sys.path.insert(0, str(ROOT / "benches"))

import headroom  # noqa: E402
import stagesim  # noqa: E402


def printed(folder, temp):
    out = io.StringIO()
    with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": str(temp)}), contextlib.redirect_stdout(out):
        headroom.main()
    return out.getvalue()


class Headroom(unittest.TestCase):
    def test_thermal_floor_and_pmos_sign(self):
        # 4kT/q is 103.5 mV at 27 C and 80.4 mV at -40 C
        self.assertAlmostEqual(headroom.headroom(0.3, 0.15, 27), 0.15)
        self.assertAlmostEqual(headroom.headroom(-0.25, -0.2, 27), 0.05)
        self.assertAlmostEqual(headroom.headroom(0.14, 0.05, 26.85), 0.14 - 0.10341, places=5)
        self.assertAlmostEqual(headroom.headroom(0.14, 0.05, -40), 0.14 - 0.08037, places=5)

    def test_switches_and_other_cells_left_out(self):
        kept = headroom.saturated(headroom.read_table((CASES / "devices_mid.txt").read_text()))
        self.assertEqual(sorted(kept), ["xbias.xm_nb", "xota.xm_loada", "xota.xm_tail"])


class Report(unittest.TestCase):
    def test_least_at_mid_swing_and_over_the_swing(self):
        figures = printed(CASES, 27)
        self.assertAlmostEqual(stagesim.figures(figures)["headroom_mv"], 36.5, delta=0.05)
        self.assertIn("headroom_device: xbias.xm_nb\n", figures)
        self.assertAlmostEqual(stagesim.figures(figures)["headroom_swing_mv"], 20.0, delta=0.05)
        self.assertIn("headroom_swing_device: xota.xm_loada at the top of the swing\n", figures)

    def test_temperature_moves_the_least(self):
        figures = printed(CASES, -40)
        self.assertAlmostEqual(stagesim.figures(figures)["headroom_mv"], 50.0, delta=0.05)
        self.assertIn("headroom_device: xota.xm_loada\n", figures)

    def test_device_lines_are_no_figures(self):
        self.assertEqual(sorted(stagesim.figures(printed(CASES, 27))), ["headroom_mv", "headroom_swing_mv"])


class BadTables(unittest.TestCase):
    def altered(self, change):
        """A copy of the tables with the mid-swing one changed, and the script's exit status on it."""
        with tempfile.TemporaryDirectory() as folder:
            for path in CASES.iterdir():
                shutil.copy(path, folder)
            mid = Path(folder, "devices_mid.txt")
            if change is None:
                mid.unlink()
            else:
                mid.write_text(change(mid.read_text()))
            with self.assertRaises(headroom.TableError):
                printed(folder, 27)
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], capture_output=True, text=True,
                                  env=os.environ | {"SIGNOFF_DIR": folder, "SIGNOFF_TEMP": "27"})
            self.assertEqual(done.returncode, 1)
            self.assertNotIn("headroom_mv", done.stdout)

    def test_missing_table(self):
        self.altered(None)

    def test_empty_table(self):
        self.altered(lambda text: "")

    def test_missing_value(self):
        self.altered(lambda text: text.replace("      vdsat                   0.1\n", ""))

    def test_garbled_number(self):
        self.altered(lambda text: text.replace("0.14", "0.l4"))

    def test_number_that_is_nan(self):
        self.altered(lambda text: text.replace("0.14", "nan"))

    def test_unread_line(self):
        self.altered(lambda text: text + "Error: no matching instances\n")

    def test_no_device_of_the_cells(self):
        self.altered(lambda text: text.replace("m.xota.", "m.xotb.").replace("m.xbias.", "m.xbiat."))

    def test_missing_temperature(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(CASES)}):
            os.environ.pop("SIGNOFF_TEMP", None)
            with self.assertRaises(headroom.TableError):
                headroom.main()


if __name__ == "__main__":
    unittest.main()

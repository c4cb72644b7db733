import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

from spice_run import simulate  # noqa: E402

INCLUDE = ROOT / "benches" / "overshoot_margin.inc"


def margins(*overshoots):
    """The loop bench's reading of each overshoot, run in ngspice."""
    lines = ["overshoot to phase margin", "rload one 0 1k", "vone one 0 1", ".control", "op",
             f"let overshoot = vector({len(overshoots)})"]
    lines += [f"let overshoot[{index}] = {value}" for index, value in enumerate(overshoots)]
    lines += [f".include {INCLUDE}"]
    lines += [f"let margin{index} = margin[{index}]\necho \"margin{index} = $&margin{index}\"" for index in range(len(overshoots))]
    lines += [".endc", ".end"]
    figures = simulate("\n".join(lines))
    return [figures[f"margin{index}"] for index in range(len(overshoots))]


class OvershootMargin(unittest.TestCase):
    def test_known_answers(self):
        # A damping of 0.5 overshoots by 16.3 % and leaves 51.8 degrees; critical damping leaves 76.3.
        damped, half, critical, fifteen = margins(0.16303, 0.5, 0, 0.15)
        self.assertAlmostEqual(damped, 51.83, delta=0.05)
        self.assertAlmostEqual(half, 24.29, delta=0.05)
        self.assertAlmostEqual(critical, 76.35, delta=0.05)
        self.assertAlmostEqual(fifteen, 53.17, delta=0.05)

    def test_no_overshoot_reads_as_critical_damping(self):
        for margin in margins(-0.01, 1e-5, 1e-4):
            self.assertAlmostEqual(margin, 76.35, delta=0.05)

    def test_loop_bench_uses_the_include(self):
        control = re.search(r"(?ms)^\.control$(.*)^\.endc$", (ROOT / "benches" / "loop.sp").read_text())[1]
        self.assertIn(f".include {INCLUDE.name}", control.splitlines())


if __name__ == "__main__":
    unittest.main()

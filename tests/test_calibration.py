import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import calibration  # noqa: E402


def code(levels):
    """The code that the deck's expression gives for trim pin levels in volts."""
    values = {f"level_trim{bit}": levels.get(bit, 0.0) for bit in range(6)}
    return eval(calibration.code_expression().replace(" gt ", " > "), {}, values)


class Code(unittest.TestCase):
    def test_each_pin_has_its_weight(self):
        for bit in range(6):
            self.assertEqual(code({bit: 1.8}), 2 ** bit)

    def test_known_code(self):
        self.assertEqual(code({0: 1.8, 2: 1.8, 5: 1.8}), 37)
        self.assertEqual(code({1: 1.8, 3: 1.8, 4: 1.8}), 26)

    def test_threshold_at_half_supply(self):
        self.assertEqual(code({5: 0.85, 4: 0.95}), 16)


class Pins(unittest.TestCase):
    def test_bridge_order_follows_the_logic_wrapper(self):
        # sg_cal_cosim maps each output to a bit of pins_out; the deck lists them from the top bit down.
        text = (ROOT / "rtl" / "sg_cal_cosim.sv").read_text()
        bits = {}
        for name, high, low in re.findall(r"\.(\w+)\s*\(pins_out\[(\d+)(?::(\d+))?\]\)", text):
            if low:
                bits.update({int(low) + index: f"{name}{index}" for index in range(int(high) - int(low) + 1)})
            else:
                bits[int(high)] = name
        self.assertEqual(sorted(bits), list(range(10)))
        self.assertEqual(calibration.OUTPUTS, [bits[index] for index in sorted(bits, reverse=True)])


class Cycles(unittest.TestCase):
    def test_counts_edges_after_release(self):
        # Edges at 1.0 us + k * 200 ns; release at 2.5 us, done just after the 33rd edge (9.0 us).
        self.assertEqual(calibration.edges_between(2.50005e-6, 9.0015e-6), 33)
        self.assertEqual(calibration.edges_between(2.50005e-6, 8.8015e-6), 32)

    def test_done_before_release_fails(self):
        with self.assertRaises(ValueError):
            calibration.edges_between(9.0e-6, 2.5e-6)


if __name__ == "__main__":
    unittest.main()

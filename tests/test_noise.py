import contextlib
import io
import re
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import noise  # noqa: E402
import stagesim  # noqa: E402

ENVIRONMENT = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": ".",
               "SIGNOFF_TEMP": "26.85", "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}


def netlist(sampling_units, feedback_units):
    """A stage netlist with its own numbers of 10 um x 10 um units."""
    units = [f"xcs_p{index} sa bsp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1" for index in range(sampling_units)]
    units += [f"xcf_p{index} sa bfp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1" for index in range(feedback_units)]
    return "\n".join(units + ["cwire_sa sa vss 20f"])


class Bench:
    """noise.main on a given netlist, with each simulation answering with given figures."""

    def __init__(self, text, hold, points=None):
        self.text, self.hold, self.points = text, hold, points or {}

    def run(self, deck, name, folder, wanted):
        if name == "capacitance":
            return {"parasitic": 0.1e-12, "unit": 0.2e-12}
        code = int(re.fullmatch(r"hold_code(\d+)", name)[1])
        assert noise.logic_pins(code) in deck
        offset, level = self.points.get(code, (0.001, 0.9))
        return {"onoise": self.hold[code], "output_offset": offset, "summing_level": level}

    def figures(self):
        printed = io.StringIO()
        with mock.patch.object(stagesim, "environment", return_value=ENVIRONMENT), \
                mock.patch.object(stagesim, "stage_netlist", return_value=self.text), \
                mock.patch.object(stagesim, "run", side_effect=self.run), contextlib.redirect_stdout(printed):
            noise.main()
        return stagesim.figures(printed.getvalue())


EVEN = {0: 200e-6, 32: 200e-6, 63: 200e-6}


class SampledNoise(unittest.TestCase):
    # 2kT(Cs + Cf + Cp)/Cf^2 at 300 K with a 0.2 pF unit and 0.1 pF at the summing node
    def test_more_sampling_than_feedback(self):
        figures = Bench(netlist(3, 2), EVEN).figures()
        self.assertAlmostEqual(figures["sampling_pf"], 0.6, places=4)
        self.assertAlmostEqual(figures["feedback_pf"], 0.4, places=4)
        self.assertAlmostEqual(figures["ktc_uvrms"], 238.65, delta=0.02)

    def test_more_feedback_than_sampling(self):
        figures = Bench(netlist(2, 3), EVEN).figures()
        self.assertAlmostEqual(figures["sampling_pf"], 0.4, places=4)
        self.assertAlmostEqual(figures["feedback_pf"], 0.6, places=4)
        self.assertAlmostEqual(figures["ktc_uvrms"], 159.10, delta=0.02)


class WorstCode(unittest.TestCase):
    def test_worst_code_in_the_middle(self):
        figures = Bench(netlist(3, 3), {0: 200e-6, 32: 240e-6, 63: 220e-6}).figures()
        self.assertAlmostEqual(figures["hold_uvrms"], 240.0)
        self.assertAlmostEqual(figures["hold_code0_uvrms"], 200.0)
        self.assertAlmostEqual(figures["hold_code63_uvrms"], 220.0)
        self.assertAlmostEqual(figures["total_uvrms"] ** 2, figures["ktc_uvrms"] ** 2 + 240.0 ** 2, delta=1.0)

    def test_worst_code_at_each_end(self):
        self.assertAlmostEqual(Bench(netlist(3, 3), {0: 260e-6, 32: 240e-6, 63: 220e-6}).figures()["hold_uvrms"], 260.0)
        self.assertAlmostEqual(Bench(netlist(3, 3), {0: 200e-6, 32: 240e-6, 63: 250e-6}).figures()["hold_uvrms"], 250.0)

    def test_trim_pins_carry_the_code(self):
        pins = noise.logic_pins(37)
        high = sorted(int(bit) for bit in re.findall(r"(?m)^xtrim(\d) vdd_logic trim\1 ", pins))
        self.assertEqual(high, [0, 2, 5])


class OperatingPoint(unittest.TestCase):
    def test_good_point_passes(self):
        Bench(netlist(3, 3), EVEN, {32: (0.04, 1.05)}).figures()

    def test_output_offset_fails(self):
        for code in noise.CODES:
            with self.assertRaises(stagesim.SimulationError):
                Bench(netlist(3, 3), EVEN, {code: (0.06, 0.9)}).figures()
        with self.assertRaises(stagesim.SimulationError):
            Bench(netlist(3, 3), EVEN, {63: (-0.06, 0.9)}).figures()

    def test_summing_level_fails(self):
        with self.assertRaises(stagesim.SimulationError):
            Bench(netlist(3, 3), EVEN, {0: (0.0, 1.15)}).figures()
        with self.assertRaises(stagesim.SimulationError):
            Bench(netlist(3, 3), EVEN, {32: (0.0, 0.65)}).figures()

    def test_missing_capacitors_fail(self):
        with self.assertRaises(stagesim.SimulationError):
            Bench(netlist(0, 3), EVEN).figures()


if __name__ == "__main__":
    unittest.main()

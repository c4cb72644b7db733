import math
import os
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import calibration  # noqa: E402
import stagesim  # noqa: E402
import trim_search  # noqa: E402


class Figures(unittest.TestCase):
    def test_reads_printed_figures(self):
        text = "onoise = 2.5e-04\nnoise: note\n  code = 37\n"
        self.assertEqual(stagesim.figures(text), {"onoise": 2.5e-4, "code": 37.0})

    def test_keeps_the_last_of_a_repeated_name(self):
        self.assertEqual(stagesim.figures("held0 = 1.0\nheld0 = 1.2\n")["held0"], 1.2)
        self.assertEqual(stagesim.figures("held0 = 1.2\nheld0 = 1.0\n")["held0"], 1.0)

    def test_garbled_line_is_no_figure(self):
        self.assertEqual(stagesim.figures("onoise = 2.5e-04 V extra\nonoise == 3\n"), {})

    def test_errors_are_found(self):
        self.assertTrue(stagesim.failures("Error: no such vector onoise_total"))
        self.assertTrue(stagesim.failures("doAnalyses: TRAN:  Timestep too small"))
        self.assertFalse(stagesim.failures("Reference value :  1.00000e-06"))


class SampledNoise(unittest.TestCase):
    def test_known_answer(self):
        # 2kT(Cs + Cf + Cp)/Cf^2 at 27 C, 0.6 pF, 0.6 pF, 0.2 pF: 179.5 uVrms
        power = stagesim.sampled_noise_v2(26.85, 0.6e-12, 0.6e-12, 0.2e-12)
        self.assertAlmostEqual(math.sqrt(power) * 1e6, 179.49, places=1)

    def test_feedback_capacitor_is_squared(self):
        small = stagesim.sampled_noise_v2(27, 0.6e-12, 0.3e-12, 0.2e-12)
        large = stagesim.sampled_noise_v2(27, 0.6e-12, 0.6e-12, 0.2e-12)
        self.assertAlmostEqual(small / large, (1.1 / 0.09) / (1.4 / 0.36), places=6)

    def test_temperature_in_kelvin(self):
        hot = stagesim.sampled_noise_v2(125, 0.6e-12, 0.6e-12, 0.2e-12)
        cold = stagesim.sampled_noise_v2(-40, 0.6e-12, 0.6e-12, 0.2e-12)
        self.assertAlmostEqual(hot / cold, 398.15 / 233.15, places=6)

    def test_bad_capacitance_fails(self):
        with self.assertRaises(ValueError):
            stagesim.sampled_noise_v2(27, 0.6e-12, 0, 0.2e-12)

    def test_total_adds_powers(self):
        self.assertAlmostEqual(stagesim.total_uvrms(9e-8, 16e-8), 500.0, places=6)


class Netlist(unittest.TestCase):
    def test_stage_capacitors_are_read(self):
        self.assertEqual(stagesim.mim_units("xcs_p"), [(10.0, 10.0)] * 3)
        self.assertAlmostEqual(stagesim.wire_estimate("cwire_sa"), 20e-15)

    def test_missing_capacitor_fails(self):
        with self.assertRaises(stagesim.SimulationError):
            stagesim.mim_units("xnothing")
        with self.assertRaises(stagesim.SimulationError):
            stagesim.wire_estimate("cwire_nothing")

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(stagesim.SimulationError):
                stagesim.environment()


class Offset(unittest.TestCase):
    def test_half_the_mean_output_in_millivolts(self):
        lines = stagesim.offset_reading("after", ["1u", "2u"]).splitlines()
        self.assertEqual(lines, ["meas tran after0 find output_diff at=1u",
                                 "meas tran after1 find output_diff at=2u",
                                 "let after = (after0 + after1) / 4 * 1000"])


class Search(unittest.TestCase):
    def test_plan_follows_the_calibration_sequence(self):
        plan = trim_search.Plan()
        self.assertEqual(len(plan.decide), 6)
        self.assertEqual(plan.decide[0] - plan.bit_start[0], 5)
        self.assertLess(plan.before[-1], plan.cal_on)
        self.assertGreater(plan.after[0], plan.cal_off + 1)
        self.assertLess(plan.hold_end(plan.after[-1]), trim_search.edge(plan.end))

    def test_decision_clears_on_a_high_comparator(self):
        lines = trim_search.decision_lines(5, 1.8).splitlines()
        self.assertIn("if decision > 0.9000", lines)
        self.assertIn("  alter vtrim5 dc = 0", lines)
        self.assertIn("alter vtrim4 dc = 1.8000", lines)
        self.assertNotIn("alter vtrim-1", trim_search.decision_lines(0, 1.8))

    def test_logic_source_steps(self):
        self.assertEqual(trim_search.pwl([(1e-6, 1), (2e-6, 0)]),
                         "0 0 1.0000e-06 {0*vdd} 1.0001e-06 {1*vdd} 2.0000e-06 {1*vdd} 2.0001e-06 {0*vdd}")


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

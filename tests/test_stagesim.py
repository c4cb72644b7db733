import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stagesim  # noqa: E402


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


class Run(unittest.TestCase):
    """ngspice stands in as a process that gives a known log and exit status."""

    def run_with(self, log, status, wanted=("onoise",)):
        done = subprocess.CompletedProcess(["ngspice"], status, stdout=log, stderr="")
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(stagesim.subprocess, "run", return_value=done):
            values = stagesim.run("deck\n.end\n", "hold", folder, list(wanted))
            self.assertEqual(Path(folder, "hold.log").read_text(), log)
            return values

    def test_clean_run_gives_its_figures(self):
        self.assertEqual(self.run_with("onoise = 2.5e-04\n", 0), {"onoise": 2.5e-4})

    def test_exit_status_fails(self):
        with self.assertRaises(stagesim.SimulationError):
            self.run_with("onoise = 2.5e-04\n", 1)

    def test_missing_figure_fails(self):
        with self.assertRaises(stagesim.SimulationError):
            self.run_with("onoise = 2.5e-04\n", 0, ["onoise", "unit"])
        with self.assertRaises(stagesim.SimulationError):
            self.run_with("", 0)

    def test_figure_that_is_no_number_fails(self):
        with self.assertRaises(stagesim.SimulationError):
            self.run_with("onoise = nan\n", 0)

    def test_error_line_fails(self):
        with self.assertRaises(stagesim.SimulationError):
            self.run_with("Error: no such vector onoise_total\nonoise = 2.5e-04\n", 0)


if __name__ == "__main__":
    unittest.main()

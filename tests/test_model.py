import contextlib
import io
import math
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
import stagesim  # noqa: E402

ENVIRONMENT = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": ".",
               "SIGNOFF_TEMP": "26.85", "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}

# A model with round numbers: beta 0.4, gain error 1/(beta A0) of 1e-4, no offset at code 32
PARAMETERS = {"A0": 25000.0, "BETA": 0.4, "GAIN": 2.0, "BANDWIDTH_HZ": 25e6, "SLEW_V_PER_US": 60.0,
              "VOS_V": -0.25e-3, "TRIM_STEP_V": 0.5e-3, "NOISE_VRMS": 0.0, "SEED": 1}


def tone(samples, cycles, amplitude, phase=0.3):
    return [amplitude * math.sin(2 * math.pi * cycles * index / samples + phase) for index in range(samples)]


class Sndr(unittest.TestCase):
    def test_spur_60_db_down(self):
        record = [a + b for a, b in zip(tone(256, 127, 1.0), tone(256, 5, 1e-3))]
        self.assertAlmostEqual(model.sndr_db(record, 127), 60.0, places=3)

    def test_dc_is_not_counted(self):
        record = [a + b + 0.1 for a, b in zip(tone(256, 127, 1.0), tone(256, 5, 1e-3))]
        self.assertAlmostEqual(model.sndr_db(record, 127), 60.0, places=3)

    def test_known_white_noise(self):
        # 1 V amplitude over 0.707 mV rms is 60 dB; 256 samples leave about 0.3 dB of spread.
        draw = random.Random(5)
        record = [value + draw.gauss(0, math.sqrt(0.5) * 1e-3) for value in tone(256, 127, 1.0)]
        self.assertAlmostEqual(model.sndr_db(record, 127), 60.0, delta=1.0)

    def test_amplitude_counts_as_power(self):
        record = [a + b for a, b in zip(tone(256, 127, 0.5), tone(256, 3, 1e-3))]
        self.assertAlmostEqual(model.sndr_db(record, 127), 20 * math.log10(500), places=3)

    def test_wrong_bin_reads_low(self):
        record = [a + b for a, b in zip(tone(256, 127, 1.0), tone(256, 5, 1e-3))]
        self.assertLess(model.sndr_db(record, 5), -50)

    def test_bad_records_fail(self):
        with self.assertRaises(ValueError):
            model.sndr_db(tone(8, 3, 1.0), 3)
        with self.assertRaises(ValueError):
            model.sndr_db(tone(256, 127, 1.0), 128)
        with self.assertRaises(ValueError):
            model.sndr_db(tone(256, 127, 1.0), 0)


class Agreement(unittest.TestCase):
    transistors = [-0.98, 0.70, -0.42, 0.14, -0.14, 0.42, -0.70, 0.98]

    def test_planted_difference(self):
        shifted = list(self.transistors)
        shifted[3] += 1e-3
        self.assertAlmostEqual(model.agreement_pct_fs(self.transistors, shifted), 0.05)

    def test_worst_first_or_last(self):
        first = [value + delta for value, delta in zip(self.transistors, [2e-3, 0, 0, 0, 0, 0, 0, 1e-3])]
        last = [value + delta for value, delta in zip(self.transistors, [1e-3, 0, 0, 0, 0, 0, 0, -2e-3])]
        self.assertAlmostEqual(model.agreement_pct_fs(self.transistors, first), 0.1)
        self.assertAlmostEqual(model.agreement_pct_fs(self.transistors, last), 0.1)

    def test_either_side_higher(self):
        shifted = [value - 0.5e-3 for value in self.transistors]
        self.assertAlmostEqual(model.agreement_pct_fs(self.transistors, shifted), 0.025)
        self.assertAlmostEqual(model.agreement_pct_fs(shifted, self.transistors), 0.025)

    def test_unequal_records_fail(self):
        with self.assertRaises(ValueError):
            model.agreement_pct_fs(self.transistors, self.transistors[:-1])
        with self.assertRaises(ValueError):
            model.agreement_pct_fs([], [])


class Outputs(unittest.TestCase):
    def test_model_lines_in_order(self):
        text = "settled 1 2.0e-01 4.1e-01\nsettled 0 -1.0e-01 -1.9e-01\nother line\n"
        self.assertEqual(model.model_outputs(text, 2), [-0.19, 0.41])

    def test_missing_model_line_fails(self):
        with self.assertRaises(stagesim.SimulationError):
            model.model_outputs("settled 0 -1.0e-01 -1.9e-01\n", 2)

    def test_garbled_model_line_fails(self):
        with self.assertRaises(stagesim.SimulationError):
            model.model_outputs("settled 0 -1.0e-01\nsettled 1 2.0e-01 4.1e-01\n", 2)
        with self.assertRaises(ValueError):
            model.model_outputs("settled 0 -1.0e-01 x\nsettled 1 2.0e-01 4.1e-01\n", 2)

    def test_missing_transistor_output_fails(self):
        with self.assertRaises(stagesim.SimulationError):
            model.settled({"settled0": 0.1, "settled2": 0.3}, 3)
        with self.assertRaises(stagesim.SimulationError):
            model.settled({"settled0": 0.1, "settled1": math.nan}, 2)
        self.assertEqual(model.settled({"settled1": 0.2, "settled0": 0.1}, 2), [0.1, 0.2])


class Parameters(unittest.TestCase):
    measured = {"a0": 25000.0, "trim_step": 0.5e-3, "bandwidth": 25e6, "slew": 60e6, "offset_mv": 0.5,
                "sampling": 0.6e-12, "feedback": 0.6e-12, "parasitic": 0.3e-12}

    def test_known_answer(self):
        parameters = model.model_parameters(self.measured, 300e-6)
        self.assertAlmostEqual(parameters["BETA"], 0.4)
        self.assertAlmostEqual(parameters["GAIN"], 2.0)
        self.assertAlmostEqual(parameters["SLEW_V_PER_US"], 60.0)
        # 1 mV at the output is 0.4 mV at the OTA input, 0.25 mV of it from code 32
        self.assertAlmostEqual(parameters["VOS_V"], 1e-3 * 0.4 * (1 + 1e-4) - 0.25e-3, places=12)

    def test_offset_sign_follows(self):
        negative = model.model_parameters({**self.measured, "offset_mv": -0.5}, 300e-6)
        self.assertAlmostEqual(negative["VOS_V"], -1e-3 * 0.4 * (1 + 1e-4) - 0.25e-3, places=12)


class Bench(unittest.TestCase):
    """model.main with every simulation answering with given figures."""

    @staticmethod
    def run_model(parameters, levels, folder, name):
        """Twice the input, with a spur 60 dB below full scale on the sine record. Only the sine
        record carries the model's noise."""
        assert parameters["NOISE_VRMS"] == (300e-6 if name == "model_sine" else 0.0)
        spur = 1e-3 if name == "model_sine" else 0.0
        return [2 * level + spur * math.cos(2 * math.pi * 5 * index / len(levels)) for index, level in enumerate(levels)]

    def figures(self, stage, step_size=1.0):
        answers = {"open_loop": {"a0": 25000.0, "vos_code32": 0.25e-3, "vos_code31": -0.25e-3},
                   "hold": {"bandwidth": 25e6, "slew": 60e6, "step_size": step_size}, "sequence": stage}
        capacitances = {"sampling": 0.6e-12, "feedback": 0.6e-12, "parasitic": 0.3e-12}
        printed = io.StringIO()
        with mock.patch.object(stagesim, "environment", return_value=ENVIRONMENT), \
                mock.patch.object(stagesim, "run", side_effect=lambda deck, name, folder, wanted: answers[name]), \
                mock.patch.object(model, "noise_estimate", return_value=(300e-6, capacitances)), \
                mock.patch.object(model, "run_model", side_effect=self.run_model), \
                contextlib.redirect_stdout(printed):
            model.main()
        return stagesim.figures(printed.getvalue())

    def test_figures_printed(self):
        stage = {"offset_mv": 0.0, **{f"settled{index}": 2 * level for index, level in enumerate(model.STEPS)}}
        stage["settled5"] += 1e-3
        figures = self.figures(stage)
        self.assertAlmostEqual(figures["agreement_pct_fs"], 0.05, places=4)
        self.assertAlmostEqual(figures["a0_db"], 20 * math.log10(25000), places=3)
        self.assertAlmostEqual(figures["bandwidth_mhz"], 25.0)
        self.assertAlmostEqual(figures["slew_v_per_us"], 60.0)
        self.assertAlmostEqual(figures["trim_step_mv"], 0.5)
        self.assertAlmostEqual(figures["noise_uvrms"], 300.0)
        self.assertAlmostEqual(figures["sndr_db"], 60.0, places=1)

    def test_missing_settled_output_fails(self):
        stage = {"offset_mv": 0.0, **{f"settled{index}": 2 * level for index, level in enumerate(model.STEPS)}}
        del stage["settled3"]
        with self.assertRaises(stagesim.SimulationError):
            self.figures(stage)

    def test_short_step_fails(self):
        stage = {"offset_mv": 0.0, **{f"settled{index}": 2 * level for index, level in enumerate(model.STEPS)}}
        with self.assertRaises(stagesim.SimulationError):
            self.figures(stage, step_size=0.85)


class Sequence(unittest.TestCase):
    def test_inputs_move_before_each_sample_phase(self):
        text = model.input_sources([0.4, -0.2], 15)
        points = text.splitlines()[0].split("pwl(")[1].rstrip(")").split()
        pairs = list(zip(map(float, points[0::2]), map(float, points[1::2])))
        # edge of cycle 15 at 4 us, input 60 ns before it
        self.assertAlmostEqual(pairs[2][0], 3.94e-6, delta=1e-12)
        self.assertAlmostEqual(pairs[2][1], 0.9)
        self.assertAlmostEqual(pairs[3][0], 3.941e-6, delta=1e-12)
        self.assertAlmostEqual(pairs[3][1], 1.1)
        self.assertAlmostEqual(pairs[5][0], 4.141e-6, delta=1e-12)
        self.assertAlmostEqual(pairs[5][1], 0.8)
        negative = text.splitlines()[1]
        self.assertTrue(negative.startswith("vinn inn_source 0 pwl("))
        self.assertIn("3.9400e-06 0.900000 3.9410e-06 0.700000", negative)

    def test_reads_at_the_end_of_each_hold_phase(self):
        deck = model.sequence_deck("", model.STEPS)
        self.assertIn("meas tran settled0 find output_diff at=4.1990e-06", deck)
        self.assertIn("meas tran settled7 find output_diff at=5.5990e-06", deck)
        self.assertNotIn("vinp inp_source 0 pwl(0 0 1u 0.9)", deck)


class Icarus(unittest.TestCase):
    """sg_model itself, built and run as the bench runs it."""

    def run_levels(self, levels, **changes):
        with tempfile.TemporaryDirectory() as folder:
            return model.run_model({**PARAMETERS, **changes}, levels, folder, "check")

    def test_settled_gain_and_offset(self):
        # code 32 adds half a step, which cancels VOS_V, so only the gain error remains
        outputs = self.run_levels([0.49, -0.35, 0.0])
        for level, output in zip([0.49, -0.35, 0.0], outputs):
            self.assertAlmostEqual(output, 2 * level / (1 + 1e-4), delta=1e-6)

    def test_offset_reaches_the_output_through_beta(self):
        outputs = self.run_levels([0.0], VOS_V=0.15e-3)
        self.assertAlmostEqual(outputs[0], 0.4e-3 / 0.4 / (1 + 1e-4), delta=1e-8)

    def test_slew_limit(self):
        # 99 steps of 1 ns at 5 V/us from the reset output
        self.assertAlmostEqual(self.run_levels([0.49], SLEW_V_PER_US=5.0)[0], 0.495, delta=1e-6)

    def test_single_pole(self):
        settled = 0.98 / (1 + 1e-4) * (1 - math.exp(-2 * math.pi * 2e6 * 99e-9))
        self.assertAlmostEqual(self.run_levels([0.49], BANDWIDTH_HZ=2e6, SLEW_V_PER_US=1e3)[0], settled, delta=1e-6)

    def test_noise_per_hold_phase(self):
        outputs = self.run_levels([0.0] * 400, NOISE_VRMS=1e-3)
        mean = sum(outputs) / len(outputs)
        spread = math.sqrt(sum((value - mean) ** 2 for value in outputs) / (len(outputs) - 1))
        self.assertAlmostEqual(spread, 1e-3, delta=0.15e-3)
        self.assertAlmostEqual(mean, 0.0, delta=0.25e-3)

    def test_same_seed_same_noise(self):
        first = self.run_levels([0.1] * 4, NOISE_VRMS=1e-3, SEED=3)
        self.assertEqual(first, self.run_levels([0.1] * 4, NOISE_VRMS=1e-3, SEED=3))
        self.assertNotEqual(first, self.run_levels([0.1] * 4, NOISE_VRMS=1e-3, SEED=4))

    def test_sine_sndr_from_noise(self):
        outputs = self.run_levels(model.sine_levels(), NOISE_VRMS=math.sqrt(0.5) * 1e-3)
        self.assertAlmostEqual(model.sndr_db(outputs, model.SINE_CYCLES), 60.0, delta=1.0)

    def test_calibration_mode(self):
        # Reset, then 600 ns of open-loop integration at 62.5 MHz of gain-bandwidth. Code 32 is
        # half a step above zero with VOS_V at zero, code 31 half a step below.
        with tempfile.TemporaryDirectory() as folder:
            built = model.compile_model({**PARAMETERS, "VOS_V": 0.0}, folder, "check")
            Path(folder, "codes.txt").write_text("32\n31\n0\n63\n")
            done = subprocess.run(["vvp", "-n", str(built), "+inputs=codes.txt", "+calibrate"], cwd=folder,
                                  capture_output=True, text=True, check=True)
        integrated = {int(fields[1]): float(fields[2]) for fields in map(str.split, done.stdout.splitlines())
                      if fields[:1] == ["integrated"]}
        ramp = 0.25e-3 * 2 * math.pi * 62.5e6 * 600e-9
        self.assertAlmostEqual(integrated[32], ramp, delta=0.02 * ramp)
        self.assertAlmostEqual(integrated[31], -ramp, delta=0.02 * ramp)
        self.assertEqual(integrated[0], -1.0)
        self.assertEqual(integrated[63], 1.0)

    def test_missing_input_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            built = model.compile_model(PARAMETERS, folder, "check")
            done = subprocess.run(["vvp", "-n", str(built), "+inputs=absent.txt"], cwd=folder, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()

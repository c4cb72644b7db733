import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import seed_spread  # noqa: E402


def runs(folder, logs):
    for (corner, seed), text in logs.items():
        path = Path(folder, "spec", "trim", f"{corner}_sample_{seed}", "run.log")
        path.parent.mkdir(parents=True)
        path.write_text(text)


class Spread(unittest.TestCase):
    def test_least_greatest_mean_sigma(self):
        with tempfile.TemporaryDirectory() as folder:
            runs(folder, {("tt", 1): "step_max_mv = 0.52\nspan_mv = 15.0\n", ("tt", 2): "step_max_mv = 0.48\nspan_mv = 16.0\n",
                          ("ss_cold", 1): "step_max_mv = 0.2\nspan_mv = 6.0\n", ("ss_cold", 2): "step_max_mv = 0.3\nspan_mv = 6.5\n"})
            rows, missing = seed_spread.collect(folder, [("trim", "step_max_mv"), ("trim", "span_mv")], ["tt", "ss_cold"], 2)
        self.assertEqual(missing, [])
        found = {(name, corner): seed_spread.spread(values) for _, name, corner, values in rows}
        least, greatest, mean, sigma = found["step_max_mv", "tt"]
        self.assertEqual((least, greatest), (0.48, 0.52))
        self.assertAlmostEqual(mean, 0.5)
        self.assertAlmostEqual(sigma, 0.0283, places=4)
        self.assertEqual(found["span_mv", "ss_cold"][:2], (6.0, 6.5))

    def test_missing_sample_or_figure_is_reported(self):
        with tempfile.TemporaryDirectory() as folder:
            runs(folder, {("tt", 1): "step_max_mv = 0.52\n", ("tt", 3): "step_max_mv = nan\n"})
            rows, missing = seed_spread.collect(folder, [("trim", "step_max_mv")], ["tt"], 3)
        self.assertEqual(missing, ["trim.step_max_mv at tt, seed 2", "trim.step_max_mv at tt, seed 3"])
        self.assertEqual(rows, [("trim", "step_max_mv", "tt", [0.52])])
        self.assertIn("| trim.step_max_mv | tt | 1 of 3 |", seed_spread.table(rows, 3))

    def test_command_bench_log(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "spec", "noise", "ff_hot_sample_1", "command.log")
            path.parent.mkdir(parents=True)
            path.write_text("ktc_uvrms = 212.5\ntotal_uvrms = 383.5\n")
            rows, missing = seed_spread.collect(folder, [("noise", "total_uvrms")], ["ff_hot"], 1)
        self.assertEqual(missing, [])
        self.assertEqual(rows, [("noise", "total_uvrms", "ff_hot", [383.5])])

    def test_bad_figure_list(self):
        with self.assertRaises(ValueError):
            seed_spread.parse_wanted(["trim"])
        self.assertEqual(seed_spread.parse_wanted(["trim:step_max_mv,span_mv", "loop:cm_pm_deg"]),
                         [("trim", "step_max_mv"), ("trim", "span_mv"), ("loop", "cm_pm_deg")])


if __name__ == "__main__":
    unittest.main()

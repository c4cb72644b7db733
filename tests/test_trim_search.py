import contextlib
import io
import re
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stagesim  # noqa: E402
import trim_search  # noqa: E402
from spice_run import simulate  # noqa: E402

# With the search starting at cycle 12 (edges at 1 us + k * 200 ns), sg_cal's sequence puts each
# bit's reset at cycles 13, 18, ..., 38, the comparator strobe four cycles later and the decision
# on the edge after it.
STROBES = [4.4005e-6, 5.4005e-6, 6.4005e-6, 7.4005e-6, 8.4005e-6, 9.4005e-6]
DECISIONS = [4.601e-6, 5.601e-6, 6.601e-6, 7.601e-6, 8.601e-6, 9.601e-6]


def rises(source, text):
    """Times at which a logic source written by trim_search.pwl starts to rise."""
    points = re.search(rf"(?m)^{source} \S+ 0 pwl\((.*)\)$", text)[1].split()
    pairs = list(zip(points[0::2], points[1::2]))
    return [float(pairs[index - 1][0]) for index in range(1, len(pairs))
            if pairs[index - 1][1] == "{0*vdd}" and pairs[index][1] == "{1*vdd}"]


class Plan(unittest.TestCase):
    def test_plan_follows_the_calibration_sequence(self):
        plan = trim_search.Plan()
        self.assertEqual(len(plan.decide), 6)
        self.assertEqual(plan.decide[0] - plan.bit_start[0], 5)
        self.assertLess(plan.before[-1], plan.cal_on)
        self.assertGreater(plan.after[0], plan.cal_off + 1)
        self.assertLess(plan.hold_end(plan.after[-1]), trim_search.edge(plan.end))

    def test_logic_source_steps(self):
        self.assertEqual(trim_search.pwl([(1e-6, 1), (2e-6, 0)]),
                         "0 0 1.0000e-06 {0*vdd} 1.0001e-06 {1*vdd} 2.0000e-06 {1*vdd} 2.0001e-06 {0*vdd}")

    def test_strobe_in_the_cycle_before_each_decision(self):
        text = trim_search.sequence_sources(trim_search.Plan())
        for found, expected in zip(rises("vcompare", text), STROBES, strict=True):
            self.assertAlmostEqual(found, expected, delta=1e-12)

    def test_decisions_on_the_edge_after_the_strobe(self):
        deck = trim_search.search_deck("", trim_search.Plan(), 1.8)
        stops = [float(time) for time in re.findall(r"(?m)^stop when time = (\S+)$", deck)]
        self.assertEqual(len(stops), len(DECISIONS))
        for found, expected in zip(stops, DECISIONS):
            self.assertAlmostEqual(found, expected, delta=1e-12)


class Decisions(unittest.TestCase):
    def test_decision_clears_on_a_high_comparator(self):
        lines = trim_search.decision_lines(5, 1.8).splitlines()
        self.assertIn("if decision > 0.9000", lines)
        self.assertIn("  alter vtrim5 dc = 0", lines)
        self.assertIn("alter vtrim4 dc = 1.8000", lines)
        self.assertNotIn("alter vtrim-1", trim_search.decision_lines(0, 1.8))

    def test_code_weights(self):
        for bit in range(6):
            bits = {f"bit{index}": int(index == bit) for index in range(6)}
            self.assertEqual(eval(trim_search.code_expression(), {}, bits), 2 ** bit)


class Readings(unittest.TestCase):
    """The reading lines of the deck run in ngspice on outputs that step every cycle. Only the hold
    phases that must be read carry small known differences, 8 and 6 mV before the search (cycles
    9 and 10) and -1 and -3 mV after it (cycles 45 and 46). Every other cycle carries 100 mV."""

    def test_offsets_code_and_sign(self):
        plan = trim_search.Plan()
        difference = {9: 8e-3, 10: 6e-3, 45: -1e-3, 46: -3e-3}
        points = ["0 0.9"]
        for cycle in range(-1, plan.end + 1):
            start = trim_search.edge(cycle) if cycle >= 0 else 0
            level = 0.9 + difference.get(cycle, 0.1)
            points.append(f"{start + 0.1e-9:.5e} {level:.6f} {trim_search.edge(cycle + 1):.5e} {level:.6f}")
        bits = {0: 1, 1: 0, 2: 1, 3: 0, 4: 0, 5: 1}
        deck = "\n".join([
            "trim search readings on known outputs",
            f"voutp outp 0 pwl({' '.join(points)})",
            "voutn outn 0 0.9",
            "rload outp outn 1k",
            ".control",
            *[f"let bit{bit} = {value}" for bit, value in bits.items()],
            f"tran 1n {trim_search.edge(plan.end):.4e}",
            trim_search.readings(plan),
            ".endc",
            ".end",
        ])
        figures = simulate(deck)
        self.assertAlmostEqual(figures["offset_precal_mv"], 3.5, delta=0.01)
        self.assertAlmostEqual(figures["offset_mv"], -1.0, delta=0.01)
        self.assertEqual(figures["code"], 37)


class Report(unittest.TestCase):
    def test_each_figure_under_its_own_name(self):
        env = {name: "x" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER")}
        env["SIGNOFF_VDD"] = "1.8"
        found = {"code": 37.0, "offset_precal_mv": 3.5, "offset_mv": -1.25}
        printed = io.StringIO()
        with mock.patch.object(stagesim, "environment", return_value=env), \
                mock.patch.object(stagesim, "run", return_value=found), contextlib.redirect_stdout(printed):
            trim_search.main()
        self.assertEqual(stagesim.figures(printed.getvalue()), found)


if __name__ == "__main__":
    unittest.main()

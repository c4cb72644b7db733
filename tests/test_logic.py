import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

RESET_FIGURES = ["reset_samples", "unknown_outputs"]


class Parse(unittest.TestCase):
    def test_figures_and_remarks(self):
        text = "note: offsets drawn\n\nfailures = 0\nresidual_mean_mv = -0.2393\nmiss: case 4, offset 1.2 mV: code 63\n"
        figures, remarks = logic.parse(text, ["failures", "residual_mean_mv"])
        self.assertEqual(figures, {"failures": 0.0, "residual_mean_mv": -0.2393})
        self.assertEqual(len(remarks), 2)

    def test_exponent(self):
        figures, _ = logic.parse("residual_sigma_mv = 1.5e-01\n", ["residual_sigma_mv"])
        self.assertAlmostEqual(figures["residual_sigma_mv"], 0.15)

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "missing figure: unknown_outputs"):
            logic.parse("reset_samples = 356\n", RESET_FIGURES)

    def test_unparsed_line_fails(self):
        for line in ("ERROR: sg_model.sv:12: syntax error", "failures = 0 of 202", "failures = 1.2.3",
                     "failures = nan", "VCD info: dumpfile open", "Failures = 3"):
            with self.subTest(line=line), self.assertRaisesRegex(logic.BenchError, "unparsed line"):
                logic.parse(f"reset_samples = 356\nunknown_outputs = 0\n{line}\n", RESET_FIGURES)

    def test_repeated_figure_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "twice"):
            logic.parse("unknown_outputs = 0\nreset_samples = 356\nunknown_outputs = 4\n", RESET_FIGURES)


class Tools(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_exit_status_is_not_ignored(self):
        command = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"]
        with self.assertRaisesRegex(logic.BenchError, "exited with 3"):
            logic.run_tool(command, self.folder.name, "tool.log")
        self.assertIn("failures = 0", (Path(self.folder.name) / "tool.log").read_text())

    def test_missing_tool_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "not installed"):
            logic.run_tool(["no_such_simulator"], self.folder.name, "tool.log")

    def test_output_is_returned(self):
        command = [sys.executable, "-c", "import sys; print('unknown_outputs = 0'); print('late', file=sys.stderr)"]
        output, errors = logic.run_tool(command, self.folder.name, "tool.log")
        self.assertEqual(output.strip(), "unknown_outputs = 0")
        self.assertEqual(errors.strip(), "late")


class Simulate(unittest.TestCase):
    """Runs Icarus on small sources, so a missing iverilog fails here too."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.root = Path(self.folder.name)
        (self.root / "rtl").mkdir()
        (self.root / "benches").mkdir()

    def bench(self, text, least=1):
        (self.root / "benches" / "small_tb.sv").write_text(text)
        entry = {"top": "small_tb", "files": ["benches/small_tb.sv"], "figures": RESET_FIGURES,
                 "least": ("reset_samples", least)}
        patch = mock.patch.dict(logic.BENCHES, {"small": entry})
        patch.start()
        self.addCleanup(patch.stop)

    def test_missing_source_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "missing source"):
            logic.simulate("model", self.root, root=self.root)

    def test_fatal_exit_fails_after_figures(self):
        self.bench('module small_tb; initial begin $display("reset_samples = 5"); '
                   '$display("unknown_outputs = 0"); $fatal(1, "stopped"); end endmodule\n')
        with self.assertRaisesRegex(logic.BenchError, "vvp exited with 1"):
            logic.simulate("small", self.root, root=self.root)

    def test_compile_error_fails(self):
        self.bench("module small_tb; initial begin $display(\"x\") end endmodule\n")
        with self.assertRaisesRegex(logic.BenchError, "iverilog exited"):
            logic.simulate("small", self.root, root=self.root)

    def test_too_few_samples_fail(self):
        self.bench('module small_tb; initial begin $display("reset_samples = 3"); '
                   '$display("unknown_outputs = 0"); $finish(0); end endmodule\n', least=100)
        with self.assertRaisesRegex(logic.BenchError, "fewer than 100"):
            logic.simulate("small", self.root, root=self.root)

    def test_stray_display_fails(self):
        self.bench('module small_tb; initial begin $display("reset_samples = 5"); '
                   '$display("unknown_outputs = 0"); $display("all good"); $finish(0); end endmodule\n')
        with self.assertRaisesRegex(logic.BenchError, "unparsed line: all good"):
            logic.simulate("small", self.root, root=self.root)

    def test_reset_bench_on_the_design(self):
        figures, _ = logic.simulate("reset", self.root)
        self.assertEqual(figures["unknown_outputs"], 0)
        self.assertGreaterEqual(figures["reset_samples"], 100)

    def test_reset_bench_catches_a_synchronous_reset(self):
        # Without the asynchronous reset every output stays X until a clock edge.
        text = (ROOT / "rtl" / "sg_cal.sv").read_text()
        broken = text.replace("always_ff @(posedge clk or negedge reset_n)", "always_ff @(posedge clk)")
        self.assertNotEqual(broken, text)
        (self.root / "rtl" / "sg_cal.sv").write_text(broken)
        (self.root / "benches" / "sg_cal_reset_tb.sv").write_text((ROOT / "benches" / "sg_cal_reset_tb.sv").read_text())
        figures, remarks = logic.simulate("reset", self.root, root=self.root)
        self.assertGreater(figures["unknown_outputs"], 0)
        self.assertTrue(any(remark.startswith("miss: reset with clk unknown") for remark in remarks))


if __name__ == "__main__":
    unittest.main()

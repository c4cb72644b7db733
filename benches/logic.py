#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
REMARKS = ("note: ", "miss: ")
TIMEOUT = 900  # s for one tool run


class BenchError(RuntimeError):
    pass


# BENCHES
# Each bench must print every figure listed, and at least the least count
# of cases or samples, so an empty run never passes.
BENCHES = {
    "model": {
        "top": "sg_cal_model_tb",
        "files": ["rtl/sg_cal.sv", "rtl/sg_model.sv", "benches/sg_cal_model_tb.sv"],
        "figures": ["cases", "failures", "done_cycles_max", "offset_sigma_mv",
                    "residual_mean_mv", "residual_sigma_mv", "residual_worst_mv"],
        "least": ("cases", 200),
    },
    "reset": {
        "top": "sg_cal_reset_tb",
        "files": ["rtl/sg_cal.sv", "benches/sg_cal_reset_tb.sv"],
        "figures": ["reset_samples", "unknown_outputs"],
        "least": ("reset_samples", 100),
    },
}


def parse(text, wanted):
    """Figures and remarks of a simulation log. Any other line, a repeated or
    non-finite figure, or a missing one fails."""
    figures = {}
    remarks = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith(REMARKS):
            remarks.append(line)
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"unparsed line: {line}")
        name, value = match[1], float(match[2])
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        figures[name] = value
    absent = [name for name in wanted if name not in figures]
    if absent:
        raise BenchError("missing figure: " + " ".join(absent))
    return figures, remarks


def run_tool(command, folder, log_name):
    """Runs one tool in folder and returns its output. A missing tool, a
    time-out or a non-zero exit fails."""
    try:
        done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {TIMEOUT} s") from None
    output = done.stdout + done.stderr
    (Path(folder) / log_name).write_text(output)
    if done.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise BenchError(f"{command[0]} exited with {done.returncode}: {tail}")
    return done.stdout, done.stderr


def simulate(name, folder, root=ROOT):
    bench = BENCHES[name]
    sources = [Path(root) / path for path in bench["files"]]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError("missing source: " + " ".join(missing))

    compiled = Path(folder) / f"{name}.vvp"
    _, warnings = run_tool(["iverilog", "-g2012", "-Wall", "-s", bench["top"], "-o", compiled, *sources],
                           folder, f"{name}_compile.log")
    for line in warnings.splitlines():
        print(f"{name}: {line}", file=sys.stderr)

    # vvp writes its own errors to either stream, so both must parse.
    output, errors = run_tool(["vvp", "-n", compiled], folder, f"{name}.log")
    figures, remarks = parse(output + "\n" + errors, bench["figures"])
    figure, least = bench["least"]
    if figures[figure] < least:
        raise BenchError(f"{name}: {figure} = {figures[figure]:g}, fewer than {least}")
    return figures, remarks


def output_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    folder = ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main():
    folder = output_folder()
    for name in BENCHES:
        figures, remarks = simulate(name, folder)
        for remark in remarks:
            print(remark)
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import argparse
import math
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import stagesim

CONFIG = "signoff/sample_gain.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def parse_wanted(words):
    """BENCH:FIGURE,FIGURE words into [(bench, figure)]."""
    wanted = []
    for word in words:
        bench, _, names = word.partition(":")
        if not bench or not names:
            raise ValueError(f"{word!r} is not BENCH:FIGURE,FIGURE")
        wanted += [(bench, name) for name in names.split(",") if name]
    return wanted


def sample_figures(folder, bench, corner, samples):
    """{seed: figures} of each sample's log; a sample without a log maps to None."""
    found = {}
    for seed in range(1, samples + 1):
        run = Path(folder) / "spec" / bench / f"{corner}_sample_{seed}"
        # A deck bench leaves run.log and a command bench command.log.
        logs = [log for log in (run / "run.log", run / "command.log") if log.is_file()]
        found[seed] = stagesim.figures(logs[0].read_text(errors="replace")) if logs else None
    return found


def spread(values):
    """Least, greatest, mean and sample sigma of the finite values."""
    if not values:
        return None
    sigma = statistics.stdev(values) if len(values) > 1 else math.nan
    return min(values), max(values), statistics.fmean(values), sigma


def drawn_cells(config):
    """The cells that the configuration simulates from their extracted layouts."""
    with open(stagesim.ROOT / config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return [cell["name"] for cell in cells if cell.get("layout")]


def table(rows, samples):
    lines = ["| Figure | Corner | Samples | Least | Greatest | Mean | Sigma |", "|---|---|---|---|---|---|---|"]
    for bench, name, corner, values in rows:
        result = spread(values)
        shown = " | ".join(f"{number:.4g}" for number in result) if result else "none | none | none | none"
        lines.append(f"| {bench}.{name} | {corner} | {len(values)} of {samples} | {shown} |")
    return "\n".join(lines)


def collect(folder, wanted, corners, samples):
    """One row per figure and corner, with the finite values of every sample."""
    rows, missing = [], []
    for bench, name in wanted:
        for corner in corners:
            values = []
            for seed, figures in sample_figures(folder, bench, corner, samples).items():
                value = (figures or {}).get(name.lower())
                if value is None or not math.isfinite(value):
                    missing.append(f"{bench}.{name} at {corner}, seed {seed}")
                else:
                    values.append(value)
            rows.append((bench, name, corner, values))
    return rows, missing


def main():
    parser = argparse.ArgumentParser(description="mismatch spread of bench figures over the fixed seeds")
    parser.add_argument("--out", required=True, help="the text file to write")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--runs", default="build/seeds", help="folder for signoff's runs")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("wanted", nargs="+", help="BENCH:FIGURE,FIGURE")
    args = parser.parse_args()
    wanted = parse_wanted(args.wanted)
    benches = list(dict.fromkeys(bench for bench, _ in wanted))
    corners = args.corners.split(",")
    runs = Path(args.runs) / "_".join(benches)

    command = ["signoff", "sim", CONFIG, *benches, "--corner", args.corners, "--samples", str(args.samples), "-j", str(args.jobs), "--out", str(runs)]
    done = subprocess.run(command, cwd=stagesim.ROOT)
    rows, missing = collect(stagesim.ROOT / runs, wanted, corners, args.samples)

    drawn = drawn_cells(CONFIG)
    cells = (f"with {', '.join(drawn)} extracted from their layouts (capacitance only) and the other cells "
             "from their schematics") if drawn else "on the schematics"
    text = [f"# Mismatch spread of {', '.join(benches)}", "",
            f"Seeds 1 to {args.samples} at each corner, {cells}, from `{' '.join(command)}`.", "",
            table(rows, args.samples), ""]
    if missing:
        text += ["Samples without a finite figure:", "", *[f"- {line}" for line in missing], ""]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(text))
    print("\n".join(text))
    # signoff also exits 1 for a row that a sample does not meet, which is a result here, not a failure.
    if missing:
        print(f"seed spread incomplete: {len(missing)} figures missing (signoff exited {done.returncode})", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sample_gain.toml"

# CROSSINGS
# Each pairs a process with a supply, temperature or passive corner that no corner of the sign-off run holds.
CROSSINGS = [
    {"name": "ss_cold_low_passives", "process": "ss", "vdd": 1.62, "temp": -40, "passives": "low"},
    {"name": "ff_hot_low_supply", "process": "ff", "vdd": 1.62, "temp": 125, "passives": "low"},
    {"name": "tt_hot_high_passives", "process": "tt", "vdd": 1.62, "temp": 125, "passives": "high"},
]

# BLOCK CHECKS
# Plain test decks, run as scratch benches so that signoff sets the passive corner.
TESTS = {
    "tgate_ron": "tests/tgate_ron.sp",
    "clkgen_phases": "tests/clkgen_phases.sp",
    "strongarm_decide": "tests/strongarm_decide.sp",
}
BENCHES = ["loop", "trim", "function", *TESTS]

# block, bench, figure, unit, scale from the printed value, and the row of the specification that judges it
# A test deck's figures are judged by its own PASS line.
FIGURES = [
    ("ota_core and bias", "loop", "pm_deg", "deg", 1, "phase_margin"),
    ("ota_core and bias", "loop", "cm_pm_deg", "deg", 1, "cm_phase_margin"),
    ("ota_core and bias", "loop", "cm_out_pm_deg", "deg", 1, None),
    ("ota_core and bias", "loop", "cm_first_pm_deg", "deg", 1, None),
    ("ota_core and bias", "trim", "span_mv", "mV", 1, "trim_span"),
    ("ota_core and bias", "trim", "step_max_mv", "mV", 1, "trim_step"),
    ("whole stage", "function", "error_pct_fs", "% FS", 1, "function"),
    ("whole stage", "function", "power_mw", "mW", 1, "power"),
    ("switches", "tgate_ron", "ron_in_max", "Ohm", 1, "test"),
    ("switches", "tgate_ron", "ron_fb_max", "Ohm", 1, "test"),
    ("switches", "tgate_ron", "ron_vcm_max", "Ohm", 1, "test"),
    ("switches", "tgate_ron", "tau_cm", "ns", 1e9, "test"),
    ("clkgen", "clkgen_phases", "nonoverlap_12", "ns", 1e9, "test"),
    ("clkgen", "clkgen_phases", "nonoverlap_21", "ns", 1e9, "test"),
    ("clkgen", "clkgen_phases", "nonoverlap_cal", "ns", 1e9, "test"),
    ("clkgen", "clkgen_phases", "p1e_lead", "ns", 1e9, "test"),
    ("clkgen", "clkgen_phases", "skew_max", "ps", 1e12, "test"),
    ("clkgen", "clkgen_phases", "edge_max", "ps", 1e12, "test"),
    ("clkgen", "clkgen_phases", "clkgen_idd", "uA", 1e6, None),
    ("strongarm", "strongarm_decide", "decision_delay", "ns", 1e9, "test"),
    ("strongarm", "strongarm_decide", "strongarm_idd", "uA", 1e6, None),
]
TEST_BLOCKS = {"tgate_ron": "switches", "clkgen_phases": "clkgen", "strongarm_decide": "strongarm"}

# Measures print "name = value", some with an "at = ..." tail.
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:[0-9.]+(?:e[-+]?[0-9]+)?|nan|inf))\b", re.I)
VERDICT = re.compile(r"^row (\w+), ([^:]+): (.*)$")
RESULT = re.compile(r"^\s*(\w+) (PASS|FAIL)\s*$")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"no TOML form for {value!r}")


def table_text(header, entries):
    return "\n".join([header, *[f"{key} = {toml_value(value)}" for key, value in entries.items()], ""])


def scratch_config(project):
    """The project's library and benches, the test decks as benches, and the crossings as corners."""
    parts = [f"include = {toml_value(project['include'])}", "", table_text("[library]", project["library"])]
    parts += [table_text("[[bench]]", bench) for bench in project["bench"]]
    parts += [table_text("[[bench]]", {"name": name, "deck": deck}) for name, deck in TESTS.items()]
    for crossing in CROSSINGS:
        parts.append(table_text("[[corner]]", {
            "name": crossing["name"], "process": crossing["process"], "vdd": crossing["vdd"],
            "temp": crossing["temp"], "res": crossing["passives"], "cap": crossing["passives"]}))
    return "\n".join(parts)


def numbers(text):
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def verdicts(text):
    """{row: (status, detail)} from the row lines that signoff sim prints."""
    return {match[1]: (match[2], match[3]) for match in map(VERDICT.match, text.splitlines()) if match}


def test_results(text):
    return [match[2] for match in map(RESULT.match, text.splitlines()) if match]


def simulate(config, crossing, runs):
    out = Path(runs) / crossing["name"]
    command = ["signoff", "sim", str(config), *BENCHES, "--corner", crossing["name"], "-j", "2", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / runs / f"{crossing['name']}.log").write_text(done.stdout + done.stderr)
    logs = {}
    for bench in BENCHES:
        log = ROOT / out / "spec" / bench / crossing["name"] / "run.log"
        logs[bench] = log.read_text(errors="replace") if log.is_file() else None
    return command, done, logs


def judge(crossing, done, logs):
    """One cell per figure: value, and whether its limit holds. Anything unread is a failure."""
    rows = verdicts(done.stdout)
    cells, problems = {}, []
    for block, bench, name, unit, scale, limit in FIGURES:
        log = logs[bench]
        value = numbers(log).get(name) if log is not None else None
        if value is None or not math.isfinite(value):
            cells[bench, name] = "no figure"
            problems.append(f"{bench}.{name} at {crossing['name']}: no finite figure")
            continue
        value *= scale
        shown = f"{value:.4g}"
        if limit in (None, "test"):
            cells[bench, name] = shown
        elif limit in rows:
            status = rows[limit][0]
            cells[bench, name] = f"{shown} ({'met' if status.startswith('met') else status.upper()})"
        else:
            cells[bench, name] = f"{shown} (no verdict)"
            problems.append(f"row {limit} at {crossing['name']}: signoff printed no verdict")
    for bench in TESTS:
        results = test_results(logs[bench] or "")
        if not results:
            cells[bench, "result"] = "no result"
            problems.append(f"{bench} at {crossing['name']}: no PASS or FAIL line")
        else:
            cells[bench, "result"] = results[-1]
    return cells, problems


def rule_of(limit, limits):
    if limit is None:
        return "reported"
    if limit == "test":
        return "in the test's PASS"
    if limit in limits:
        row = limits[limit]
        bounds = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
        return f"{limit}, {' and '.join(bound for bound in bounds if bound)}"
    raise KeyError(f"no row {limit}")


def document(results, limits, drawn):
    names = [crossing["name"] for crossing in CROSSINGS]
    cells = (f"with {', '.join(drawn)} extracted from their layouts (capacitance only) and the other cells from "
             "their schematics") if drawn else "on the schematics"
    lines = ["# Crossings", "",
             "The stage is signed off at tt, ss_cold, ss_hot and ff_hot. The ranges of the specification also allow "
             "crossings that none of those corners holds, so we ran the shortest bench of every block once at three "
             f"of them, outside CI, {cells}. The test decks of the switches, clkgen and strongarm were run "
             "as scratch benches of `signoff sim`, because tests/run_deck.sh names one of the kit's library sections, "
             "and those pair ss and ff transistors with typical passives only.", "",
             "| Crossing | Process | Supply | Temperature | Res and cap |", "|---|---|---|---|---|"]
    lines += [f"| {c['name']} | {c['process']} | {c['vdd']} V | {c['temp']} C | {c['passives']} |" for c in CROSSINGS]
    lines += ["", "## Results", "",
              "A limit named by a row is the specification's, judged by signoff at the crossing. The power row is "
              "bound at the typical corner only, so its verdict here is for reference. Every figure of a test deck "
              "is held to the deck's own limits before it prints PASS or FAIL. Note that the switches hold no passive "
              "devices, and tgate_ron takes the CMFB time constant with 170 fF (the high capacitance corner) "
              "whatever the corner, so its ss_cold_low_passives figures are those of the ss_cold test in CI.", "",
              f"| Block | Figure | Unit | Limit | {' | '.join(names)} |", "|---|---|---|---|" + "---|" * len(names)]
    for block, bench, name, unit, scale, limit in FIGURES:
        values = " | ".join(results[crossing]["cells"][bench, name] for crossing in names)
        lines.append(f"| {block} | {bench}.{name} | {unit} | {rule_of(limit, limits)} | {values} |")
    for bench in TESTS:
        values = " | ".join(results[crossing]["cells"][bench, "result"] for crossing in names)
        lines.append(f"| {TEST_BLOCKS[bench]} | {bench} | | PASS from the test | {values} |")
    lines += ["", "## Commands", "", "Each crossing was one command, from the project's root. The configuration is "
              f"written by runs/crossings.py from {CONFIG}, with the test decks added as benches and the crossings "
              "added as corners.", ""]
    for crossing in names:
        lines += [f"- {crossing}: `{' '.join(results[crossing]['command'])}` (exit {results[crossing]['exit']})"]
    problems = [problem for crossing in names for problem in results[crossing]["problems"]]
    misses = [f"{crossing}: {bench}.{name}" for crossing in names
              for (bench, name), cell in results[crossing]["cells"].items() if "(" in cell and "(met)" not in cell]
    misses += [f"{crossing}: {bench}" for crossing in names for bench in TESTS
               if results[crossing]["cells"][bench, "result"] != "PASS"]
    lines += ["", "## Misses", ""]
    lines += [f"- {line}" for line in misses + problems] if misses or problems else ["Every limit holds at the three crossings."]
    return "\n".join(lines) + "\n", problems


def main():
    parser = argparse.ArgumentParser(description="shortest bench of every block at the crossings outside CI")
    parser.add_argument("--out", required=True, help="the document to write")
    parser.add_argument("--runs", default="build/crossings", help="folder for the configuration and signoff's runs")
    args = parser.parse_args()
    (ROOT / args.runs).mkdir(parents=True, exist_ok=True)

    project = tomllib.loads((ROOT / CONFIG).read_text())
    limits = {row["name"]: row for row in tomllib.loads((ROOT / project["include"]).read_text())["spec"]}
    config = Path(args.runs) / "crossings.toml"
    (ROOT / config).write_text(scratch_config(project))

    results = {}
    for crossing in CROSSINGS:
        command, done, logs = simulate(config, crossing, args.runs)
        cells, problems = judge(crossing, done, logs)
        if done.returncode not in (0, 1):
            problems.append(f"{crossing['name']}: signoff sim exited {done.returncode}")
        results[crossing["name"]] = {"command": command, "exit": done.returncode, "cells": cells, "problems": problems}

    drawn = [cell["name"] for cell in project.get("cell", []) if cell.get("layout")]
    text, problems = document(results, limits, drawn)
    Path(args.out).write_text(text)
    print(text)
    # signoff exits 1 when a row is missed, which is a result here.
    if problems:
        print(f"crossings incomplete: {len(problems)} figures or verdicts missing", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
STAGE_RUN = "signoff run signoff/sample_gain.toml"
CORE_RUN = "signoff run signoff/ota_core.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\s*$", re.I)
SAMPLE = re.compile(r"_sample_(\d+)$")
SETTLING_WINDOW = 90e-9
SETTLING_THRESHOLD = 0.9     # V on p2, as the settling bench finds the hold phase
SETTLING_FINAL = 5.099e-6    # s, where the settling bench reads the final value
ALL_CORNERS = ", ".join(CORNERS)
PNG_SIZE = (6.0, 4.0)        # inches at 100 dpi
MAX_PNG_BYTES = 80_000

# Rows whose figure does not come from the stage's netlists
SOURCES = {"model": "model", "logic": "RTL", "flow": "routed logic"}
NETLISTS = {"layout": "extracted", "configured": "extracted", "schematic": "extracted and schematic"}


class Missing(RuntimeError):
    pass


# RUN FILES

def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path} is missing")
    return path


def read_figures(path):
    """The 'name = number' lines of a bench log. A name printed twice keeps its last value."""
    found = {}
    for line in need_file(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def figure(figures, name, where):
    if name not in figures or not math.isfinite(figures[name]):
        raise Missing(f"no finite {name} in {where}")
    return figures[name]


def read_columns(path, columns):
    """Numeric columns of a wrdata file with a header line, as lists."""
    lines = need_file(path).read_text().split("\n")
    header = lines[0].split()
    absent = [name for name in columns if name not in header]
    if absent:
        raise Missing(f"{path} has no column {' '.join(absent)}")
    data = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise Missing(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            for name in columns:
                data[name].append(float(fields[header.index(name)]))
        except ValueError:
            raise Missing(f"{path} line {number} is not numeric") from None
    if not data[columns[0]]:
        raise Missing(f"{path} holds no data")
    return data


class Run:
    """One configuration's output folder of signoff run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise Missing(f"{self.folder} is missing")
        self.report = json.loads(need_file(self.folder / "report.json").read_text())
        self.values = self.read_values()
        self.table = self.read_table()

    def read_values(self):
        with need_file(self.folder / "spec" / "values.csv").open(newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
            raise Missing(f"{self.folder}/spec/values.csv has no rows or unexpected columns")
        for row in rows:
            row["value"] = float(row["value"])
        return rows

    def read_table(self):
        """Description, limit and status of each row of spec/table.md, in the table's order."""
        rows = []
        for line in need_file(self.folder / "spec" / "table.md").read_text().splitlines():
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) < 8 or cells[0] in ("Row", "") or set(cells[0]) <= {"-"}:
                continue
            rows.append({"about": cells[0], "limit": cells[1], "status": cells[7]})
        return rows

    def bench(self, bench, where):
        path = self.folder / "spec" / bench / where
        if not path.is_dir():
            raise Missing(f"{path} is missing")
        return path

    def log(self, bench, where):
        folder = self.bench(bench, where)
        for name in ("command.log", "run.log"):
            if (folder / name).is_file():
                return folder / name
        raise Missing(f"{folder} holds no bench log")

    def figures(self, bench, where):
        return read_figures(self.log(bench, where))

    def single(self, bench):
        """The one run folder of a bench with no corners."""
        folders = sorted(path for path in (self.folder / "spec" / bench).glob("*") if path.is_dir())
        if len(folders) != 1:
            raise Missing(f"{self.folder}/spec/{bench} holds {len(folders)} run folders, not one")
        return folders[0].name

    def samples(self, bench, corner):
        folders = [path.name for path in (self.folder / "spec" / bench).glob(f"{corner}_sample_*") if path.is_dir()]
        if not folders:
            raise Missing(f"no mismatch samples of {bench} at {corner} in {self.folder}")
        return sorted(folders, key=lambda name: int(SAMPLE.search(name)[1]))

    def report_figure(self, name):
        value = self.report.get("figures", {}).get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise Missing(f"no figure {name} in {self.folder}/report.json")
        return float(value)


# CONFIGURATION

def read_configuration(config):
    """The [[spec]] rows and the [[corner]] entries of a configuration, included files first."""
    rows, corners = [], {}

    def read(path):
        data = tomllib.loads(need_file(ROOT / path).read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(name)
        rows.extend(data.get("spec", []))
        corners.update({corner["name"]: corner for corner in data.get("corner", [])})

    read(config)
    absent = [name for name in CORNERS if name not in corners]
    if absent:
        raise Missing(f"{config} defines no corner {' '.join(absent)}")
    return rows, [corners[name] for name in CORNERS]


def corner_of(where):
    """The corner of a values.csv place: tt, "tt sample 2" or "tt, 3sigma of 10 samples"."""
    return next((corner for corner in CORNERS if re.match(rf"{corner}(?:$| sample |, )", where)), None)


# NUMBERS

def number(value, digits=4):
    """A figure with the given significant digits and no exponent for ordinary sizes."""
    if value == int(value) and abs(value) < 10 ** digits:
        return f"{value:.0f}"
    if abs(value) >= 10 ** digits:
        return f"{value:,.0f}"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# PLOTS

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=PNG_SIZE, dpi=100, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def save(figure, path, source):
    """Writes a PNG that names its run in a footnote and in its metadata."""
    from matplotlib import pyplot
    note = f"{STAGE_RUN}, {source}"
    figure.text(0.99, 0.005, note, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Description": f"generated by scripts/datasheet.py from {note}"})
    pyplot.close(figure)
    if path.stat().st_size > MAX_PNG_BYTES:
        raise Missing(f"{path} is {path.stat().st_size} bytes, over {MAX_PNG_BYTES}")


def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index]:
            span = xs[index] - xs[index - 1]
            share = (x - xs[index - 1]) / span if span else 0.0
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    raise Missing(f"{x:g} lies outside the data from {xs[0]:g} to {xs[-1]:g}")


def last_rise(times, values, level):
    """Time of the last rising crossing of level, interpolated."""
    found = None
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            found = times[index - 1] + share * (times[index] - times[index - 1])
    if found is None:
        raise Missing(f"no rising crossing of {level} V")
    return found


def plot_loop(run, path):
    figure, (magnitude, phase) = new_figure(2)
    for corner in CORNERS:
        data = read_columns(run.bench("loop", corner) / "loop_gain.txt", ["frequency", "gain_db", "phase_deg"])
        magnitude.semilogx(data["frequency"], data["gain_db"], color=COLOURS[corner], label=corner)
        phase.semilogx(data["frequency"], data["phase_deg"], color=COLOURS[corner])
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8, ncol=4)
    for axes in (magnitude, phase):
        axes.grid(True, which="major", linewidth=0.4)
    save(figure, path, f"loop bench at {ALL_CORNERS}")


def settling_step(run, corner):
    """Time from the start of the hold phase, differential output and the final value."""
    data = read_columns(run.bench("settling", corner) / "settling_step.txt", ["time", "output_diff", "p2"])
    start = last_rise(data["time"], data["p2"], SETTLING_THRESHOLD)
    final = interpolate(data["time"], data["output_diff"], SETTLING_FINAL)
    return [time - start for time in data["time"]], data["output_diff"], final


def plot_settling(run, path):
    figure, (output, error) = new_figure(2)
    for corner in CORNERS:
        times, values, final = settling_step(run, corner)
        window = [index for index, time in enumerate(times) if -10e-9 <= time <= 150e-9]
        shown = [times[index] * 1e9 for index in window]
        output.plot(shown, [values[index] for index in window], color=COLOURS[corner], label=corner)
        error.semilogy(shown, [max(abs(values[index] - final) / abs(final) * 100, 1e-5) for index in window],
                       color=COLOURS[corner])
    for axes in (output, error):
        axes.axvline(SETTLING_WINDOW * 1e9, color="0.3", linestyle="--", linewidth=0.8)
        axes.grid(True, linewidth=0.4)
    error.axhline(0.05, color="0.3", linestyle=":", linewidth=0.8)
    error.set_ylim(1e-4, 300)
    output.set_ylabel("vout diff (V)")
    error.set_ylabel("error (% of final)")
    error.set_xlabel("time after the hold phase starts (ns)")
    output.legend(fontsize=8, ncol=4)
    save(figure, path, f"settling bench at {ALL_CORNERS}")


def worst_noise_code(run, corner):
    figures = run.figures("noise", corner)
    codes = {int(match[1]): value for name, value in figures.items()
             if (match := re.fullmatch(r"hold_code(\d+)_uvrms", name))}
    if not codes:
        raise Missing(f"no hold_codeN_uvrms figure in the noise run at {corner}")
    return max(codes, key=codes.get)


def plot_noise(run, path):
    figure, (density,) = new_figure(1)
    for corner in CORNERS:
        code = worst_noise_code(run, corner)
        data = read_columns(run.bench("noise", corner) / f"hold_code{code}_spectrum.txt", ["frequency", "onoise_spectrum"])
        density.loglog(data["frequency"], [value * 1e9 for value in data["onoise_spectrum"]], color=COLOURS[corner],
                       label=f"{corner}, code {code}")
    density.set_xlabel("frequency (Hz)")
    density.set_ylabel("output noise (nV/rtHz)")
    density.grid(True, which="major", linewidth=0.4)
    density.legend(fontsize=8)
    save(figure, path, f"noise bench at {ALL_CORNERS}")


def plot_trim(run, path):
    figure, (transfer, step) = new_figure(2)
    for corner in CORNERS:
        data = read_columns(run.bench("trim", corner) / "trim_transfer.txt", ["code", "offset_mv"])
        if data["code"] != [float(code) for code in range(64)]:
            raise Missing(f"the trim transfer at {corner} does not hold codes 0 to 63 in order")
        offset = data["offset_mv"]
        transfer.plot(data["code"], offset, color=COLOURS[corner], linewidth=0.8, label=corner)
        step.plot(data["code"][1:], [offset[code] - offset[code - 1] for code in range(1, 64)], color=COLOURS[corner],
                  marker=".", markersize=3, linewidth=0.6)
    transfer.axhline(0, color="0.5", linewidth=0.8)
    step.axhline(0.5, color="0.3", linestyle=":", linewidth=0.8)
    transfer.set_ylabel("offset (mV)")
    step.set_ylabel("step (mV)")
    step.set_xlabel("trim code")
    for axes in (transfer, step):
        axes.grid(True, linewidth=0.4)
    transfer.legend(fontsize=8, ncol=4)
    save(figure, path, f"trim bench at {ALL_CORNERS}")


def offsets(run, corner):
    """Offset before and after the search of every mismatch sample at a corner, in mV."""
    rows = read_configuration("signoff/sample_gain.toml")[0]
    expected = next(row["samples"] for row in rows if row["name"] == "offset")
    folders = run.samples("trim_search", corner)
    if len(folders) != expected:
        raise Missing(f"trim_search has {len(folders)} mismatch samples at {corner}, not {expected}")
    before, after = [], []
    for where in folders:
        figures = run.figures("trim_search", where)
        before.append(figure(figures, "offset_precal_mv", f"trim_search {where}"))
        after.append(figure(figures, "offset_mv", f"trim_search {where}"))
    return before, after


def plot_offsets(run, path):
    figure, (before_axes, after_axes) = new_figure(2)
    for position, corner in enumerate(CORNERS):
        before, after = offsets(run, corner)
        spread = [position + 0.3 * (index / max(len(before) - 1, 1) - 0.5) for index in range(len(before))]
        before_axes.plot(spread, before, "o", color=COLOURS[corner], markersize=4, fillstyle="none")
        after_axes.plot(spread, after, "o", color=COLOURS[corner], markersize=4)
    for axes in (before_axes, after_axes):
        axes.axhline(0, color="0.5", linewidth=0.8)
        axes.grid(True, axis="y", linewidth=0.4)
    for limit in (-1.5, 1.5):
        after_axes.axhline(limit, color="0.3", linestyle=":", linewidth=0.8)
    before_axes.set_ylabel("before (mV)")
    after_axes.set_ylabel("after (mV)")
    after_axes.set_xticks(range(len(CORNERS)), CORNERS)
    save(figure, path, f"trim_search bench at {ALL_CORNERS}, mismatch samples")


TRIM_BITS = [f"trim{bit}" for bit in range(6)]


def calibration_trace(run):
    data = read_columns(run.bench("calibration", "tt") / "calibration_trace.txt",
                        ["time", "reset_pin", "cal", "ota_rst", "cmp_clk", "done", *TRIM_BITS])
    vdd = max(data["reset_pin"])
    if vdd <= 0:
        raise Missing("reset_pin never rises in the calibration trace")
    codes = [sum(2 ** bit * (data[f"trim{bit}"][index] > vdd / 2) for bit in range(6)) for index in range(len(data["time"]))]
    return data, codes, vdd


def plot_calibration(run, path):
    data, codes, vdd = calibration_trace(run)
    release = last_rise(data["time"], data["reset_pin"], vdd / 2)
    finished = last_rise(data["time"], data["done"], vdd / 2)
    figure, (logic, code) = new_figure(2)
    times = [(time - release) * 1e6 for time in data["time"]]
    lanes = ("done", "cmp_clk", "ota_rst", "cal")
    for lane, name in enumerate(lanes):
        logic.plot(times, [lane * 1.5 + level / vdd for level in data[name]], linewidth=0.8, color="C0")
    logic.set_yticks([lane * 1.5 + 0.5 for lane in range(len(lanes))], lanes)
    code.step(times, codes, where="post", color="C1")
    code.set_ylim(-2, 65)
    code.set_yticks([0, 16, 32, 48, 63])
    code.set_ylabel("trim code")
    code.set_xlabel("time after reset release (us)")
    code.set_xlim(-0.3, (finished - release) * 1e6 + 0.7)
    for axes in (logic, code):
        axes.grid(True, axis="x", linewidth=0.4)
    save(figure, path, "calibration bench at tt")


# TABLES FROM THE RUN

def readme_parts():
    """The block diagram and the port table of the README."""
    text = need_file(ROOT / "README.md").read_text()
    diagram = re.search(r"^```\n(.*?)^```$", text, re.M | re.S)
    ports = re.search(r"^## Ports\n\n(\|.*?)\n\n", text, re.M | re.S)
    if not diagram or not ports:
        raise Missing("README.md has no block diagram or no port table")
    return diagram[1].rstrip("\n"), ports[1]


def row_entries(run, row):
    """The values of a row with their corners. Each corner that the row names must be there,
    except for a figure of a cell such as its area, which has one value and no corner."""
    entries = [{**entry, "corner": corner_of(entry["where"])} for entry in run.values if entry["row"] == row["name"]]
    if len(entries) == 1 and entries[0]["corner"] is None and not row.get("samples"):
        return entries
    absent = [corner for corner in row.get("corners", CORNERS) if not any(entry["corner"] == corner for entry in entries)]
    if absent:
        raise Missing(f"row {row['name']} has no value at {' '.join(absent)} in {run.folder}/spec/values.csv")
    return entries


def row_states(run, rows):
    """Limit and status of each row from spec/table.md, which lists the rows in the configuration's order."""
    if [line["about"] for line in run.table] != [row.get("about", "") for row in rows]:
        raise Missing(f"the rows of {run.folder}/spec/table.md are not those of the configuration")
    return {row["name"]: line for row, line in zip(rows, run.table)}


def source(row, entries):
    """What a row was simulated on. signoff says schematic when any cell of the bench is one,
    and configured or layout when every cell is taken as configured, here extracted."""
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    kinds = {entry["netlist"] for entry in entries}
    unknown = kinds - set(NETLISTS)
    if unknown:
        raise Missing(f"row {row['name']} names an unknown netlist {' '.join(sorted(unknown))}")
    return " and ".join(sorted({NETLISTS[kind] for kind in kinds}))


def at_corner(entries, corner):
    """Values of a row at one corner: one value, or one for each mismatch sample. A value with
    no corner is shown at tt."""
    return [entry["value"] for entry in entries if (entry["corner"] or "tt") == corner]


def spread(values):
    """Least, central and greatest figure of a row at one corner. signoff gives a row judged on
    three sigma as its two bounds, and a sampled row as one value for each sample."""
    if not values:
        return None
    return min(values), sum(values) / len(values), max(values)


def shown(bounds):
    if bounds is None:
        return ""
    least, central, greatest = bounds
    if least == greatest:
        return number(central)
    return f"{number(least)} to {number(greatest)}"


def summary(entries):
    """Min, typical and max of a row over its corners, typical being tt."""
    bounds = [spread(at_corner(entries, corner)) for corner in CORNERS]
    present = [bound for bound in bounds if bound is not None]
    typical = "" if bounds[0] is None else number(bounds[0][1])
    return number(min(bound[0] for bound in present)), typical, number(max(bound[2] for bound in present))


def electrical_table(run, core, rows):
    lines = []
    for target, target_rows, suffix in ((run, rows, ""), (core, read_configuration("signoff/ota_core.toml")[0], " of ota_core alone")):
        states = row_states(target, target_rows)
        for row in target_rows:
            entries = row_entries(target, row)
            name = row["name"] + suffix + (" (stretch)" if row.get("stretch") else "")
            lines.append([name, states[row["name"]]["limit"], *summary(entries), entries[0]["unit"], source(row, entries)])
    return table(["Row", "Limit", "Min", "Typical", "Max", "Unit", "Netlist"], lines)


def results_table(run, rows):
    states = row_states(run, rows)
    lines = []
    for row in rows:
        entries = row_entries(run, row)
        lines.append([row["name"], states[row["name"]]["limit"], *(shown(spread(at_corner(entries, corner))) for corner in CORNERS),
                      entries[0]["unit"], source(row, entries), status_words(states[row["name"]]["status"])])
    return table(["Row", "Limit", *CORNERS, "Unit", "Netlist", "Status"], lines)


def status_words(status):
    """signoff's status of a row without its netlist, which the Netlist column names. signoff says
    'on the schematic' whenever a cell of the bench has no layout, although the drawn cells
    are simulated from their layouts."""
    return status.replace(" on the schematic", "")


def corner_rows(corners):
    lines = [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
              corner.get("res", "typical")] for corner in corners]
    return table(["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"], lines)


def per_corner(run, bench, names):
    """Bench figures with one row for each figure and one column for each corner."""
    figures = {corner: run.figures(bench, corner) for corner in CORNERS}
    lines = [[f"{bench}.{name}", *(number(figure(figures[corner], name, f"{bench} at {corner}")) for corner in CORNERS)]
             for name in names]
    return table(["Figure", *CORNERS], lines)


def single_figures(run, bench, names):
    figures = run.figures(bench, run.single(bench))
    return table(["Figure", "Value"], [[f"{bench}.{name}", number(figure(figures, name, bench))] for name in names])


# DOCUMENTS

PLOTS = [
    ("loop_gain.png", plot_loop, "Loop gain of the hold-phase loop, differential, from the loop bench's double injection."),
    ("settling.png", plot_settling, "Differential output after a 1 V step from the reset state into a SAR load holding "
     "-1 V, with the end of the settling window dashed and the row's 0.05 % dotted."),
    ("noise.png", plot_noise, "Output noise density of the hold phase at the trim code with the most noise at each corner, "
     "which the noise estimate integrates from 1 kHz to 10 GHz."),
    ("trim.png", plot_trim, "Offset at the OTA input over the 64 trim codes on the nominal devices, and the step "
     "between adjacent codes with the 0.5 mV limit dotted."),
    ("offsets.png", plot_offsets, "Offset at the stage input of each mismatch sample before the search (open) and after "
     "it (filled), with the 1.5 mV limit dotted."),
    ("calibration.png", plot_calibration, "Calibration on the transistors with sg_cal through d_cosim at tt, from reset "
     "release to done."),
]

MODEL_FIGURES = ["a0_db", "bandwidth_mhz", "slew_v_per_us", "trim_step_mv", "vos_mv", "offset_mv", "beta", "noise_uvrms",
                 "agreement_pct_fs", "sndr_db"]
LOGIC_FIGURES = ["cases", "failures", "done_cycles_max", "offset_sigma_mv", "residual_mean_mv", "residual_sigma_mv",
                 "residual_worst_mv", "reset_samples", "unknown_outputs"]
FLOW_FIGURES = ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
                "route_violations"]
AREA_CELLS = ["ota_core", "bias", "tgate_fb"]
PICTURES = ["ota_core_layout.png", "sg_cal_routed.png"]


def banner(corners):
    names = ", ".join(corner["name"] for corner in corners[:-1]) + f" and {corners[-1]['name']}"
    return (f"<!-- generated by scripts/datasheet.py from `{STAGE_RUN}` and `{CORE_RUN}` at the corners {names}; "
            "edit the script, not this file -->")


def verdict(run):
    value = run.report.get("verdict")
    if not isinstance(value, str) or not value:
        raise Missing(f"{run.folder}/report.json has no verdict")
    return value


def calibration_cycles(run):
    figures = {corner: run.figures("calibration", corner) for corner in CORNERS}
    cycles = [figure(figures[corner], "done_cycles", f"calibration at {corner}") for corner in CORNERS]
    return min(cycles), max(cycles)


def datasheet(run, core, rows, corners, pictures):
    diagram, ports = readme_parts()
    least, most = calibration_cycles(run)
    cycles = f"{least:.0f}" if least == most else f"{least:.0f} to {most:.0f}"
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    plots = "\n\n".join(f"![{name}](datasheet/{name})\n\n{caption}" for name, _, caption in PLOTS)
    areas = table(["Cell", "Area (um2)"], [[cell, number(core.report_figure(f"{cell}.area_um2"))] for cell in AREA_CELLS])
    return f"""{banner(corners)}
# Sample-and-gain stage datasheet

The stage samples a differential input and amplifies it by two for a 10-bit SAR converter at 5 MS/s on SKY130. It samples on the bottom plates of Cs and Cf and flips Cf around a two-stage OTA in the hold phase. The OTA has a folded-cascode first stage, a common-source second stage and Ahuja compensation. A 6-bit current trim DAC in the first-stage load cancels the offset at every power-up. The sg_cal logic sets it by a successive-approximation search that reads the open-loop OTA on a StrongARM comparator.

```
{diagram}
```

## Pins

{ports}

## Operating conditions

| Condition | Value |
|---|---|
| Supply (vdd) | {min(supplies):g} to {max(supplies):g} V |
| Temperature | {min(temperatures):g} to {max(temperatures):g} C |
| vcm | 0.9 V from 1 kOhm, fixed over supply |
| iref | 10 uA, sunk |
| clk | 5 MHz, 50 % duty cycle, high in the sample phase |
| Load | one SAR input per side, 1 pF behind a transmission gate |

The stage is signed off at four corners.

{corner_rows(corners)}

## Electrical characteristics

Every figure below comes from one whole run of `{STAGE_RUN}`. The stage benches simulate ota_core, bias and tgate_fb as extracted from their layouts (capacitance only), and the other cells from their schematics with estimated wire loads. In the Netlist column, extracted means that every cell of the bench comes from its layout, and extracted and schematic that the other cells come from their schematics. Min and max are taken over the four corners. Where a row has mismatch samples, the offset rows span the mean plus and minus three sigma of the samples at each corner, and the calibration_result row spans the samples themselves. Typical is the figure at tt, or the mean of its samples. The last row holds the drawn core alone, from `{CORE_RUN}`. signoff's verdict on the stage run was {verdict(run)}, and on the core run {verdict(core)}.

{electrical_table(run, core, rows)}

The noise row is an estimate. ngspice has no periodic noise analysis, so it is the sampled kT/C term plus the hold-phase .noise integrated from 1 kHz to 10 GHz, at the worst of trim codes 0, 32 and 63. The trim rows are judged on the nominal devices, and their spread over ten mismatch seeds (`make seeds-trim`) is kept in [doc/seeds/trim.md](seeds/trim.md).

The model_sndr row is the model's own figure. The model samples its input ideally and leaves out the tracking of the input switches, and on the transistors the stage falls short of 62 dB for a full-scale sine near Nyquist at ss_cold and ss_hot.

## Calibration

sg_cal runs while cal is high, with the inputs at vcm and the OTA open loop. After reset release the first two clock edges pass through the synchronizer, and then each bit takes five cycles: one with ota_rst high, three to integrate and one that strobes cmp_clk. A trial bit is kept when cmp is low. cal falls on the edge of the sixth decision, which starts a sample phase, and done rises one cycle later. The specification allows 64 cycles, and the calibration bench counts {cycles} cycles from reset release to done on the transistors. The code is held until the next power-up, so the offset rows hold at the supply and temperature of the calibration, and a stage calibrated at ss_cold and run at ss_hot exceeds 1.5 mV at three sigma.

{per_corner(run, "calibration", ["done_cycles", "code", "offset_after_mv"])}

## Plots

{plots}

## Layout

ota_core, bias and tgate_fb are drawn by Magic Tcl scripts. The areas are signoff's figures from `{CORE_RUN}`.

{areas}

![ota_core layout]({pictures[0]})

sg_cal is taken through the stock OpenROAD flow with sky130_fd_sc_hd. Slack is timed at the slow and fast corners with a 5 % derate.

{single_figures(run, "flow", FLOW_FIGURES)}

![sg_cal routed]({pictures[1]})

## Calibration logic against the model

The logic bench runs sg_cal against the real-number model in Icarus over random offsets, and the residual is the offset left after calibration.

{single_figures(run, "logic", LOGIC_FIGURES)}

## Model parameters

The real-number model takes its parameters from block simulations at each corner. The model bench prints them beside its agreement with the transistors and its SNDR. That SNDR is the model's own. sg_model takes vin as it stands at the start of each hold phase, so it samples ideally and leaves out the tracking of the input switches, and on the transistors the stage falls short of 62 dB for a full-scale sine near Nyquist at ss_cold and ss_hot.

{per_corner(run, "model", MODEL_FIGURES)}
"""


def results_document(run, rows, corners):
    return f"""{banner(corners)}
{results_table(run, rows)}
"""


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Writes the datasheet from a whole sign-off run.")
    parser.add_argument("--run", default=ROOT / "build" / "signoff" / "sample_gain", type=Path)
    parser.add_argument("--core", default=ROOT / "build" / "signoff" / "ota_core", type=Path)
    parser.add_argument("--doc", default=ROOT / "doc", type=Path)
    arguments = parser.parse_args()

    rows, corners = read_configuration("signoff/sample_gain.toml")
    run, core = Run(arguments.run), Run(arguments.core)
    pictures = [need_file(arguments.doc / name) for name in PICTURES]

    # PLOTS
    folder = arguments.doc / "datasheet"
    folder.mkdir(parents=True, exist_ok=True)
    for name, plot, _ in PLOTS:
        plot(run, folder / name)

    # DOCUMENTS
    relative = [picture.relative_to(arguments.doc).as_posix() for picture in pictures]
    (arguments.doc / "datasheet.md").write_text(datasheet(run, core, rows, corners, relative))
    (arguments.doc / "results_table.md").write_text(results_document(run, rows, corners))


if __name__ == "__main__":
    try:
        main()
    except (Missing, OSError, ValueError, KeyError, ImportError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)

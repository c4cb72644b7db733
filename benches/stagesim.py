import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix"
                     r"|no such vector|could not find a valid modelname|unknown subckt|undefined parameter", re.I)


class SimulationError(RuntimeError):
    pass


def environment():
    """The corner, seed and files that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def figures(text):
    """Every 'name = number' line of a log. A name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def run(deck, name, folder, wanted):
    """Writes and runs one deck. Every figure in wanted must come back as a finite number."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or failures(log):
        raise SimulationError(f"{name}: ngspice failed: " + "; ".join(failures(log)[:3] or [f"exit {done.returncode}"]))
    values = figures(log)
    absent = [key for key in wanted if key not in values or not math.isfinite(values[key])]
    if absent:
        raise SimulationError(f"{name}: no finite value for " + " ".join(absent))
    return values


def stage_files(env):
    """The lines that load the corner, the cells, the stage and the bench fixture."""
    return "\n".join([
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT / "spice" / "sample_gain.sp"}"',
        f'.include "{ROOT / "benches" / "fixture.sp"}"',
    ])


# The stage with its SAR load and the common-mode hold, as every whole-stage deck has them
STAGE = """xdut vdd inp inn outp outn vcm iref clk cal ota_rst cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp loaded_stage
xhold_out outp outn xdut.xstage.xota.vctl xdut.xstage.xota.vref2 vcm cm_hold"""


def powered_bench(first_edge, period):
    """Supply, references, clock and an input at common mode, all ramped up with vdd."""
    return f"""vsupply vdd_source 0 pwl(0 0 1u {{vdd}})
rsupply vdd_source vdd 0.5
xsupplies vdd_logic vcm iref bench_supplies
vclock clk_source 0 pulse(0 {{vdd}} {first_edge} 0.2n 0.2n 99.8n {period})
rclock clk_source clk 50
vinp inp_source 0 pwl(0 0 1u 0.9)
vinn inn_source 0 pwl(0 0 1u 0.9)
rinp inp_source inp 100
rinn inn_source inn 100"""


def offset_reading(name, times):
    """Control lines that set name to the offset at the stage input in mV: half the mean
    differential output (output_diff) at the given ends of hold phases."""
    lines = [f"meas tran {name}{index} find output_diff at={time}" for index, time in enumerate(times)]
    total = " + ".join(f"{name}{index}" for index in range(len(times)))
    return "\n".join(lines + [f"let {name} = ({total}) / {2 * len(times)} * 1000"])


def stage_netlist():
    return (ROOT / "spice" / "sample_gain.sp").read_text()


def wire_estimate(name, text=None):
    """A wire estimate of the stage, in farads, read from its netlist."""
    text = stage_netlist() if text is None else text
    match = re.search(rf"(?im)^{re.escape(name)}\s+\S+\s+\S+\s+([0-9.]+)([fp])\s*$", text)
    if not match:
        raise SimulationError(f"no wire estimate {name} in the stage's netlist")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12}[match[2].lower()]


def mim_units(prefix, text=None):
    """Width and length of each cap_mim_m3_1 unit of the stage whose instance name starts with prefix."""
    text = stage_netlist() if text is None else text
    units = [(float(w), float(l)) for w, l in
             re.findall(rf"(?im)^{re.escape(prefix)}\w*\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+W=([0-9.]+)\s+L=([0-9.]+)", text)]
    if not units:
        raise SimulationError(f"no cap_mim_m3_1 units named {prefix}* in the stage's netlist")
    return units


def sampled_noise_v2(temp_c, sampling, feedback, parasitic):
    """Differential output power of the sampled kT/C noise of a flip-around stage, 2kT(Cs + Cf + Cp)/Cf^2."""
    if min(sampling, feedback) <= 0 or parasitic < 0:
        raise ValueError("capacitances must be positive")
    return 2 * BOLTZMANN * (temp_c + 273.15) * (sampling + feedback + parasitic) / feedback ** 2


def total_uvrms(*powers_v2):
    return math.sqrt(sum(powers_v2)) * 1e6

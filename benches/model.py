#!/usr/bin/env python3
import math
import subprocess
import sys
from pathlib import Path

import noise
import stagesim
import trim_search

FULL_SCALE = 2.0             # V of differential output
MID_CODE = 32
INPUT_LEAD = 60e-9           # the input moves this long before its sample phase starts
OFFSET_CYCLES = (12, 13, 14)
FIRST_STEP_CYCLE = 15
STEPS = (-0.49, 0.35, -0.21, 0.07, -0.07, 0.21, -0.35, 0.49)   # V of differential input
SINE_SAMPLES = 256
SINE_CYCLES = 127
SINE_AMPLITUDE = 0.5         # V of differential input, full scale
SEED = 1
DRIVE_STEP = 0.5             # V on each Cs bottom plate, for a 1 V differential output step
MODEL = stagesim.ROOT / "rtl" / "sg_model.sv"
MODEL_BENCH = stagesim.ROOT / "benches" / "model_tb.sv"

# Trim pins as static sources, so the open-loop deck can alter the code between operating points
TRIM_SOURCES = "\n".join(f"vtrim{bit} trim{bit} 0 {{{int(bit == 5)}*vdd}}" for bit in range(6))

# The core's operating point has a second solution with x1 near vdd and the outputs low
NODESET = ".nodeset v(outp)=0.9 v(outn)=0.9 v(xota.x1p)=0.75 v(xota.x1n)=0.75"


def hold_end(cycle):
    return trim_search.Plan().hold_end(cycle)


# OPEN LOOP

def open_loop_deck(files, vdd):
    """A0 at mid swing and the trim step, both at the OTA input. A servo through a 1 GOhm and
    1 F low-pass holds the differential output near zero at DC only, so each operating point
    sits at the input offset and the 10 Hz response is the open loop."""
    code31 = "\n".join(f"alter vtrim{bit} dc = {0 if bit == 5 else vdd:.4f}" for bit in range(6))
    return f"""model: open-loop gain and trim step of ota_core
{files}
vsupply vdd 0 {{vdd}}
{noise.REFERENCES}

* INPUTS AND SERVO
vcmin cmi 0 0.9
eerror error 0 outp outn 1
rservo error servo 1g
cservo servo 0 1
eservo drive cmi servo 0 -1
vtest inps drive dc 0 ac 1
rinp inps inp 1k
rinn cmi inn 1k

* AMPLIFIER
* Reset released, CMFB switches open, trim code from the sources.
xbias vdd 0 iref vbn vbnc vbp vbpc bias
xota vdd 0 inp inn outp outn vcm vbn vbnc vbp vbpc 0 vdd 0 vdd 0 vdd
+ trim0 trim1 trim2 trim3 trim4 trim5 ota_core
{TRIM_SOURCES}
xsar_p outp heldp vdd 0 vdd 0 sar_load
xsar_n outn heldn vdd 0 vdd 0 sar_load
xhold_out outp outn xota.vctl xota.vref2 vcm cm_hold r=1
{NODESET}

.control
op
let vos_code32 = v(inn) - v(inp)
let vod_code32 = v(outp) - v(outn)
print vos_code32 vod_code32
ac lin 1 10 10
let a0 = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))
print a0
{code31}
op
let vos_code31 = v(inn) - v(inp)
print vos_code31
.endc
.end
"""


# HOLD-PHASE LOOP

def side_network(side, summing, netlist):
    """One side of the hold-phase network as the stage has it: its Cs and Cf units, the open input
    and top-plate switches, the closed feedback switch, the SAR load and the wire estimates. The Cs
    bottom plate is driven through 1 kOhm in place of its closed hold switch, because a full-scale
    step below vcm would forward-bias that switch's p-well, which sits at vcm."""
    output = f"out{side}"
    lines = [f"xcs_{side}{index} {summing} bs{side} sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g} MF=1"
             for index, (w, l) in enumerate(stagesim.mim_units(f"xcs_{side}", netlist), start=1)]
    lines += [f"xcf_{side}{index} {summing} bf{side} sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g} MF=1"
              for index, (w, l) in enumerate(stagesim.mim_units(f"xcf_{side}", netlist), start=1)]
    lines += [
        f"xin_s{side} vcm bs{side} 0 vdd vdd 0 tgate_in",
        f"xin_f{side} vcm bf{side} 0 vdd vdd 0 tgate_in",
        f"xtop_{side} {summing} vcm 0 vcm sw_vcm",
        f"rdrive_{side} drive{side} bs{side} 1k",
        f"xhold_f{side} bf{side} {output} vdd 0 vdd 0 tgate_fb",
        f"xsar_{side} {output} held{side} vdd 0 vdd 0 sar_load",
        f"cwire_{summing} {summing} 0 {stagesim.wire_estimate(f'cwire_{summing}', netlist):g}",
        f"cwire_bs{side} bs{side} 0 {stagesim.wire_estimate(f'cwire_bs{side}', netlist):g}",
        f"cwire_bf{side} bf{side} 0 {stagesim.wire_estimate(f'cwire_bf{side}', netlist):g}",
        f"cwire_{output} {output} 0 {stagesim.wire_estimate(f'cwire_{output}', netlist):g}",
    ]
    return "\n".join(lines)


def hold_deck(files, netlist):
    """The hold phase closed as in the stage (sa on the inverting input), driven differentially at
    the Cs bottom plates: the closed-loop response, then a 1 V differential output step. The slew
    rate is the mean slope from 20% to 50% of the step. The capacitive kick at the start of the
    step comes before that window, and the linear settling after it."""
    return f"""model: hold-phase loop, closed-loop response and a large step
{files}
vsupply vdd 0 {{vdd}}
{noise.REFERENCES}

* AMPLIFIER
* Hold phase: cm2 high and cm1 low, reset released, trim code 32.
xbias vdd 0 iref vbn vbnc vbp vbpc bias
xota vdd 0 sb sa outp outn vcm vbn vbnc vbp vbpc 0 vdd vdd 0 0 vdd
+ 0 0 0 0 0 vdd ota_core

* POSITIVE SIDE
{side_network("p", "sa", netlist)}

* NEGATIVE SIDE
{side_network("n", "sb", netlist)}

* COMPARATOR IN RESET
xcmp vdd 0 outp outn 0 cmp cmpb strongarm

* DRIVE
* The step starts from a full-scale sample on Cs and lands on vcm, as the hold phase does.
vdrivep drivep 0 dc 0.9 ac 0.5 pulse({0.9 + DRIVE_STEP} 0.9 5n 0.2n 0.2n 1 2)
vdriven driven 0 dc 0.9 ac 0.5 180 pulse({0.9 - DRIVE_STEP} 0.9 5n 0.2n 0.2n 1 2)

* DC LEVELS
xdc_p sa outp outn vcm summing_hold
xdc_n sb outn outp vcm summing_hold
xhold_out outp outn xota.vctl xota.vref2 vcm cm_hold
{NODESET}

.control
save outp outn drivep driven

* CLOSED-LOOP RESPONSE
ac dec 40 100k 1g
let response = db(abs(v(outp) - v(outn)) / abs(v(drivep) - v(driven)))
let corner = response[0] - 3
meas ac bandwidth when response=$&corner fall=1
print bandwidth

* LARGE STEP
tran 0.1n 300n 0 0.1n
let output_diff = v(outp) - v(outn)
meas tran step_start find output_diff at=4n
meas tran step_final find output_diff at=299n
let low = step_start + 0.2 * (step_final - step_start)
let high = step_start + 0.5 * (step_final - step_start)
meas tran rise_low when output_diff=$&low rise=1
meas tran rise_high when output_diff=$&high rise=1
let slew = (high - low) / (rise_high - rise_low)
let step_size = step_final - step_start
print step_size slew
.endc
.end
"""


# STEP SEQUENCE ON THE TRANSISTORS

def input_sources(levels, first_cycle):
    """vinp and vinn ramp up with vdd to vcm, then take one differential level per sample,
    INPUT_LEAD before the clock edge that starts its sample phase."""
    sides = {"p": ["0 0", "1e-06 0.9"], "n": ["0 0", "1e-06 0.9"]}
    previous = 0.0
    for index, level in enumerate(levels):
        moved = trim_search.edge(first_cycle + index) - INPUT_LEAD
        for side, sign in (("p", 1), ("n", -1)):
            sides[side].append(f"{moved:.4e} {0.9 + sign * previous / 2:.6f}")
            sides[side].append(f"{moved + 1e-9:.4e} {0.9 + sign * level / 2:.6f}")
        previous = level
    return "\n".join(f"vin{side} in{side}_source 0 pwl({' '.join(points)})" for side, points in sides.items())


def bench_lines():
    """stagesim's powered bench with its inputs at common mode taken out."""
    lines = stagesim.powered_bench(trim_search.FIRST_EDGE, trim_search.PERIOD).splitlines()
    kept = [line for line in lines if not line.startswith(("vinp ", "vinn "))]
    if len(kept) != len(lines) - 2:
        raise stagesim.SimulationError("the powered bench no longer has its vinp and vinn sources")
    return "\n".join(kept)


def sequence_deck(files, levels):
    """Normal operation at mid-scale trim. The hold phases of OFFSET_CYCLES have the inputs at vcm
    and give the offset as the trim search reads it, then each level is sampled and held once."""
    reads = "\n".join(f"meas tran settled{index} find output_diff at={hold_end(FIRST_STEP_CYCLE + index):.4e}"
                      for index in range(len(levels)))
    prints = "\n".join(f'echo "settled{index} = $&settled{index}"' for index in range(len(levels)))
    end = trim_search.edge(FIRST_STEP_CYCLE + len(levels))
    return f"""model: the stage over a step sequence
{files}
{bench_lines()}
{input_sources(levels, FIRST_STEP_CYCLE)}
xpins vdd_logic cal ota_rst cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 mid_scale_pins
{stagesim.STAGE}

.control
save outp outn
tran 1n {end:.4e}
let output_diff = v(outp) - v(outn)
{stagesim.offset_reading("offset", [f"{hold_end(cycle):.4e}" for cycle in OFFSET_CYCLES])}
echo "offset_mv = $&offset"
{reads}
{prints}
.endc
.end
"""


def settled(values, count):
    """The settled outputs settled0 .. settled{count-1} of a transistor run, in order."""
    names = [f"settled{index}" for index in range(count)]
    absent = [name for name in names if name not in values or not math.isfinite(values[name])]
    if absent:
        raise stagesim.SimulationError("no settled output " + " ".join(absent))
    return [values[name] for name in names]


# THE MODEL IN ICARUS

def model_parameters(measured, noise_vrms):
    """sg_model's parameters from the block figures. The offset read at code 32 holds half a trim
    step, which the model adds back from the code."""
    beta = measured["feedback"] / (measured["sampling"] + measured["feedback"] + measured["parasitic"])
    gain = (measured["sampling"] + measured["feedback"]) / measured["feedback"]
    offset_output = 2 * measured["offset_mv"] * 1e-3
    vos = offset_output * beta * (1 + 1 / (beta * measured["a0"])) - (MID_CODE - 31.5) * measured["trim_step"]
    return {"A0": measured["a0"], "BETA": beta, "GAIN": gain, "BANDWIDTH_HZ": measured["bandwidth"],
            "SLEW_V_PER_US": measured["slew"] / 1e6, "VOS_V": vos, "TRIM_STEP_V": measured["trim_step"],
            "NOISE_VRMS": noise_vrms, "SEED": SEED}


def compile_model(parameters, folder, name):
    """sg_model and its bench, built by Icarus with the given parameters."""
    overrides = [f"-Pmodel_tb.{key}={value}" if isinstance(value, int) else f"-Pmodel_tb.{key}={value:.12e}"
                 for key, value in parameters.items()]
    built = Path(folder) / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_tb", *overrides, "-o", str(built),
                               str(MODEL), str(MODEL_BENCH)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise stagesim.SimulationError(f"{name}: iverilog failed: {compiled.stderr.strip()[:300]}")
    return built


def run_model(parameters, levels, folder, name):
    """Settled outputs of sg_model in normal operation at code 32, one for each input level."""
    folder = Path(folder)
    built = compile_model(parameters, folder, name)
    (folder / f"{name}.txt").write_text("".join(f"{level:.9e}\n" for level in levels))
    done = subprocess.run(["vvp", "-n", str(built), f"+inputs={name}.txt"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise stagesim.SimulationError(f"{name}: vvp failed with exit {done.returncode}")
    return model_outputs(done.stdout, len(levels))


def model_outputs(text, count):
    """The settled outputs that model_tb prints as 'settled INDEX INPUT OUTPUT', in order."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["settled"]:
            if len(fields) != 4:
                raise stagesim.SimulationError(f"garbled model output: {line.strip()}")
            found[int(fields[1])] = float(fields[3])
    if sorted(found) != list(range(count)) or not all(math.isfinite(value) for value in found.values()):
        raise stagesim.SimulationError(f"the model printed {len(found)} of {count} settled outputs")
    return [found[index] for index in range(count)]


# FIGURES

def agreement_pct_fs(transistors, model):
    """Largest difference of the settled outputs, in % of the 2 V differential full scale."""
    if not transistors or len(transistors) != len(model):
        raise ValueError(f"{len(transistors)} transistor outputs against {len(model)} of the model")
    return max(abs(a - b) for a, b in zip(transistors, model)) / FULL_SCALE * 100


def sine_levels(samples=SINE_SAMPLES, cycles=SINE_CYCLES, amplitude=SINE_AMPLITUDE):
    return [amplitude * math.sin(2 * math.pi * cycles * index / samples) for index in range(samples)]


def sndr_db(outputs, cycles):
    """SNDR of a coherently sampled sine whose tone lies in bin cycles. Every other bin up to
    Nyquist counts as noise and distortion, except DC."""
    count = len(outputs)
    if count < 16 or not 0 < cycles < count / 2:
        raise ValueError(f"no coherent tone at bin {cycles} of {count} samples")
    power = []
    for frequency in range(count // 2 + 1):
        real = sum(value * math.cos(2 * math.pi * frequency * index / count) for index, value in enumerate(outputs))
        imaginary = sum(value * math.sin(2 * math.pi * frequency * index / count) for index, value in enumerate(outputs))
        power.append(real * real + imaginary * imaginary)
    rest = sum(power[1:]) - power[cycles]
    if rest <= 0:
        raise ValueError("no noise or distortion in the record")
    return 10 * math.log10(power[cycles] / rest)


# BENCH

def noise_estimate(files, folder, temp_c, netlist):
    """The noise bench's estimate at code 32, where the model runs, and the stage's capacitances.
    The noise row takes the worst of three codes, and those at the ends move the hold point
    too far for its check under a weak first stage."""
    sizes = stagesim.run(noise.parasitic_deck(files, stagesim.wire_estimate("cwire_sa", netlist)), "capacitance", folder,
                         ["parasitic", "unit"])
    sampling, feedback = noise.capacitors(netlist, sizes["unit"])
    point = stagesim.run(noise.noise_deck(files, MID_CODE), f"hold_code{MID_CODE}", folder,
                         ["onoise", "output_offset", "summing_level"])
    noise.check_hold_point(MID_CODE, point)
    sampled = stagesim.sampled_noise_v2(temp_c, sampling, feedback, sizes["parasitic"])
    total = stagesim.total_uvrms(sampled, point["onoise"] ** 2) * 1e-6
    return total, {"sampling": sampling, "feedback": feedback, "parasitic": sizes["parasitic"]}


def main():
    env = stagesim.environment()
    files = stagesim.stage_files(env)
    folder = env["SIGNOFF_DIR"]
    netlist = stagesim.stage_netlist()
    vdd = float(env["SIGNOFF_VDD"])

    # BLOCK FIGURES
    # Each is printed once measured, so a later failure still shows them.
    open_loop = stagesim.run(open_loop_deck(files, vdd), "open_loop", folder, ["a0", "vos_code32", "vos_code31"])
    print(f"a0_db = {20 * math.log10(open_loop['a0']):.3f}")
    print(f"trim_step_mv = {(open_loop['vos_code32'] - open_loop['vos_code31']) * 1e3:.5f}")
    hold = stagesim.run(hold_deck(files, netlist), "hold", folder, ["bandwidth", "slew", "step_size"])
    if not 0.9 < hold["step_size"] < 1.1:
        raise stagesim.SimulationError(f"the hold-phase step is {hold['step_size']:.3f} V, not 1 V")
    print(f"bandwidth_mhz = {hold['bandwidth'] / 1e6:.3f}")
    print(f"slew_v_per_us = {hold['slew'] / 1e6:.3f}")
    noise_vrms, capacitances = noise_estimate(files, folder, float(env["SIGNOFF_TEMP"]), netlist)
    print(f"noise_uvrms = {noise_vrms * 1e6:.2f}")

    # TRANSISTORS
    stage = stagesim.run(sequence_deck(files, STEPS), "sequence", folder,
                         ["offset_mv"] + [f"settled{index}" for index in range(len(STEPS))])
    transistors = settled(stage, len(STEPS))
    measured = {"a0": open_loop["a0"], "trim_step": open_loop["vos_code32"] - open_loop["vos_code31"],
                "bandwidth": hold["bandwidth"], "slew": hold["slew"], "offset_mv": stage["offset_mv"], **capacitances}
    parameters = model_parameters(measured, noise_vrms)
    print(f"offset_mv = {stage['offset_mv']:.4f}")
    print(f"vos_mv = {parameters['VOS_V'] * 1e3:.4f}")
    print(f"beta = {parameters['BETA']:.5f}")
    print("note: a0 and the trim step at the OTA input from the open-loop core, bandwidth and slew from the hold-phase "
          "loop, offset_mv at the stage input with the trim at code 32 as the trim search reads it, vos_mv the model's "
          "offset at the OTA input before trim, noise the noise bench's estimate at code 32")

    # MODEL
    # Transistor transients carry no device noise, so the comparison runs the model without its own.
    quiet = run_model({**parameters, "NOISE_VRMS": 0.0}, STEPS, folder, "model_steps")
    for index, (level, transistor, output) in enumerate(zip(STEPS, transistors, quiet)):
        print(f"note: sample {index}, input {level:+.3f} V, transistors {transistor:+.6f} V, model {output:+.6f} V")
    print(f"agreement_pct_fs = {agreement_pct_fs(transistors, quiet):.4f}")
    sine = run_model(parameters, sine_levels(), folder, "model_sine")
    print(f"note: model SNDR over {SINE_SAMPLES} samples of {SINE_CYCLES} cycles, full scale, without quantization")
    print(f"sndr_db = {sndr_db(sine, SINE_CYCLES):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (stagesim.SimulationError, ValueError, OSError, KeyError, subprocess.SubprocessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

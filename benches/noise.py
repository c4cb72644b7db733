#!/usr/bin/env python3
"""Output noise estimate of the stage: sampled kT/C plus the hold-phase .noise of the transistors."""

import math
import sys

import stagesim

# Nodes of the OTA's switched-capacitor common-mode loop that have no DC path.
# The .noise run holds them at the value that a clocked transient settles to.
FLOATING = ["vctl"]

LOGIC_PINS = """
xcal 0 cal vdd_logic 0 logic_pin
xrst 0 ota_rst vdd_logic 0 logic_pin
xcmpclk 0 cmp_clk vdd_logic 0 logic_pin
xtrim0 0 trim0 vdd_logic 0 logic_pin
xtrim1 0 trim1 vdd_logic 0 logic_pin
xtrim2 0 trim2 vdd_logic 0 logic_pin
xtrim3 0 trim3 vdd_logic 0 logic_pin
xtrim4 0 trim4 vdd_logic 0 logic_pin
xtrim5 vdd_logic trim5 vdd_logic 0 logic_pin
"""

STAGE = """
xdut vdd 0 inp inn outp outn vcm iref clk cal ota_rst cmp_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp sar_trk sar_trkb sample_gain
xsarp outp heldp sar_trk sar_trkb vdd 0 sar_load
xsarn outn heldn sar_trk sar_trkb vdd 0 sar_load
"""


def settle_deck(files):
    """Clocked transient at common-mode input, ending 60 ns into a hold phase."""
    return f"""noise: settle the common-mode loops
{files}
vsupply vdd_source 0 pwl(0 0 1u {{vdd}})
rsupply vdd_source vdd 0.5
xsupplies vdd_logic vcm iref bench_supplies
vclock clk_source 0 pulse(0 {{vdd}} 1u 0.2n 0.2n 99.8n 200n)
rclock clk_source clk 50
vinp inp_source 0 pwl(0 0 1u 0.9)
vinn inn_source 0 pwl(0 0 1u 0.9)
rinp inp_source inp 100
rinn inn_source inn 100
{LOGIC_PINS}
{STAGE}
.control
tran 0.5n 4.16u
let last = length(time) - 1
{chr(10).join(f"let held{index} = v(xdut.xota.{node})[last]" for index, node in enumerate(FLOATING))}
{chr(10).join(f'echo "held{index} = $&held{index}"' for index in range(len(FLOATING)))}
.endc
.end
"""


def held_sources(prefix, held):
    return "\n".join(f"vheld{index} {prefix}{node} 0 dc {value}" for index, (node, value) in enumerate(zip(FLOATING, held)))


def parasitic_deck(files, wire, held):
    """Capacitance of one cap_mim_m3_1 unit and of the OTA's inverting input at this corner."""
    return f"""noise: capacitances at the corner
{files}
vsupply vdd 0 {{vdd}}
xsupplies vdd_logic vcm iref bench_supplies
xbias vdd 0 iref vbn vbnc vbp vbpc bias
xota vdd 0 vcm sum outp outn vcm vbn vbnc vbp vbpc cm1 cm1b cm2 cm2b rst rstb
+ 0 0 0 0 0 vdd ota_core
vcm1 cm1 0 {{vdd}}
vcm1b cm1b 0 0
vcm2 cm2 0 0
vcm2b cm2b 0 {{vdd}}
vrst rst 0 {{vdd}}
vrstb rstb 0 0
xtop sum vcm 0 vcm sw_vcm
rbias sum vcm 1e12 noisy=0
{held_sources("xota.", held)}
cwire sum 0 {wire}
isum 0 sum dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
vunit unit 0 dc 0 ac 1
.control
op
ac lin 1 1meg 1meg
let parasitic = 1 / (2 * pi * 1e6 * abs(v(sum)))
let unit = abs(i(vunit)) / (2 * pi * 1e6)
print parasitic unit
.endc
.end
"""


def noise_deck(files, held):
    """Hold phase held static with the clock low; the summing nodes get their DC level
    from 1 Tohm noiseless fixtures across the feedback capacitors, which the loop's
    impedance at 1 kHz and above makes negligible."""
    forced = held_sources("xdut.xota.", held)
    return f"""noise: hold-phase output noise
{files}
vsupply vdd 0 {{vdd}}
xsupplies vdd_logic vcm iref bench_supplies
vclock clk 0 0
vinp inp 0 dc 0.9 ac 1
vinn inn 0 0.9
{LOGIC_PINS}
{STAGE}
{forced}
rdc_p outp xdut.sa 1e12 noisy=0
rdc_n outn xdut.sb 1e12 noisy=0
.control
op
print v(outp) v(outn) v(xdut.sa)
noise v(outp,outn) vinp dec 20 1k 10g
setplot noise2
let onoise = onoise_total
print onoise
.endc
.end
"""


def main():
    env = stagesim.environment()
    files = stagesim.stage_files(env)
    folder = env["SIGNOFF_DIR"]

    settled = stagesim.run(settle_deck(files), "settle", folder, [f"held{index}" for index in range(len(FLOATING))])
    held = [settled[f"held{index}"] for index in range(len(FLOATING))]

    sizes = stagesim.run(parasitic_deck(files, stagesim.wire_estimate("cwire_sa"), held), "capacitance", folder, ["parasitic", "unit"])
    unit_area = 10 * 10
    sampling = sum(w * l for w, l in stagesim.mim_units("xcs_p")) / unit_area * sizes["unit"]
    feedback = sum(w * l for w, l in stagesim.mim_units("xcf_p")) / unit_area * sizes["unit"]

    hold = stagesim.run(noise_deck(files, held), "hold", folder, ["onoise"])

    sampled_v2 = stagesim.sampled_noise_v2(float(env["SIGNOFF_TEMP"]), sampling, feedback, sizes["parasitic"])
    print(f"sampling_pf = {sampling * 1e12:.4f}")
    print(f"feedback_pf = {feedback * 1e12:.4f}")
    print(f"parasitic_pf = {sizes['parasitic'] * 1e12:.4f}")
    print(f"ktc_uvrms = {math.sqrt(sampled_v2) * 1e6:.2f}")
    print(f"hold_uvrms = {hold['onoise'] * 1e6:.2f}")
    print("note: an estimate, sampled kT/C plus hold-phase .noise from 1 kHz to 10 GHz; ngspice has no periodic noise analysis")
    print(f"total_uvrms = {stagesim.total_uvrms(sampled_v2, hold['onoise'] ** 2):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (stagesim.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)

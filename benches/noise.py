#!/usr/bin/env python3
import math
import sys

import stagesim

# Static references: the bench's ramped ones would sit at 0 V in an operating point.
REFERENCES = """vlogic vdd_logic 0 {vdd}
vreference vcm_source 0 0.9
rreference vcm_source vcm 1k
creference vcm 0 100p
ireference iref 0 10u
rireference iref 0 10Meg
cireference iref 0 1p"""

LOGIC_PINS = """
xpins vdd_logic cal ota_rst cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 mid_scale_pins
"""



def common_mode_fixture(ota, outp, outn):
    """In steady state the switched capacitors leave vctl below the output common mode by
    vcm minus vref2. This noiseless fixture sets that level at DC, where the sampled loop
    has no path of its own, and is open at the frequencies of interest."""
    return f"""rsense_p {outp} average 1e9 noisy=0
rsense_n {outn} average 1e9 noisy=0
vshift average shifted dc 0.25
rshift shifted {ota}.vctl 1e8 noisy=0"""


SHIFT = """op
let shift = v(vcm) - v({ota}.vref2)
alter vshift dc = shift
op"""


def parasitic_deck(files, wire):
    """Capacitance of one cap_mim_m3_1 unit and of the OTA's inverting input at this corner."""
    return f"""noise: capacitances at the corner
{files}
vsupply vdd 0 {{vdd}}
{REFERENCES}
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
{common_mode_fixture("xota", "outp", "outn")}
cwire sum 0 {wire}
isum 0 sum dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
vunit unit 0 dc 0 ac 1
.control
{SHIFT.format(ota="xota")}
ac lin 1 1meg 1meg
let parasitic = 1 / (2 * pi * 1e6 * abs(v(sum)))
let unit = abs(i(vunit)) / (2 * pi * 1e6)
print parasitic unit
.endc
.end
"""


def noise_deck(files):
    """Hold phase held static with the clock low; the summing nodes get their DC level
    from 1 Gohm noiseless fixtures across the feedback capacitors, which the loop's
    impedance at 1 kHz and above makes negligible."""
    return f"""noise: hold-phase output noise
{files}
vsupply vdd 0 {{vdd}}
{REFERENCES}
vclock clk 0 0
vinp inp 0 dc 0.9 ac 1
vinn inn 0 0.9
{LOGIC_PINS}
{stagesim.STAGE}
{common_mode_fixture("xdut.xota", "outp", "outn")}
rdc_p outp xdut.sa 1e9 noisy=0
rdc_n outn xdut.sb 1e9 noisy=0
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sa)=0.9 v(xdut.sb)=0.9
.control
{SHIFT.format(ota="xdut.xota")}
let output_offset = v(outp) - v(outn)
let summing_level = (v(xdut.sa) + v(xdut.sb)) / 2
print output_offset summing_level
noise v(outp,outn) vinp dec 20 1k 10g
let onoise = onoise_total
print onoise
.endc
.end
"""


def main():
    env = stagesim.environment()
    files = stagesim.stage_files(env)
    folder = env["SIGNOFF_DIR"]

    sizes = stagesim.run(parasitic_deck(files, stagesim.wire_estimate("cwire_sa")), "capacitance", folder, ["parasitic", "unit"])
    unit_area = 10 * 10
    sampling = sum(w * l for w, l in stagesim.mim_units("xcs_p")) / unit_area * sizes["unit"]
    feedback = sum(w * l for w, l in stagesim.mim_units("xcf_p")) / unit_area * sizes["unit"]

    hold = stagesim.run(noise_deck(files), "hold", folder, ["onoise", "output_offset", "summing_level"])
    # The hold network has no DC path of its own, so the operating point is checked before its noise is used.
    if abs(hold["output_offset"]) > 0.05 or abs(hold["summing_level"] - 0.9) > 0.2:
        raise stagesim.SimulationError(f"hold operating point is off: output {hold['output_offset']:.3f} V, summing nodes {hold['summing_level']:.3f} V")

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

#!/usr/bin/env python3
import math
import sys

import stagesim

CODES = (0, 32, 63)
UNIT_AREA = 10 * 10          # um2 of the unit whose capacitance the first deck measures
MAX_OFFSET = 0.05            # V of differential output
MAX_SUMMING_SHIFT = 0.2      # V of summing-node level from vcm

# Static references: the bench's ramped ones would sit at 0 V in an operating point.
REFERENCES = """vlogic vdd_logic 0 {vdd}
vreference vcm_source 0 0.9
rreference vcm_source vcm 1k
creference vcm 0 100p
ireference iref 0 10u
rireference iref 0 10Meg
cireference iref 0 1p"""


def logic_pins(code):
    """cal, ota_rst and cmp_clk low, the trim at code, each through a logic buffer."""
    lines = [f"x{name} 0 {name} vdd_logic 0 logic_pin" for name in ("cal", "ota_rst", "cmp_clk")]
    lines += [f"xtrim{bit} {'vdd_logic' if code >> bit & 1 else 0} trim{bit} vdd_logic 0 logic_pin" for bit in range(6)]
    return "\n".join(lines)


def parasitic_deck(files, wire):
    """Capacitance of one cap_mim_m3_1 unit and of the OTA's inverting input at this corner."""
    return f"""noise: capacitances at the corner
{files}
vsupply vdd 0 {{vdd}}
{REFERENCES}
xbias vdd 0 iref vbn vbnc vbp vbpc bias
xota vdd 0 vcm sum outp outn vcm vbn vbnc vbp vbpc cm1 cm1b cm2 cm2b rst rstb
+ 0 0 0 0 0 vdd ota_core
xhold_out outp outn xota.vctl xota.vref2 vcm cm_hold
vcm1 cm1 0 {{vdd}}
vcm1b cm1b 0 0
vcm2 cm2 0 0
vcm2b cm2b 0 {{vdd}}
vrst rst 0 {{vdd}}
vrstb rstb 0 0
xtop sum vcm 0 vcm sw_vcm
rbias sum vcm 1e12 noisy=0
cwire sum 0 {wire}
isum 0 sum dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
vunit unit 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let parasitic = 1 / (2 * pi * 1e6 * abs(v(sum)))
let unit = abs(i(vunit)) / (2 * pi * 1e6)
print parasitic unit
.endc
.end
"""


def noise_deck(files, code):
    """Hold phase held static with the clock low; the summing nodes get their DC level
    from 1 Gohm noiseless summing-node holds, which the loop's
    impedance at 1 kHz and above makes negligible."""
    return f"""noise: hold-phase output noise at trim code {code}
{files}
vsupply vdd 0 {{vdd}}
{REFERENCES}
vclock clk 0 0
vinp inp 0 dc 0.9 ac 1
vinn inn 0 0.9
{logic_pins(code)}
{stagesim.STAGE}
xdc_p xdut.xstage.sa outp outn vcm summing_hold
xdc_n xdut.xstage.sb outn outp vcm summing_hold
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.xstage.sa)=0.9 v(xdut.xstage.sb)=0.9 v(xdut.xstage.xota.x1p)=0.75 v(xdut.xstage.xota.x1n)=0.75
.control
op
let output_offset = v(outp) - v(outn)
let summing_level = (v(xdut.xstage.sa) + v(xdut.xstage.sb)) / 2
print output_offset summing_level
noise v(outp,outn) vinp dec 20 1k 10g
let onoise = onoise_total
print onoise

* SPECTRUM FOR THE DATASHEET
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata hold_code{code}_spectrum.txt onoise_spectrum
.endc
.end
"""


def check_hold_point(code, hold):
    """The hold network has no DC path of its own, so its operating point is checked before its noise is used."""
    if abs(hold["output_offset"]) > MAX_OFFSET or abs(hold["summing_level"] - 0.9) > MAX_SUMMING_SHIFT:
        raise stagesim.SimulationError(f"hold operating point at code {code} is off: output {hold['output_offset']:.3f} V, "
                                       f"summing nodes {hold['summing_level']:.3f} V")


def capacitors(netlist, unit):
    """Sampling and feedback capacitance of one side, from the stage's netlist and the unit's capacitance."""
    sampling = sum(w * l for w, l in stagesim.mim_units("xcs_p", netlist)) / UNIT_AREA * unit
    feedback = sum(w * l for w, l in stagesim.mim_units("xcf_p", netlist)) / UNIT_AREA * unit
    return sampling, feedback


def main():
    env = stagesim.environment()
    files = stagesim.stage_files(env)
    folder = env["SIGNOFF_DIR"]
    netlist = stagesim.stage_netlist()

    sizes = stagesim.run(parasitic_deck(files, stagesim.wire_estimate("cwire_sa", netlist)), "capacitance", folder, ["parasitic", "unit"])
    sampling, feedback = capacitors(netlist, sizes["unit"])

    hold = {}
    for code in CODES:
        point = stagesim.run(noise_deck(files, code), f"hold_code{code}", folder, ["onoise", "output_offset", "summing_level"])
        check_hold_point(code, point)
        hold[code] = point["onoise"]
    worst = max(hold, key=hold.get)

    sampled_v2 = stagesim.sampled_noise_v2(float(env["SIGNOFF_TEMP"]), sampling, feedback, sizes["parasitic"])
    print(f"sampling_pf = {sampling * 1e12:.4f}")
    print(f"feedback_pf = {feedback * 1e12:.4f}")
    print(f"parasitic_pf = {sizes['parasitic'] * 1e12:.4f}")
    print(f"ktc_uvrms = {math.sqrt(sampled_v2) * 1e6:.2f}")
    for code in CODES:
        print(f"hold_code{code}_uvrms = {hold[code] * 1e6:.2f}")
    print(f"hold_uvrms = {hold[worst] * 1e6:.2f}")
    print(f"note: an estimate, sampled kT/C plus hold-phase .noise from 1 kHz to 10 GHz at the worst of trim codes "
          f"{', '.join(map(str, CODES))} (code {worst}); ngspice has no periodic noise analysis")
    print(f"total_uvrms = {stagesim.total_uvrms(sampled_v2, hold[worst] ** 2):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (stagesim.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)

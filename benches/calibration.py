#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import stagesim
import trim_search

RELEASE = 2.5e-6             # rst_n, after the bias and both common-mode loops settle
RUN_END = 10e-6
FIRST_READ = 197e-9         # end of the second hold phase after done; the first is stale
TRIM = [f"trim{bit}" for bit in reversed(range(6))]
OUTPUTS = ["done", "cmp_clk", "ota_rst", "cal", *TRIM]   # sg_cal_cosim's pins_out, most significant first


def code_expression():
    """The trim code from the levels that the deck reads on the trim pins."""
    return " + ".join(f"{2 ** (5 - index)} * (level_{name} gt 0.9)" for index, name in enumerate(TRIM))


def cosim_deck(files, model):
    buffers = "\n".join(f"xbuffer_{name} {name}_logic 0 0 vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_2" for name in OUTPUTS)
    return f"""calibration: the stage with sg_cal from power-up to done
{files}
{stagesim.powered_bench(trim_search.FIRST_EDGE, trim_search.PERIOD)}
vreset reset_source 0 pwl(0 0 {RELEASE} 0 {RELEASE + 0.1e-9} {{vdd}})
rreset reset_source reset_pin 100

* LOGIC
xclock_in clk 0 0 vdd_logic vdd_logic clock_logic sky130_fd_sc_hd__buf_1
xreset_in reset_pin 0 0 vdd_logic vdd_logic reset_logic sky130_fd_sc_hd__buf_1
abridge_in [cmp reset_logic clock_logic] [cmp_digital reset_digital clock_digital] to_digital
.model to_digital adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=100p fall_delay=100p
alogic [cmp_digital reset_digital clock_digital] [{" ".join(f"{name}_digital" for name in OUTPUTS)}] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["{model}"]
abridge_out [{" ".join(f"{name}_digital" for name in OUTPUTS)}] [{" ".join(f"{name}_logic" for name in OUTPUTS)}] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p
{buffers}
cdone done 0 20f

* STAGE, SAR LOAD AND COMMON-MODE HOLD
{stagesim.STAGE}

.control
save clk reset_pin done cal ota_rst cmp_clk {" ".join(TRIM)} outp outn
tran 0.5n {RUN_END}
meas tran released when v(reset_pin)=0.9 rise=1
meas tran finished when v(done)=0.9 rise=1
let read = finished + 50n
{chr(10).join(f"meas tran level_{name} find v({name}) at=$&read" for name in TRIM)}
let code = {code_expression()}
let output_diff = v(outp) - v(outn)
let first = finished + {FIRST_READ}
let second = first + {trim_search.PERIOD}
{stagesim.offset_reading("offset", ["$&first", "$&second"])}
echo "released_s = $&released"
echo "finished_s = $&finished"
echo "code = $&code"
echo "offset_mv = $&offset"

* TRACE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata calibration_trace.txt reset_pin cal ota_rst cmp_clk done {" ".join(TRIM)}
.endc
.end
"""


def edges_between(start, end):
    """Rising clock edges after start, up to and including the one that precedes end."""
    first = math.floor((start - trim_search.FIRST_EDGE) / trim_search.PERIOD) + 1
    last = math.floor((end - trim_search.FIRST_EDGE) / trim_search.PERIOD)
    if end <= start:
        raise ValueError("done rose before reset was released")
    return last - first + 1


def main():
    env = stagesim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    built = stagesim.ROOT / "build" / "sg_cal.vvp"
    if not built.is_file():
        raise stagesim.SimulationError(f"{built} is not built (make rtl)")
    # ngspice lowers the case of the path in sim_args, so the model is linked beside the deck.
    link = folder / "sg_cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(built)

    files = stagesim.stage_files(env)
    result = stagesim.run(cosim_deck(files, "./sg_cal.vvp"), "calibration", folder,
                          ["released_s", "finished_s", "code", "offset_mv"])
    if result["finished_s"] + FIRST_READ + trim_search.PERIOD > RUN_END:
        raise stagesim.SimulationError("done rose too late to read the offset after calibration")
    print("note: offset at the stage input, half the differential output in normal operation at the code sg_cal reached")
    print(f"done_cycles = {edges_between(result['released_s'], result['finished_s'])}")
    print(f"code = {result['code']:.0f}")
    print(f"offset_after_mv = {result['offset_mv']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (stagesim.SimulationError, ValueError, OSError) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        sys.exit(1)

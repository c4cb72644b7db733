#!/usr/bin/env python3
import sys

import stagesim

PERIOD = 200e-9
FIRST_EDGE = 1e-6
EDGE_DELAY = 0.5e-9          # registered outputs of the calibration logic
RESET_CYCLES = 1
INTEGRATE_CYCLES = 3
BITS = 6


def edge(cycle):
    """Time of the rising clock edge that starts the sample phase of a cycle."""
    return FIRST_EDGE + cycle * PERIOD


class Plan:
    """Cycle numbers of the sequence: offset before, the search, offset after."""

    def __init__(self, start_cycle=12):
        self.before = [start_cycle - 3, start_cycle - 2]
        self.cal_on = start_cycle
        self.bit_cycles = RESET_CYCLES + INTEGRATE_CYCLES + 1
        self.bit_start = [self.cal_on + 1 + bit * self.bit_cycles for bit in range(BITS)]
        self.decide = [start + self.bit_cycles for start in self.bit_start]
        self.cal_off = self.decide[-1]
        # The first hold phase after calibration is skipped: its feedback capacitors still hold calibration charge.
        self.after = [self.cal_off + 2, self.cal_off + 3]
        self.end = self.after[-1] + 2

    def hold_end(self, cycle):
        """The end of the hold phase of a cycle, just before the next edge."""
        return edge(cycle + 1) - 1e-9


def pwl(points):
    """A logic source from (time, level) steps, with 100 ps edges."""
    text = ["0 0"]
    level = 0
    for time, new in points:
        if new != level:
            text.append(f"{time:.4e} {{{level}*vdd}} {time + 100e-12:.4e} {{{new}*vdd}}")
            level = new
    return " ".join(text)


def sequence_sources(plan):
    cal = [(edge(plan.cal_on) + EDGE_DELAY, 1), (edge(plan.cal_off) + EDGE_DELAY, 0)]
    reset, compare = [(edge(plan.cal_on) + EDGE_DELAY, 1)], []
    for start in plan.bit_start:
        reset += [(edge(start) + EDGE_DELAY, 1), (edge(start + RESET_CYCLES) + EDGE_DELAY, 0)]
        strobe = start + RESET_CYCLES + INTEGRATE_CYCLES
        compare += [(edge(strobe) + EDGE_DELAY, 1), (edge(strobe + 1) + EDGE_DELAY, 0)]
    return "\n".join([
        f"vcal cal_in 0 pwl({pwl(cal)})",
        f"vreset reset_in 0 pwl({pwl(reset)})",
        f"vcompare compare_in 0 pwl({pwl(compare)})",
    ])


def decision_lines(bit, vdd):
    """Keep or clear the trial bit on the comparator's latch, then try the next one."""
    lines = ["let decision = v(cmp)[length(v(cmp)) - 1]",
             f"if decision > {vdd / 2:.4f}",
             f"  alter vtrim{bit} dc = 0",
             f"  let bit{bit} = 0",
             "end"]
    if bit > 0:
        lines += [f"alter vtrim{bit - 1} dc = {vdd:.4f}", f"let bit{bit - 1} = 1"]
    lines += [f'echo "decision on bit {bit}: comparator $&decision V"', "resume"]
    return "\n".join(lines)


def code_expression():
    return " + ".join(f"bit{bit} * {2 ** bit}" for bit in range(BITS))


def readings(plan):
    """Control lines that print the code found and the offsets before and after the search."""
    before = stagesim.offset_reading("precal", [f"{plan.hold_end(cycle):.4e}" for cycle in plan.before])
    after = stagesim.offset_reading("postcal", [f"{plan.hold_end(cycle):.4e}" for cycle in plan.after])
    return "\n".join(["let output_diff = v(outp) - v(outn)", before, after,
                      f"let code = {code_expression()}",
                      'echo "code = $&code"',
                      'echo "offset_precal_mv = $&precal"',
                      'echo "offset_mv = $&postcal"'])


def search_deck(files, plan, vdd):
    """One transient: mid-scale trim in normal operation, the search in calibration mode,
    then normal operation at the found code. Each decision stops the run, reads the
    comparator's latch and alters the trim sources before it resumes."""
    stops = "\n".join(f"stop when time = {edge(cycle) + 2 * EDGE_DELAY:.4e}" for cycle in plan.decide)
    trims = "\n".join(f"vtrim{bit} trim_in{bit} 0 dc {{{int(bit == 5)}*vdd}}" for bit in range(BITS))
    pins = "\n".join(f"xtrim{bit} trim_in{bit} trim{bit} vdd_logic 0 logic_pin" for bit in range(BITS))
    trim_bits = "\n".join(f"let bit{bit} = {int(bit == BITS - 1)}" for bit in range(BITS))
    decisions = "\n".join(decision_lines(bit, vdd) for bit in reversed(range(BITS)))
    return f"""trim search on the stage
{files}
{stagesim.powered_bench(FIRST_EDGE, PERIOD)}
{sequence_sources(plan)}
xcal cal_in cal vdd_logic 0 logic_pin
xreset reset_in ota_rst vdd_logic 0 logic_pin
xcompare compare_in cmp_clk vdd_logic 0 logic_pin
{trims}
{pins}
{stagesim.STAGE}
.control
save outp outn cmp
{stops}
{trim_bits}
* A 4 ns step bound moved the offsets of tt sample 1 by under 3 uV and saves a third of the run.
tran 1n {edge(plan.end):.4e} 0 4n
{decisions}
{readings(plan)}
.endc
.end
"""


def main():
    env = stagesim.environment()
    plan = Plan()
    found = stagesim.run(search_deck(stagesim.stage_files(env), plan, float(env["SIGNOFF_VDD"])), "search", env["SIGNOFF_DIR"],
                         ["code", "offset_precal_mv", "offset_mv"])
    print("note: offsets at the stage input, half the differential output with the inputs at vcm")
    print(f"code = {found['code']:.0f}")
    print(f"offset_precal_mv = {found['offset_precal_mv']:.4f}")
    print(f"offset_mv = {found['offset_mv']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (stagesim.SimulationError, OSError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)

Design review
=============

Before any design work the plan went through a review that had only the
requirements and the plan to work from. Each finding below names the failing
case, its severity, the fix now in the design, and the test or run that
covers it.
"Open" means the covering run exists but its row is not yet met, or the part
is not built yet; signoff/pending lists each such item.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One switched-capacitor CMFB cannot set the common mode of both
       stages: driving a first-stage device closes a loop with positive
       gain, and leaving the first stage out lets its outputs drift to a
       rail (DC operating point, every corner).
     - serious
     - The output SC CMFB drives the second-stage PMOS loads. The first
       stage has its own continuous-time loop on its NMOS sinks,
       referenced to a replica of the second-stage gate voltage.
     - loop bench (cm_pm_deg, smaller of both loops), startup bench at
       every corner.
   * - Transmission gates of standard devices barely conduct mid-rail at
       ss, -40 C, 1.62 V (219 kOhm and 243 kOhm at 0.9 V for W = 10 um).
     - serious
     - Gates of nfet_01v8_lvt with pfet_01v8, sized from an on-resistance
       sweep at ss_cold (input path 3 kOhm or less, feedback and reset
       1.5 kOhm or less).
     - tests/tgate_ron.sp in ``make test``; settling and function rows at
       ss_cold.
   * - The switches at VCM have 0.72 V of gate drive at 1.62 V, and with
       the body at ground the threshold is above it.
     - serious
     - sw_vcm is nfet_01v8_lvt in a deep n-well with its p-well tied to
       vcm, L of 0.5 um or more.
     - tests/tgate_ron.sp; function and settling rows at ss_cold.
   * - The trim window (0.476 mV to 0.5 mV a step) leaves no room for
       mismatch, and the rows see only nominal corners.
     - serious
     - The DAC steers all 63 units (zero between codes 31 and 32). The
       window is split between corner spread, replica compression and
       margin. The unit current comes from a replica of the input pair, so
       the step follows gm/Id.
     - trim bench (trim_step, trim_span); the offset row's ten seeds at
       four corners. Open: make seeds-trim over the same seeds outside CI
       (doc/seeds/trim.md) misses both trim rows, and stands in
       signoff/pending as trim_step_mismatch.
   * - The slew is set by the first stage (I_tail/2Cc, 42 V/us), so a
       fault planted in the second-stage mirror would escape the settling
       row.
     - serious
     - The slew budget is corrected, and the planted settling fault is
       the first stage's tail mirror at a quarter of its ratio.
     - The tail_mirror [[fault]] entry, which fails the settling row in
       the clean-clone CI run.
   * - Forty mismatch runs of the whole-stage calibration with the logic
       would not fit CI on two cores.
     - serious
     - The offset row comes from a trim-search command bench on the
       transistors that runs the logic's sequence bit for bit and stops
       the transient at each decision. The calibration with the logic
       runs once a corner for the cycle count.
     - trim_search and calibration benches; the measured CPU time of each
       bench is in the README.
   * - "Input-referred" was not defined, and the two readings differ by
       about 17 percent.
     - serious
     - The trim rows refer to the OTA input, the offset rows to the stage
       input (half the differential output offset).
     - trim bench (OTA input) and trim_search (stage input), each saying
       which in its output.

Cold-corner review
------------------

The first cut failed every transistor row at ss, -40 C, 1.62 V. Its
operating point was read at that corner, the common-mode control was
changed, and the changed plan was reviewed again in the same way.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first-stage common-mode loop had a pfet_01v8 tail, which needs
       1.87 V of stack at ss_cold. Its tail left saturation by 215 mV, x1
       rose to 1.36 V and the outputs fell to 0.25 V.
     - serious
     - No pfet_01v8 sits in either loop's stack: the second-stage loads
       and every loop load are pfet_01v8_lvt, the error amplifier is two
       nfet_01v8_lvt pairs, each on its own vbn tail. Every saturated device keeps
       50 mV or more of Vds - max(Vdsat, 4kT/q) at ss_cold and ss_hot.
     - openloop bench, headroom_mv with the device named, at every
       corner; every row at ss_cold.
   * - A passive loop on the first stage passes every replica error to
       x1, because a sink carries a difference of currents.
     - serious
     - The first-stage loop keeps gain. A fixed current copied from the
       folding source and the tail carries most of the cmn diode's
       current, and an error amplifier adds the difference of its two
       sides, so it only trims. Its pairs are 8 um2 a side for about
       3 mV sigma. The planned switched-capacitor level shift was
       dropped, see the design-failure note on the level shift.
     - loop bench (cm_first_pm_deg); startup bench (x1cm_error_mv);
       make seeds-startup-loop over the ten seeds.
   * - A replica reference at other drain voltages or another ratio
       leaves a fixed output common-mode error (+33.7 mV at ff_hot).
     - serious
     - vref2 is the gate of a half-circuit replica, two fingers of the
       load over two fingers of the driver, whose common drain a static
       loop with a Miller capacitor holds at vcm. The plan put the
       replica driver's gate at vref1; it sits on x1p and x1n (one
       finger each), so the first stage's own common-mode error no
       longer reaches the outputs (design-failure note on the output
       common mode following x1).
     - startup row at every corner (vocm_error_mv beside settle_us);
       make seeds-startup-loop over the ten seeds.
   * - The CMFB switches (W 0.42 and 0.84 um, L 0.15 um) were 2.45 MOhm
       at 0.9 V at ss_cold.
     - serious
     - Every output CMFB switch is a transmission gate of
       nfet_01v8_lvt (0.42 um) and pfet_01v8_lvt (1 um), both L = 0.35 um.
     - tests/tgate_ron.sp, the CMFB gate's time constant with 170 fF
       under 5 ns; startup row at ss_cold.
   * - The trim step follows neither process nor temperature (0.650 mV at
       ff_hot), because the unit current comes from the bias.
     - serious
     - Unit current from a replica of the input pair, each unit its own
       device mirrored from a reference of the same length.
     - trim_step and trim_span rows at every corner; make seeds-trim over
       the ten seeds outside CI.
   * - The trim replica's drive has a narrow window, and its noise reaches
       the input in proportion to the trimmed offset.
     - serious
     - Drive of 40.9 mV across one of 22 equal res_high_po units below
       vcm, a replica of 10 um by 1 um a side (2.4 mV sigma), the units'
       gate line filtered at about 440 kHz.
     - noise bench at codes 0, 32 and 63, worst reported; the offset
       row's ten seeds draw the replica's and each unit's mismatch.
   * - The tests ran on other models than the benches (ngbehavior=hsa
       missing from tests/run_deck.sh).
     - serious
     - tests/run_deck.sh writes a .spiceinit with ngbehavior=hsa into each
       run folder and fails when ngspice does not confirm it.
     - tgate_ron at ss_cold and tt rerun through it (doc/sizing/switches.md).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - The Ahuja non-dominant poles form a lightly damped pair, so gain
       margin binds before phase margin.
     - The loop bench prints the gain margin beside both phase margins.
     - loop bench (gm_db).
   * - The worst feedback factor and noise are at ff_hot, where the
       capacitors are low.
     - The budget counts ff_hot as the noise corner.
     - noise bench at every corner.
   * - DC gain at +1 V and 1.62 V leaves 0.22 V for the second-stage PMOS.
     - Its saturation voltage is budgeted at 0.12 V or less at ss_hot.
     - openloop bench, least gain over the whole swing.
   * - A replica divider below 1 MOhm on vcm drops it through the bench's
       1 kOhm.
     - The divider is 1.38 MOhm (1.11 MOhm at the low resistor corner).
     - doc/sizing/trim_dac.md (vcm loading under 0.1%); every row's
       bench runs with the bench's 1 kOhm vcm source.
   * - Resetting only the outputs leaves the first stage saturated between
       calibration trials.
     - The reset shorts both stages' outputs.
     - trim_search and calibration benches.
   * - After calibration the feedback capacitors hold stale charge.
     - cal falls on the edge that starts p1, and the offset reading after
       the search skips the first hold phase.
     - trim_search bench.
   * - Benches that hold vcm and the inputs while the supply ramps
       forward-bias switch junctions.
     - vcm, the inputs and iref ramp with vdd in every bench.
     - every bench (benches/fixture.sp).
   * - The calibration could start before the bias and both common-mode
       loops settle.
     - The startup bench measures the settling time, and rst_n is
       released after it.
     - startup bench (settle_us), calibration bench.
   * - The planned gates of nfet_01v8_lvt with pfet_01v8 still leave a
       dead band near 1 V at ss, -40 C, 1.62 V (41 kOhm for W = 10 um a
       device), and closing it with pfet_01v8 would take 140 um to 280 um.
     - The gates pair nfet_01v8_lvt with pfet_01v8_lvt (L = 0.35 um), a
       change from the plan.
     - tests/tgate_ron.sp at ss_cold and tt.
   * - The SAR load reconnects holding the previous sample, so the real
       hold step can exceed 1 V.
     - The settling bench starts from the reset state with the load
       holding -1 V.
     - settling bench.
   * - The datasheet printed model_sndr among the stage's figures and
       left out that the calibrated code is held while the temperature
       moves.
     - The datasheet and the README say both in words.
     - No bench runs either case.

Second review
-------------

A second reading of the plan and the specification, with nothing
simulated, gave three more cases.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - No row checks the code that the calibration logic reaches on the
       transistors. A logic that keeps the trial bit when the comparator
       says the code is too high, or a reversed trim vector in the d_cosim
       wrapper, still reaches done in time and passes every row, while
       every die trims itself to one end of the range.
     - serious
     - After done, the calibration bench runs the stage in normal
       operation at the code that sg_cal reached and reads the offset at
       the stage input. A reversed sense or trim order leaves about 18 mV.
       Comparing against a separate trim-search deck was tried and dropped,
       because a second deck draws a different die from the same seed.
     - Own row calibration_result (two seeds at tt, within 0.9 mV, one and
       a half trim steps, of zero).
   * - Settling, noise and offset would never be judged with the drawn
       core, so a coupling in the layout from the reset clock to one OTA
       input (1 fF gives 1.5 mV at the stage input) would pass.
     - serious
     - Once ota_core is drawn, the stage benches instantiate its extracted
       netlist (its layout key in the configuration), so rows 1 to 5 are
       extracted figures.
     - Every stage bench of the clean-clone CI run, with ota_core, bias
       and tgate_fb extracted from their layouts.
   * - The SAR had no signal telling it when to sample, and which clk
       level is the hold phase was not stated.
     - serious
     - The stage has the ports sar_trk and sar_trkb, a buffered copy of
       the hold phase that falls before p2 does. The rising clk edge
       starts the sample phase. Every bench drives its SAR load from
       these ports.
     - tests/clkgen_phases.sp (sar falls ahead of p2); function,
       settling and trim_search benches.

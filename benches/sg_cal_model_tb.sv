`timescale 1ns / 1ps

// SEEDED DRAWS
// Pure functions of a stream and an index, so they also serve as constant
// functions for the parameters of each case.
package sg_cal_draws;

  function automatic logic [31:0] mix(input logic [31:0] value);
    logic [31:0] x;
    x = value;
    x = x ^ (x >> 16);
    x = x * 32'h7feb352d;
    x = x ^ (x >> 15);
    x = x * 32'h846ca68b;
    x = x ^ (x >> 16);
    return x;
  endfunction

  function automatic real uniform(input int stream, input int index);
    return (real'(mix(mix(stream) + index) >> 8) + 0.5) / 16777216.0;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real gaussian(input int stream, input int index);
    return $sqrt(-2.0 * $ln(uniform(stream, 2 * index))) * $cos(6.283185307179586 * uniform(stream, 2 * index + 1));
  endfunction

endpackage


// COMPARATOR MODEL
// The StrongARM decides on the rising edge of its clock and its SR latch
// holds the decision through the following precharge.
module strongarm_model #(
  parameter real OFFSET = 0.0,   // V, at the differential input
  parameter real NOISE  = 0.0,   // V rms for each decision
  parameter int  STREAM = 1,
  parameter real DELAY  = 1.4    // ns, clock to q at ss_cold
) (
  input  logic clk,
  input  real  vin,
  output logic q
);

  int decisions = 0;

  initial q = sg_cal_draws::uniform(STREAM, -1) > 0.5;

  always @(posedge clk) begin
    q <= #(DELAY) vin + OFFSET + NOISE * sg_cal_draws::gaussian(STREAM, decisions) > 0.0;
    decisions++;
  end

endmodule


// ONE CALIBRATION
module sg_cal_model_case #(
  parameter real OFFSET            = 0.0,     // V at the OTA input
  parameter real TRIM_STEP         = 0.49e-3, // V at the OTA input
  parameter int  MODEL_SEED        = 1,
  parameter real COMPARATOR_OFFSET = 0.0,
  parameter real COMPARATOR_NOISE  = 0.0,
  parameter int  COMPARATOR_STREAM = 1,
  parameter real PERIOD            = 200.0,   // ns
  parameter real RELEASE           = 1000.0,  // ns, rst_n rises
  parameter int  LIMIT             = 64,      // cycles from reset release to done
  parameter int  INTEGRATE         = 3,       // least cycles with ota_rst low before a strobe
  parameter int  BITS              = 6,
  parameter int  HOLD              = 16       // cycles that must follow done unchanged
) (
  input logic clk
);

  logic       rst_n = 1'b0;
  logic       cmp;
  logic [5:0] trim;
  logic       cal, ota_rst, cmp_clk, done;
  real        vin = 0.0;
  real        vout;

  sg_cal calibration (
    .clk     (clk),
    .rst_n   (rst_n),
    .cmp     (cmp),
    .trim    (trim),
    .cal     (cal),
    .ota_rst (ota_rst),
    .cmp_clk (cmp_clk),
    .done    (done)
  );

  sg_model #(
    .VOS_V       (OFFSET),
    .TRIM_STEP_V (TRIM_STEP),
    .SEED        (MODEL_SEED)
  ) stage (
    .clk     (clk),
    .cal     (cal),
    .ota_rst (ota_rst),
    .trim    (trim),
    .vin     (vin),
    .vout    (vout)
  );

  strongarm_model #(
    .OFFSET (COMPARATOR_OFFSET),
    .NOISE  (COMPARATOR_NOISE),
    .STREAM (COMPARATOR_STREAM)
  ) comparator (
    .clk (cmp_clk),
    .vin (vout),
    .q   (cmp)
  );

  // RESULTS
  int      failures = 0;
  string   misses = "";
  bit      complete = 1'b0;
  int      code = -1;
  int      ideal;
  int      done_cycles = 0;
  real     residual;

  function automatic real trim_voltage(input int value);
    return (value - 31.5) * TRIM_STEP;
  endfunction

  import sg_cal_draws::magnitude;

  function automatic int ideal_code();
    int best = 0;
    for (int value = 1; value < 64; value++)
      if (magnitude(OFFSET + trim_voltage(value)) < magnitude(OFFSET + trim_voltage(best)))
        best = value;
    return best;
  endfunction

  task automatic miss(input string text);
    failures++;
    misses = {misses, misses == "" ? "" : ", ", text};
  endtask

  // ORDER MONITORS
  // cmp_clk and done are also sampled after the falling clk edge, so a
  // sequencer that moved on that edge is still seen.
  bit      strobe_outside = 1'b0;     // cmp_clk high with cal low or ota_rst high
  bit      done_with_cal = 1'b0;      // done high with cal high, or on the edge that lowers cal
  bit      cal_off_edge = 1'b0;       // cal fell away from a rising clk edge
  bit      cal_with_reset = 1'b0;     // cal fell with ota_rst high
  bit      trim_unreset = 1'b0;       // trim moved in calibration with ota_rst low
  bit      short_integration = 1'b0;
  int      strobes = 0;
  realtime last_rise = 0;

  always @(posedge clk) last_rise = $realtime;

  always @(negedge cal)
    if (rst_n && $realtime != last_rise) cal_off_edge = 1'b1;

  always @(clk) begin
    #1;
    if (rst_n) begin
      if (cmp_clk !== 1'b0 && !(cal === 1'b1 && ota_rst === 1'b0)) strobe_outside = 1'b1;
      if (done !== 1'b0 && cal !== 1'b0) done_with_cal = 1'b1;
    end
  end

  initial begin : sequence_monitor
    logic [5:0] trim_before;
    logic       strobe_before, cal_before, done_before;
    bit         cleared;
    int         integrated;

    wait (rst_n);
    trim_before   = trim;
    strobe_before = cmp_clk;
    cal_before    = cal;
    done_before   = done;
    cleared       = ota_rst === 1'b1;
    integrated    = 0;
    forever begin
      @(posedge clk);
      #1;
      if (cal === 1'b1 && trim !== trim_before && ota_rst !== 1'b1) trim_unreset = 1'b1;
      if (cal_before === 1'b1 && cal === 1'b0 && ota_rst !== 1'b0) cal_with_reset = 1'b1;
      if (done_before === 1'b0 && done === 1'b1 && cal_before !== 1'b0) done_with_cal = 1'b1;
      if (ota_rst === 1'b1) begin
        cleared    = 1'b1;
        integrated = 0;
      end else if (cal === 1'b1 && cmp_clk === 1'b0)
        integrated++;
      if (cmp_clk === 1'b1 && strobe_before !== 1'b1) begin
        strobes++;
        if (!cleared || integrated < INTEGRATE) short_integration = 1'b1;
        cleared = 1'b0;
      end
      trim_before   = trim;
      strobe_before = cmp_clk;
      cal_before    = cal;
      done_before   = done;
    end
  end

  // RUN
  initial begin : run
    logic [9:0] final_state;
    realtime    released, finished;
    bit         moved;

    ideal = ideal_code();
    #(RELEASE) rst_n = 1'b1;
    released = $realtime;

    while (done !== 1'b1 && done_cycles < LIMIT + 8) begin
      @(posedge clk);
      #1;
      done_cycles++;
    end
    finished = $realtime;

    if (done !== 1'b1)
      miss($sformatf("no done in %0d cycles", done_cycles));
    else if (finished - 1 - released > LIMIT * PERIOD)
      miss($sformatf("done after %0d cycles", done_cycles));

    code     = trim;
    residual = OFFSET + trim_voltage(code);
    if (^trim === 1'bx || code < ideal - 1 || code > ideal + 1)
      miss($sformatf("code %0d, ideal %0d", code, ideal));

    // hold after done
    final_state = {trim, cal, ota_rst, cmp_clk, done};
    moved       = 1'b0;
    repeat (2 * HOLD) begin
      @(clk);
      #1;
      if ({trim, cal, ota_rst, cmp_clk, done} !== final_state) moved = 1'b1;
    end
    if (moved) miss("outputs moved after done");

    if (strobe_outside) miss("cmp_clk high outside the integration");
    if (done_with_cal) miss("done rose before cal was low");
    if (cal_off_edge) miss("cal fell away from a rising clk edge");
    if (cal_with_reset) miss("cal fell with ota_rst high");
    if (trim_unreset) miss("trim changed with ota_rst low");
    if (short_integration) miss($sformatf("a strobe after fewer than %0d cycles of integration", INTEGRATE));
    if (strobes != BITS) miss($sformatf("%0d strobes", strobes));
    complete = 1'b1;
  end

endmodule


module sg_cal_model_tb;

  localparam int  CASES             = 200;
  localparam int  SEED              = 3;
  localparam real PERIOD            = 200.0;    // ns, 5 MHz
  localparam real FIRST_RELEASE     = 1000.0;   // ns
  localparam real TRIM_STEP         = 0.49e-3;  // V at the OTA input, 15.4 mV of span each way
  // The spread before trim is the offset row's, at the stage input. Taking it
  // at the OTA input widens it by the 1.17 between the two.
  localparam real OFFSET_SIGMA      = 2.3e-3;
  localparam real BEYOND_SPAN       = 20.0e-3;
  // The StrongARM's own offset has not been simulated under mismatch, so a
  // 10 mV sigma is taken for its 2 um x 0.15 um input pair.
  localparam real COMPARATOR_SIGMA  = 10.0e-3;
  localparam real COMPARATOR_NOISE  = 1.0e-3;
  localparam int  SHOWN             = 20;       // miss lines printed at most

  // Draws of one case come from separate streams of the same seed.
  localparam int OFFSET_STREAM     = 4 * SEED;
  localparam int COMPARATOR_STREAM = 4 * SEED + 1;
  localparam int NOISE_STREAM      = 4 * SEED + 2;

  logic clk = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  // TOTALS
  int  failures = 0;
  int  finished = 0;
  int  shown = 0;
  int  cycles_most = 0;
  real offset_sum = 0.0, offset_squares = 0.0;
  real residual_sum = 0.0, residual_squares = 0.0, residual_worst = 0.0;

  // CASES
  // The drawn offsets are followed by one beyond each end of the trim span,
  // which must end at code 0 or 63. Reset release moves through the clock
  // period from case to case.
  for (genvar index = 0; index < CASES + 2; index++) begin : trial
    localparam real OFFSET = index < CASES ? OFFSET_SIGMA * sg_cal_draws::gaussian(OFFSET_STREAM, index)
                           : index == CASES ? BEYOND_SPAN : -BEYOND_SPAN;

    sg_cal_model_case #(
      .OFFSET            (OFFSET),
      .TRIM_STEP         (TRIM_STEP),
      .MODEL_SEED        (int'(sg_cal_draws::mix(NOISE_STREAM + index) >> 1)),
      .COMPARATOR_OFFSET (COMPARATOR_SIGMA * sg_cal_draws::gaussian(COMPARATOR_STREAM, index)),
      .COMPARATOR_NOISE  (COMPARATOR_NOISE),
      .COMPARATOR_STREAM (int'(sg_cal_draws::mix(COMPARATOR_STREAM + 7919 * index) >> 1)),
      .PERIOD            (PERIOD),
      .RELEASE           (FIRST_RELEASE + (index % 8) * 25.3)
    ) check (.clk(clk));

    initial begin
      wait (check.complete);
      failures += check.failures;
      if (check.done_cycles > cycles_most) cycles_most = check.done_cycles;
      if (check.failures != 0 && shown < SHOWN) begin
        $display("miss: case %0d, offset %.3f mV: %s", index, 1e3 * OFFSET, check.misses);
        shown++;
      end
      if (index < CASES) begin
        offset_sum       += OFFSET;
        offset_squares   += OFFSET * OFFSET;
        residual_sum     += check.residual;
        residual_squares += check.residual * check.residual;
        if (sg_cal_draws::magnitude(check.residual) > sg_cal_draws::magnitude(residual_worst)) residual_worst = check.residual;
      end
      finished++;
    end
  end

  // REPORT
  function automatic real sigma(input real sum, input real squares, input int count);
    real mean = sum / count;
    return $sqrt((squares - count * mean * mean) / (count - 1));
  endfunction

  initial begin
    fork
      wait (finished == CASES + 2);
      #(FIRST_RELEASE + 200 * PERIOD);
    join_any
    if (finished != CASES + 2) begin
      $display("miss: %0d of %0d cases did not finish", CASES + 2 - finished, CASES + 2);
      failures += CASES + 2 - finished;
    end
    $display("note: offsets at the OTA input, drawn with seed %0d, trim step %.3f mV", SEED, 1e3 * TRIM_STEP);
    $display("cases = %0d", CASES + 2);
    $display("failures = %0d", failures);
    $display("done_cycles_max = %0d", cycles_most);
    $display("offset_sigma_mv = %.4f", 1e3 * sigma(offset_sum, offset_squares, CASES));
    $display("residual_mean_mv = %.4f", 1e3 * residual_sum / CASES);
    $display("residual_sigma_mv = %.4f", 1e3 * sigma(residual_sum, residual_squares, CASES));
    $display("residual_worst_mv = %.4f", 1e3 * residual_worst);
    $finish(0);
  end

endmodule

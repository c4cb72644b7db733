`timescale 1ns / 1ps

module sg_cal_reset_tb;

  localparam real PERIOD = 200.0;  // ns, 5 MHz
  localparam int  SHOWN  = 20;     // miss lines printed at most

  // Every input is X from power-up until the bench drives it.
  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic [5:0] trim;
  logic       cal, ota_rst, cmp_clk, done;

  int unknown = 0;
  int samples = 0;
  int shown = 0;
  int seed = 11;
  bit clock_on = 1'b0;
  bit checking = 1'b0;
  string phase = "";

  sg_cal dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .cmp     (cmp),
    .trim    (trim),
    .cal     (cal),
    .ota_rst (ota_rst),
    .cmp_clk (cmp_clk),
    .done    (done)
  );

  // CLOCK
  always begin
    wait (clock_on);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // COMPARATOR
  // The SR latch comes up unknown and only the first strobe makes it known.
  always @(posedge cmp_clk) cmp <= #1 $random(seed);

  // CHECKS
  // Each bit is tested on its own, because $isunknown of a concatenation
  // misreads in Icarus.
  function automatic int unknown_bits();
    int count = 0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (trim[bit_index] !== 1'b0 && trim[bit_index] !== 1'b1) count++;
    if (cal !== 1'b0 && cal !== 1'b1) count++;
    if (ota_rst !== 1'b0 && ota_rst !== 1'b1) count++;
    if (cmp_clk !== 1'b0 && cmp_clk !== 1'b1) count++;
    if (done !== 1'b0 && done !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample(input string phase);
    int count = unknown_bits();
    samples++;
    if (count != 0) begin
      unknown += count;
      if (shown < SHOWN) begin
        $display("miss: %s at %.1f ns: trim %b cal %b ota_rst %b cmp_clk %b done %b",
                 phase, $realtime, trim, cal, ota_rst, cmp_clk, done);
        shown++;
      end
    end
  endtask

  // Samples 1 ns after each clock edge and 1 ns before the next one.
  always @(clk)
    if (checking) #1 sample(phase);

  always @(clk)
    if (checking) #(PERIOD / 2 - 1) sample(phase);

  // SEQUENCE
  initial begin
    // power-up, reset asserted before any clock edge
    #50 rst_n = 1'b0;
    phase = "reset with clk unknown";
    #1 sample(phase);
    #20 clk = 1'b0;
    phase = "reset with clk low";
    #1 sample(phase);
    phase    = "reset with clk running";
    checking = 1'b1;
    clock_on = 1'b1;
    repeat (4) @(posedge clk);

    // release between edges, run past done
    #50 rst_n = 1'b1;
    phase = "after reset release";
    repeat (45) @(posedge clk);

    // reset in the middle of a search, between edges
    #30 rst_n = 1'b0;
    phase = "second reset";
    repeat (2) @(posedge clk);
    #50 rst_n = 1'b1;
    phase = "after the second release";
    repeat (10) @(posedge clk);
    #37 rst_n = 1'b0;
    phase = "reset during the search";
    #1 sample(phase);
    repeat (3) @(posedge clk);
    #60 rst_n = 1'b1;
    phase = "after the third release";
    repeat (12) @(posedge clk);

    // reset and release on rising clock edges
    rst_n = 1'b0;
    phase = "reset on a clock edge";
    #1 sample(phase);
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    phase = "after release on a clock edge";
    repeat (12) @(posedge clk);
    checking = 1'b0;

    $display("note: %0d samples of the outputs during and after reset, from unknown inputs at power-up", samples);
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule

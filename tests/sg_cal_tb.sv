`timescale 1ns / 1ps

module sg_cal_tb;

  localparam real PERIOD = 200.0;  // 5 MHz
  localparam int  LIMIT  = 64;     // cycles from reset release to done

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic [5:0] trim;
  logic       cal, ota_rst, cmp_clk, done;

  int passed = 0;
  int failed = 0;
  int hidden;                      // comparator flips above this code
  int seed = 7;
  int offsets[] = '{-20, -1, 0, 1, 13, 31, 32, 45, 62, 63, 64, 90};
  logic decision, latched, noise;

  sg_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR MODEL
  // The output is random while cmp_clk is low, so any read outside the
  // compare window shows up as a wrong code.
  initial begin
    latched  = 1'b0;
    decision = 1'b0;
    noise    = 1'b0;
  end

  always @(negedge clk) noise = $random(seed);

  always @(posedge cmp_clk) begin
    #3 decision = int'(trim) > hidden;
    latched = 1'b1;
  end

  always @(negedge cmp_clk) latched = 1'b0;

  assign cmp = latched ? decision : noise;

  // CHECKS
  task automatic check(input bit condition, input string message);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %0t: %s", $time, message);
    end
  endtask

  function automatic bit outputs_known();
    // XOR reduction, because $isunknown of a concatenation misreads in Icarus
    return (^{trim, cal, ota_rst, cmp_clk, done}) !== 1'bx;
  endfunction

  task automatic run_case(input int offset_code);
    int expected, cycles, compares, integrate, clear, high;
    bit known, sequence_ok, cal_ok, done_seen;

    expected = offset_code < 0 ? 0 : (offset_code > 63 ? 63 : offset_code);
    hidden   = offset_code;

    // reset between edges
    @(negedge clk);
    rst_n = 1'b0;
    #7;
    check(outputs_known() && trim == 6'd32 && cal && ota_rst && !cmp_clk && !done,
          $sformatf("reset values, trim %0d cal %b ota_rst %b cmp_clk %b done %b",
                    trim, cal, ota_rst, cmp_clk, done));
    repeat (3) @(negedge clk);
    #13 rst_n = 1'b1;

    // run to done
    cycles = 0; compares = 0; integrate = 0; clear = 0; high = 0;
    known = 1'b1; sequence_ok = 1'b1; cal_ok = 1'b1; done_seen = 1'b0;
    while (cycles < LIMIT + 8 && !done_seen) begin
      logic cal_before, cmp_clk_before;
      cal_before     = cal;
      cmp_clk_before = cmp_clk;
      @(posedge clk);
      #1;
      cycles++;
      known &= outputs_known();

      if (ota_rst) begin
        clear++;
        integrate = 0;
      end else if (cal && !cmp_clk)
        integrate++;

      if (cmp_clk && !cmp_clk_before) begin
        compares++;
        if (integrate != 3) sequence_ok = 1'b0;
        high = 0;
      end
      if (cmp_clk) high++;
      if (high > 1) sequence_ok = 1'b0;

      if (cal_before && !cal && ota_rst) cal_ok = 1'b0;
      if (done && cal) cal_ok = 1'b0;
      done_seen = done;
    end

    check(known, $sformatf("offset %0d: unknown output after reset", offset_code));
    check(done_seen && cycles <= LIMIT,
          $sformatf("offset %0d: done after %0d cycles", offset_code, cycles));
    check(trim == expected,
          $sformatf("offset %0d: code %0d, expected %0d", offset_code, trim, expected));
    check(compares == 6 && sequence_ok,
          $sformatf("offset %0d: %0d compares, sequence %b", offset_code, compares, sequence_ok));
    check(cal_ok, $sformatf("offset %0d: cal released with ota_rst high or late", offset_code));

    // done holds
    repeat (10) @(posedge clk);
    #1;
    check(done && !cal && !ota_rst && !cmp_clk && trim == expected,
          $sformatf("offset %0d: state moved after done", offset_code));

    $display("offset code %0d: trim %0d, done after %0d cycles", offset_code, trim, cycles);
  endtask

  // CASES
  initial begin
    // outputs must be known from reset alone
    #5 rst_n = 1'b0;
    #5;
    check(outputs_known(), "unknown output during reset before the first edge");

    foreach (offsets[i])
      run_case(offsets[i]);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sg_cal bench failed");
    $finish;
  end

endmodule

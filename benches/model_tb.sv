`timescale 1ns / 1ps

module model_tb #(
  // The model bench sets every parameter; these are sg_model's defaults.
  parameter real A0            = 26000.0,
  parameter real BETA          = 0.448,
  parameter real GAIN          = 2.0,
  parameter real BANDWIDTH_HZ  = 23.8e6,
  parameter real SLEW_V_PER_US = 54.7,
  parameter real VOS_V         = 0.0,
  parameter real TRIM_STEP_V   = 0.4865e-3,
  parameter real NOISE_VRMS    = 308.0e-6,
  parameter int  SEED          = 1
);

  localparam real PERIOD = 200.0;  // ns, 5 MHz
  localparam real LEAD   = 60.0;   // ns from an input change to its sample phase

  logic       clk = 1'b0;
  logic       cal = 1'b0;
  logic       ota_rst = 1'b0;
  logic [5:0] trim = 6'd32;
  real        vin = 0.0;
  real        vout;
  real        levels[$];
  real        level;
  string      path;
  int         file;

  sg_model #(
    .A0(A0), .BETA(BETA), .GAIN(GAIN), .BANDWIDTH_HZ(BANDWIDTH_HZ), .SLEW_V_PER_US(SLEW_V_PER_US),
    .VOS_V(VOS_V), .TRIM_STEP_V(TRIM_STEP_V), .NOISE_VRMS(NOISE_VRMS), .SEED(SEED)
  ) dut (.*);

  // INPUTS
  // One value a line: an input level in V, or a trim code with +calibrate.
  initial begin
    if (!$value$plusargs("inputs=%s", path))
      $fatal(1, "no +inputs file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot read %s", path);
    while ($fscanf(file, "%f", level) == 1)
      levels.push_back(level);
    $fclose(file);
    if (levels.size() == 0)
      $fatal(1, "nothing read from %s", path);

    // The bench moves its signals half a nanosecond off the model's steps,
    // so that no step sees a signal change at the same time.
    #0.5;
    if ($test$plusargs("calibrate"))
      calibrate();
    else
      sample();
    $finish;
  end

  // NORMAL OPERATION
  // The next level is applied during the hold phase, while the model holds
  // its sample. Each output is read 1 ns before its hold phase ends.
  task automatic sample();
    #(PERIOD - LEAD) vin = levels[0];
    #(LEAD);
    foreach (levels[index]) begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2 - LEAD);
      if (index + 1 < levels.size())
        vin = levels[index + 1];
      #(LEAD - 1.0) $display("settled %0d %.9e %.9e", index, levels[index], vout);
      #1.0;
    end
  endtask

  // CALIBRATION
  // As sg_cal tries a code: one cycle of reset, then three of integration.
  task automatic calibrate();
    cal = 1'b1;
    foreach (levels[index]) begin
      trim = 6'(int'(levels[index]));
      ota_rst = 1'b1;
      #(PERIOD) ota_rst = 1'b0;
      #(3 * PERIOD) $display("integrated %0d %.9e", trim, vout);
    end
  endtask

endmodule

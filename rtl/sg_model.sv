// Real-number model of the sample-and-gain stage with its offset trim.
`timescale 1ns / 1ps

module sg_model #(
  // Defaults are the figures that the model bench measures at tt.
  parameter real A0            = 26000.0,   // open-loop DC gain, V/V
  parameter real BETA          = 0.448,     // feedback factor in the hold phase
  parameter real GAIN          = 2.0,       // ideal gain (Cs + Cf) / Cf
  parameter real BANDWIDTH_HZ  = 23.8e6,    // closed-loop bandwidth in the hold phase
  parameter real SLEW_V_PER_US = 54.7,      // differential output slew rate
  parameter real VOS_V         = 0.0,       // offset at the OTA input, before trim
  parameter real TRIM_STEP_V   = 0.4865e-3, // trim step at the OTA input
  parameter real NOISE_VRMS    = 308.0e-6,  // differential output noise per hold phase
  parameter int  SEED          = 1
) (
  input  logic       clk,
  input  logic       cal,
  input  logic       ota_rst,
  input  logic [5:0] trim,
  input  real        vin,
  output real        vout
);

  localparam real STEP_NS = 1.0;
  localparam real TWO_PI  = 6.283185307179586;
  localparam real CLIP_V  = 1.0;            // open-loop output swing, differential

  real closed_decay, open_decay, slew_step;
  real target, level, noise_sample;
  int  seed;
  logic sampling;                           // clk at the previous step

  // DECAY PER STEP
  // The open loop has one pole, at the gain-bandwidth product over A0, and
  // the gain-bandwidth product is the closed-loop bandwidth over BETA.
  initial begin
    closed_decay = $exp(-TWO_PI * BANDWIDTH_HZ * STEP_NS * 1.0e-9);
    open_decay   = $exp(-TWO_PI * BANDWIDTH_HZ / BETA / A0 * STEP_NS * 1.0e-9);
    slew_step    = SLEW_V_PER_US * STEP_NS * 1.0e-3;
    seed         = SEED;
    target       = 0.0;
    level        = 0.0;
    sampling     = 1'b0;
    vout         = 0.0;
  end

  function automatic real trim_offset(input logic [5:0] code);
    return (real'(code) - 31.5) * TRIM_STEP_V;
  endfunction

  function automatic real approach(input real from, input real goal, input real decay);
    real change;
    change = (goal - from) * (1.0 - decay);
    if (change > slew_step)
      change = slew_step;
    else if (change < -slew_step)
      change = -slew_step;
    return from + change;
  endfunction

  // TIME STEP
  // The input is taken at the first step of each hold phase, so every
  // change of state happens on the model's own step.
  always begin
    #(STEP_NS);
    if (cal) begin
      if (ota_rst)
        level = 0.0;
      else begin
        level = approach(level, A0 * (VOS_V + trim_offset(trim)), open_decay);
        if (level > CLIP_V)
          level = CLIP_V;
        else if (level < -CLIP_V)
          level = -CLIP_V;
      end
    end else if (clk)
      level = 0.0;
    else begin
      // Offset and trim are at the OTA input, so they reach the output through 1 / BETA.
      if (sampling) begin
        noise_sample = NOISE_VRMS * $dist_normal(seed, 0, 1000000) / 1.0e6;
        target = (GAIN * vin + (VOS_V + trim_offset(trim)) / BETA) / (1.0 + 1.0 / (BETA * A0))
                 + noise_sample;
      end
      level = approach(level, target, closed_decay);
    end
    sampling = clk;
    vout = level;
  end

endmodule

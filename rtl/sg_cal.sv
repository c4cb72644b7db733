// Power-up offset calibration sequencer for the sample-and-gain OTA.
`timescale 1ns / 1ps

module sg_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] trim,
  output logic       cal,
  output logic       ota_rst,
  output logic       cmp_clk,
  output logic       done
);

  typedef enum logic [2:0] {
    CLEAR,      // OTA outputs shorted
    INTEGRATE,  // open-loop OTA integrates its offset
    COMPARE,    // StrongARM clocked
    SETTLE,     // cal low, done pending
    FINISHED
  } state_t;

  logic [1:0] reset_sync;
  logic       reset_n;
  state_t     state;
  logic [5:0] trial;          // one-hot trial bit
  logic [1:0] integrate_count;

  // RESET SYNCHRONIZER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // SEARCH
  // cmp is captured on the edge that lowers cmp_clk. The StrongARM only
  // resets after cmp_clk falls, which is a clock-to-q and buffer delay later,
  // so the held decision is still at the flop.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state           <= CLEAR;
      trial           <= 6'b100000;
      integrate_count <= 2'd0;
      trim            <= 6'b100000;
      cal             <= 1'b1;
      ota_rst         <= 1'b1;
      cmp_clk         <= 1'b0;
      done            <= 1'b0;
    end else begin
      case (state)
        CLEAR: begin
          ota_rst         <= 1'b0;
          integrate_count <= 2'd0;
          state           <= INTEGRATE;
        end

        INTEGRATE: begin
          integrate_count <= integrate_count + 2'd1;
          if (integrate_count == 2'd2) begin
            cmp_clk <= 1'b1;
            state   <= COMPARE;
          end
        end

        COMPARE: begin
          cmp_clk <= 1'b0;
          trim    <= (cmp ? trim & ~trial : trim) | (trial >> 1);
          trial   <= trial >> 1;
          if (trial[0]) begin
            cal   <= 1'b0;
            state <= SETTLE;
          end else begin
            ota_rst <= 1'b1;
            state   <= CLEAR;
          end
        end

        SETTLE: begin
          done  <= 1'b1;
          state <= FINISHED;
        end

        default: state <= FINISHED;
      endcase
    end
  end

endmodule

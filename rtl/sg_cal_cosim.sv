// Single-vector wrapper of sg_cal for ngspice d_cosim.
`timescale 1ns / 1ps

module sg_cal_cosim (
  input  wire [2:0] pins_in,   // {cmp, rst_n, clk}
  output wire [9:0] pins_out   // {done, cmp_clk, ota_rst, cal, trim[5:0]}
);

  sg_cal core (
    .clk     (pins_in[0]),
    .rst_n   (pins_in[1]),
    .cmp     (pins_in[2]),
    .trim    (pins_out[5:0]),
    .cal     (pins_out[6]),
    .ota_rst (pins_out[7]),
    .cmp_clk (pins_out[8]),
    .done    (pins_out[9])
  );

endmodule

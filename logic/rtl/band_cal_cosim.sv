// band_cal_cosim: band_cal packed into one input and one output vector for
// ngspice d_cosim (Icarus, simulation="ivlng"). Simulation wrapper only.
//   din  = {clk_div, clk_ref, wake, rst_n}
//   dout = {done, code[3:0]}
// In the deck the bits are listed MSB first:
//   adut [clk_div clk_ref wake rst_n] [done code3 code2 code1 code0] dut
// 1 ps precision: a 750 MHz clk_div edge must not be rounded onto a clk_ref edge.
//
// Power-up: Icarus starts every register at X; the deck holds rst_n low at power-up and
// releases it before WAKE rises, so band_cal starts from its power-on reset as the chip does
// (RV-9). The wrapper adds nothing to the inputs.
`timescale 1ns / 1ps

module band_cal_cosim (
    input  logic [3:0] din,
    output logic [4:0] dout
);
  band_cal u_band_cal (
      .clk_ref (din[2]),
      .wake    (din[1]),
      .rst_n   (din[0]),
      .clk_div (din[3]),
      .code    (dout[3:0]),
      .done    (dout[4])
  );
endmodule

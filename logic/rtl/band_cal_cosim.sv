// band_cal_cosim: band_cal packed into one input and one output vector for
// ngspice d_cosim (Icarus, simulation="ivlng"). Simulation wrapper only.
//   din  = {clk_div, clk_ref, wake}
//   dout = {done, code[3:0]}
// In the deck the bits are listed MSB first:
//   adut [clk_div clk_ref wake] [done code3 code2 code1 code0] dut
// 1 ps precision: a 750 MHz clk_div edge must not be rounded onto a clk_ref edge.
`timescale 1ns / 1ps

//
// Power-on: Icarus starts every register at X, and only a falling wake resets them. The chip
// powers up asleep (WAKE low); so that no run depends on whether the simulator turns the first
// input value into an edge, the wrapper drops band_cal's wake for 1 ps at t = 1 ps (a WAKE low
// at power-up). After 2 ps band_cal sees the bench's WAKE unchanged.
module band_cal_cosim (
    input  logic [2:0] din,
    output logic [4:0] dout
);
  logic por_n;
  initial begin
    por_n = 1'b1;
    #0.001 por_n = 1'b0;
    #0.001 por_n = 1'b1;
  end

  band_cal u_band_cal (
      .clk_ref (din[1]),
      .wake    (din[0] & por_n),
      .clk_div (din[2]),
      .code    (dout[3:0]),
      .done    (dout[4])
  );
endmodule

// band_cal: coarse band select of pilot-wake, a 4-bit binary search (SAR) on a
// frequency count.
//
// Two clock domains:
//   ref (clk_ref, 25 MHz): wake synchroniser, SAR sequencer, code and done.
//   div (clk_div, the prescaler's /4 output, up to 750 MHz): 7-bit edge counter.
//
// One SAR step is 5 ref cycles: the gate is high for exactly 4 clk_ref periods
// (160 ns), then one ref edge reads the (still) count, decides the bit, sets the
// next trial code and opens the next gate. The count over a gate is
// f_vco/4 * 160 ns = f_vco * 40 ns, 97.6 at 2.44 GHz, +-1 for the gate's phase.
// A trial bit is kept (1 = more capacitance = lower frequency) when the count is
// 97 or more (DR-6): the search ends on the code just above the 2.40-2.425 GHz
// decision window, -40 to +25 MHz from 2.44 GHz at a 40 MHz step.
//
// Timeline from the wake edge (DR-8): the ref reset is released at the 2nd ref
// edge, the first gate opens at the 3rd (<= 120 ns), the last count is read at
// the 23rd and done rises on that edge with the final code: <= 23 ref cycles,
// 920 ns.
//
// Reset (DR-3): wake low is an asynchronous reset of both domains; each domain
// releases it through its own 2-flop synchroniser. Asleep, code = 4'b1000 (the
// first trial) and done = 0. A short sleep during a gate clears the count and the
// sequencer, so the search restarts from the MSB; done never stays high with a
// code from an interrupted search.
//
// Power-on reset (RV-9): rst_n, the system's power-on reset (asynchronous, active
// low), clears both domains' reset synchronisers together with wake low
// (arst_n = wake & rst_n), and each domain releases it through its own 2-flop
// synchroniser, as a wake. With rst_n low, code = 4'b1000 and done = 0, as asleep.
// Without it, flops that power up at random with WAKE held high from power-up
// (a system that keeps the radar awake) could hold done high with any code until
// WAKE first fell. rst_n low in the middle of a search restarts it, as a sleep.
`timescale 1ns / 1ps

module band_cal (
    input  logic       clk_ref,  // 25 MHz reference
    input  logic       wake,     // asynchronous, active high; low = reset
    input  logic       rst_n,    // power-on reset: asynchronous, active low (RV-9)
    input  logic       clk_div,  // prescaler /4 CMOS output, <= 750 MHz
    output logic [3:0] code,     // coarse bank code, 0 = highest frequency
    output logic       done      // calibration finished, code final
);

  localparam logic [6:0] KEEP_MIN = 7'd97;   // keep a bit at a count >= 97 (DR-6)
  localparam logic [6:0] CNT_MAX  = 7'd127;  // 7-bit counter saturates, never wraps

  // Asynchronous reset of both synchronisers: wake low or rst_n low. One AND gate
  // in front of their clears; a glitch on it while wake and rst_n cross can only
  // clear them, and a release still takes two edges of each domain's clock.
  logic arst_n;
  assign arst_n = wake & rst_n;

  // ---------------------------------------------------------------- ref domain
  // Reset synchroniser: asserted asynchronously by wake low or rst_n low, released
  // on the 2nd clk_ref edge after both are high. rst_ref_n is the synchronised
  // wake.
  logic wake_r1, rst_ref_n;
  always_ff @(posedge clk_ref or negedge arst_n)
    if (!arst_n) {rst_ref_n, wake_r1} <= 2'b00;
    else         {rst_ref_n, wake_r1} <= {wake_r1, 1'b1};

  logic       gate_ref;   // counting window, exactly 4 ref periods high
  logic       busy;       // a search is running
  logic [2:0] cyc;        // ref edges since the gate opened: 0..4
  logic [1:0] bit_idx;    // bit under trial, 3 (MSB) down to 0
  logic [6:0] count;      // div-domain count (saturated), read only when still (below)
  logic       keep;       // decision on the bit under trial

  // The count is a multi-bit value from the div domain, read with no gray code
  // and no synchroniser: it is read one ref cycle after the gate closed. By then
  // the div domain has seen the gate fall (two div cycles, a few ns against
  // 40 ns) and the count is held still; it changes again only two div cycles
  // after the next gate opens, which is this same read edge. A qualified
  // crossing: every bit is stable across the sampling edge.
  assign keep = (count >= KEEP_MIN);

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      gate_ref <= 1'b0;
      busy     <= 1'b0;
      cyc      <= 3'd0;
      bit_idx  <= 2'd3;
      code     <= 4'b1000;  // first trial, held asleep so the VCO starts on it
      done     <= 1'b0;
    end else if (!busy && !done) begin
      // first edge after the synchronised wake: open the MSB's gate
      gate_ref <= 1'b1;
      busy     <= 1'b1;
      cyc      <= 3'd0;
    end else if (busy) begin
      if (cyc == 3'd3) begin
        gate_ref <= 1'b0;   // 4 ref periods high
        cyc      <= 3'd4;
      end else if (cyc == 3'd4) begin
        // read the still count, decide, set the next trial, open the next gate
        code[bit_idx] <= keep;
        if (bit_idx == 2'd0) begin
          busy <= 1'b0;
          done <= 1'b1;     // stays until wake or rst_n falls
        end else begin
          code[bit_idx - 2'd1] <= 1'b1;
          bit_idx  <= bit_idx - 2'd1;
          gate_ref <= 1'b1;
          cyc      <= 3'd0;
        end
      end else begin
        cyc <= cyc + 3'd1;
      end
    end

  // ---------------------------------------------------------------- div domain
  // Reset synchroniser on clk_div: asserted by wake low or rst_n low, released on
  // the 2nd clk_div edge after both are high (the oscillator is running by then).
  logic wake_d1, rst_div_n;
  always_ff @(posedge clk_div or negedge arst_n)
    if (!arst_n) {rst_div_n, wake_d1} <= 2'b00;
    else         {rst_div_n, wake_d1} <= {wake_d1, 1'b1};

  // Gate into the div domain through two flops (gate_d1, gate_d2). start marks
  // the first div edge that sees gate_d2 high; it is registered one edge ahead
  // from the synchroniser chain (gate_d1 && !gate_d2), so that it comes from a
  // flop rather than from gates in front of the counter.
  logic gate_d1, gate_d2, start;
  always_ff @(posedge clk_div or negedge rst_div_n)
    if (!rst_div_n) {start, gate_d2, gate_d1} <= 3'b000;
    else            {start, gate_d2, gate_d1} <= {gate_d1 && !gate_d2, gate_d1, gate_ref};

  // Counter: counts the div edges that see the gate high. Cleared in its own
  // domain on the gate's rising edge (that first edge counts as 1), so no reset
  // or clear crosses a domain; held when the gate is low; saturates at 127.
  // Built for 750 MHz at the slow corner with 5% derate, where a 7-bit
  // increment with its carry and saturation tests in one cycle missed setup by
  // 83 ps, and with the saturation test in a flop of its own by 96 ps (the
  // flow's first cuts, design notes, failure 34): three or four gates after a
  // flop fit, not five. Here no flop sees more than three gates.
  //   lo = count[2:0], a 3-bit counter; lo_full = (lo == 7), its carry into hi,
  //     kept exact in a flop of its own (set on the edge that counts 6 -> 7).
  //   hi = count[6:3], loaded with hi_inc on lo's carry. hi_inc = hi + 1 and
  //     hi_full = (hi == 15) are registered from hi, so they settle two edges
  //     after hi changes; hi steps again 8 edges after a step at the soonest (7
  //     after a clear), so both are settled whenever they are read.
  //   over: set by the edge that counts past 127; count reads 127 while it is
  //     set, so the saturation puts no test in front of the increment.
  logic [2:0] lo;
  logic [3:0] hi, hi_inc;
  logic       lo_full, hi_full, over;
  always_ff @(posedge clk_div or negedge rst_div_n)
    if (!rst_div_n) begin
      lo      <= 3'd0;
      hi      <= 4'd0;
      lo_full <= 1'b0;
      over    <= 1'b0;
    end else if (start) begin
      lo      <= 3'd1;
      hi      <= 4'd0;
      lo_full <= 1'b0;
      over    <= 1'b0;
    end else if (gate_d2) begin
      lo      <= lo + 3'd1;
      lo_full <= (lo == 3'd6);
      if (lo_full) begin
        hi <= hi_inc;
        if (hi_full) over <= 1'b1;
      end
    end

  always_ff @(posedge clk_div or negedge rst_div_n)
    if (!rst_div_n) {hi_full, hi_inc} <= {1'b0, 4'd1};
    else            {hi_full, hi_inc} <= {hi == 4'd15, hi + 4'd1};

  assign count = over ? CNT_MAX : {hi, lo};

endmodule

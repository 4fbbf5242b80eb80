// band_cal_reset_tb: the reset test of pilot-wake's band-select logic (Icarus, `make -C logic
// reset`). WAKE low is an asynchronous reset of both clock domains, released through each
// domain's 2-flop synchroniser (DR-3); asleep, code = 1000 and done = 0. rst_n, the power-on
// reset (RV-9), clears the same two synchronisers and is released the same way.
//
// WAKE lanes (band_cal_reset_lane), rst_n held high, so that WAKE's reset is tested alone.
// Four lanes, each its own band_cal from power-up: every register X and every input X at
// t = 0, then a lane's own power-up order:
//   0: WAKE falls at 5 ns while clk_ref and clk_div are still X; clk_ref starts at 41.3 ns
//   1: clk_ref runs from 3.1 ns, clk_div toggles among 0, 1, X and Z; WAKE falls at 57.3 ns
//   2: WAKE rises out of X at 10 ns (outputs may stay X: no reset edge yet), clk_div runs,
//      then WAKE falls on the 8th clk_ref rising edge
//   3: clk_div undriven (Z); WAKE falls on the 3rd clk_ref rising edge
// then N_SLEEP sleeps each. A sleep falls at a phase of clk_ref (on the rising edge, 1 ps after
// it, 1 ps before and on the falling edge, 1 ps after it, 1 ps before the next rising edge, or
// at random to 1 ps) after 0 to 40 ref cycles awake (anywhere in the search, or after done),
// and lasts 1 ps, 0.5, 7, 30 or 39.999 ns, or 1 to 8 ref cycles and a phase. While asleep
// clk_div keeps running, stops high, stops low, goes X, goes undriven (Z) or toggles among 0,
// 1, X and Z, from 0 to 5 ns after the fall (shorter sleeps leave it running) until 0 to 40 ns
// after the rise, when it runs again at the lane's frequency. clk_ref runs throughout (after a
// lane's start). Fixed seeds; every limit is a count or a simulated time.
//
// Checks, from the first time WAKE is low:
//  - code and done are never X or Z (at every change of code, done, clk_ref, clk_div, WAKE);
//  - asleep: code = 1000 and done = 0, 1 fs after WAKE falls (the asynchronous reset) and at
//    every change of code, done, clk_ref and clk_div until WAKE rises, and just before it rises;
//  - released through the synchroniser: after a WAKE rise between clk_ref rising edges, code
//    first changes on the 8th rising edge (release at the 2nd, first gate at the 3rd, first
//    read at the 8th) and done rises on the 23rd (4 steps of 5 cycles); a rise on an edge may
//    also count that edge (7th and 22nd). No change earlier; a code still 1000 at the 9th edge
//    or done still low at the 24th is a failure.
//
// Power-on lanes (band_cal_por_lane, RV-9): WAKE high from power-up, as in a system that keeps
// the radar awake. Four lanes, each with its own seed: at t = 0 every register of band_cal
// (all 33 flip-flop bits, the flow's 33 flops) is set to a random 0 or 1, never X, while rst_n
// is X (the supply ramping); rst_n falls 1 ps to 3 ns later, stays low for 1 to 10 clk_ref
// cycles and a phase, and is released. Then N_PULSE pulses of rst_n low with WAKE high, after
// 0 to 40 ref cycles awake (in a gate, on a read edge, after done) and as long as a sleep of
// the WAKE lanes; every sixth pulse also drops WAKE inside it, WAKE rising again before or
// after rst_n. clk_div runs throughout at f(code)/4 of the lane's VCO, f(code) = s x 2.71 GHz
// / sqrt(1 + k code), code 15 at 2.12 GHz for s = 1 (the tt band), with s putting 2.4125 GHz
// (the middle of the 2.400-2.425 GHz decision window, DR-6) half-way between two codes, so
// that every trial of the search is certain: its code, EXPECT_CODE of the lane, is computed
// by the bench's own search on f(code) (a trial inside the window is a bench fault, $fatal).
// Checks, on the reset being low (rst_n low or WAKE low) and its release (both high), from the
// first time rst_n is low:
//  - code and done never X or Z;
//  - held in reset: code = 1000, done = 0, and both domains' synchronisers cleared (rst_ref_n
//    and rst_div_n low), 1 fs after the fall and at every change of code, done, clk_ref and
//    clk_div until the release, and just before it;
//  - after a release: code first changes on the 8th clk_ref rising edge (7th for a release on
//    an edge), done rises on the 23rd (22nd) and not before, with the search's code
//    (EXPECT_CODE), and code holds while done is high.
// Prints failures = N (every lane), power_ups, sleeps, asleep_checks and searches (the WAKE
// lanes: done on the 23rd edge), and por_power_ups, por_resets (rst_n low, power-up
// included), por_held_checks and por_searches (done on the 23rd edge with the search's code).
`timescale 1ns / 1fs

module band_cal_reset_lane #(
    parameter int  VARIANT = 0,       // power-up order (above)
    parameter int  SEED    = 1,
    parameter real F_DIV   = 610.0e6, // clk_div while running, Hz (f/4; 610 MHz counts 97.6 a gate)
    parameter int  N_SLEEP = 96
) (
    output int n_fail,
    output int n_sleep,
    output int n_asleep_chk,
    output int n_search,
    output bit finished
);
  localparam real T_REF = 40.0;     // ns
  localparam real T_IMM = 1.0e-6;   // ns (1 fs): "immediately" after WAKE falls

  logic clk_ref, clk_div, wake;     // all X at t = 0
  logic rst_n = 1'b1;               // the power-on reset held high: WAKE's reset alone
  logic [3:0] code;
  logic done;

  band_cal dut (.clk_ref(clk_ref), .wake(wake), .rst_n(rst_n), .clk_div(clk_div), .code(code), .done(done));

  integer seed = SEED;
  function automatic int rnd(input int lo, input int hi);
    return lo + ($unsigned($random(seed)) % (hi - lo + 1));
  endfunction

  task automatic fail(input string msg);
    n_fail++;
    if (n_fail <= 5) $display("FAIL lane %0d t=%0.6f ns: %s", VARIANT, $realtime, msg);
  endtask

  // ------------------------------------------------------------------ clocks
  real t_ref_start;
  initial begin
    clk_ref = 1'bx;
    t_ref_start = (VARIANT == 0) ? 41.3 : (VARIANT == 1) ? 3.1 : (VARIANT == 2) ? 0.7 : 1.0;
    #(t_ref_start);
    clk_ref = 1'b0;
    forever #(T_REF / 2) clk_ref = ~clk_ref;
  end

  typedef enum {RUN, HIGH, LOW, UNK, OPEN, JUNK} div_mode_t;
  div_mode_t div_mode, sleep_mode;
  real t_decay = 0.0, t_su = 0.0;   // of the sleep under way
  localparam real HP_DIV = 0.5e9 / F_DIV;

  initial begin
    clk_div = 1'bx;
    forever
      case (div_mode)
        RUN:  begin #(HP_DIV); if (div_mode == RUN) clk_div = (clk_div === 1'b1) ? 1'b0 : 1'b1; end
        HIGH: begin clk_div = 1'b1; @(div_mode); end
        LOW:  begin clk_div = 1'b0; @(div_mode); end
        UNK:  begin clk_div = 1'bx; @(div_mode); end
        OPEN: begin clk_div = 1'bz; @(div_mode); end
        JUNK: begin
          #(rnd(1, 900) * 1.0e-3);
          if (div_mode == JUNK)
            case (rnd(0, 3)) 0: clk_div = 1'b0; 1: clk_div = 1'b1; 2: clk_div = 1'bx; default: clk_div = 1'bz; endcase
        end
        default: @(div_mode);
      endcase
  end

  // the oscillator dies t_decay after WAKE falls (sleep_mode) and restarts t_su after it rises;
  // a WAKE change within either time cancels it
  initial forever begin
    wait (wake === 1'b0);
    fork
      begin #(t_decay); div_mode = sleep_mode; end
      begin wait (wake !== 1'b0); end
    join_any
    disable fork;
    wait (wake !== 1'b0);
  end
  initial forever begin
    wait (wake === 1'b1);
    fork
      begin #(t_su); div_mode = RUN; end
      begin wait (wake !== 1'b1); end
    join_any
    disable fork;
    wait (wake !== 1'b1);
  end

  // ------------------------------------------------------------------ checks
  bit armed = 0;        // WAKE has been low
  bit asleep_ok = 0;    // WAKE low for at least T_IMM: code 1000, done 0
  bit tracking = 0;     // awake since an armed WAKE rise
  int edges;            // clk_ref rising edges after that rise
  real t_rise = -1.0, t_last_pos = -1.0;
  bit on_edge;          // the rise coincided with a clk_ref rising edge
  int first_chg;        // edge count of the first code change after the rise

  task automatic check_asleep(input string when);
    n_asleep_chk++;
    if (code !== 4'b1000 || done !== 1'b0) fail($sformatf("%s: code=%b done=%b", when, code, done));
  endtask

  always @(negedge wake)
    if (wake === 1'b0) begin
      tracking = 0;
      asleep_ok = 0;
      #(T_IMM);
      if (wake === 1'b0) begin
        armed = 1;
        asleep_ok = 1;
        n_sleep++;
        check_asleep("1 fs after WAKE fell");
      end
    end

  always @(posedge wake) begin
    asleep_ok = 0;
    if (wake === 1'b1 && armed) begin
      tracking = 1;
      edges = 0;
      first_chg = -1;
      t_rise = $realtime;
      on_edge = ($realtime == t_last_pos);
    end
  end

  always @(code or done or clk_ref or clk_div) if (asleep_ok) check_asleep("asleep");

  always @(code or done or clk_ref or clk_div or wake)
    if (armed && ^{code, done} === 1'bx) fail($sformatf("undefined output: code=%b done=%b", code, done));

  always @(posedge clk_ref) begin
    if ($realtime == t_rise) on_edge = 1;
    if (tracking && $realtime > t_rise) begin
      edges++;
      if (edges == 9 && first_chg < 0) fail("code still 1000 on the 9th clk_ref edge after WAKE rose");
      if (edges == 24 && done !== 1'b1) fail("done still low on the 24th clk_ref edge after WAKE rose");
    end
    t_last_pos = $realtime;
  end

  always @(code)
    if (tracking && first_chg < 0) begin
      first_chg = edges;
      if (!(edges == 8 || (on_edge && edges == 7)))
        fail($sformatf("code first changed on clk_ref edge %0d after WAKE rose (8th due, 7th or 8th for a rise on an edge; rise on an edge: %0d)",
                       edges, on_edge));
    end

  always @(posedge done)
    if (armed) begin
      if (!tracking) fail("done rose while WAKE was not high");
      else if (edges == 23 || (on_edge && edges == 22)) n_search++;
      else fail($sformatf("done rose on clk_ref edge %0d after WAKE rose (23rd due, 22nd or 23rd for a rise on an edge; rise on an edge: %0d)",
                          edges, on_edge));
    end

  // ------------------------------------------------------------------ stimulus
  real ph_list[6] = '{0.0, 0.001, 19.999, 20.0, 20.001, 39.999};   // against clk_ref's rising edge
  real short_sleep[5] = '{0.001, 0.5, 7.0, 30.0, 39.999};

  function automatic real phase(input int k);
    return (k % 2 == 0) ? ph_list[(k / 2) % 6] : rnd(0, 39999) * 1.0e-3;
  endfunction

  // WAKE falls; this sleep's clk_div mode and decay
  task automatic fall(input int k);
    sleep_mode = div_mode_t'(k % 6);
    t_decay = rnd(0, 1) ? 0.0 : rnd(1, 5000) * 1.0e-3;
    wake = 1'b0;
  endtask

  task automatic rise();
    t_su = rnd(0, 40000) * 1.0e-3;
    if (wake === 1'b0 && asleep_ok) check_asleep("just before WAKE rose");
    wake = 1'b1;
  endtask

  initial begin
    n_fail = 0; n_sleep = 0; n_asleep_chk = 0; n_search = 0; finished = 0;
    wake = 1'bx;
    case (VARIANT)
      0: begin div_mode = UNK; sleep_mode = UNK; #5.0 wake = 1'b0; end
      1: begin div_mode = JUNK; sleep_mode = JUNK; #57.3 wake = 1'b0; end
      2: begin
        div_mode = UNK; sleep_mode = LOW;
        #2.0 div_mode = RUN;
        #8.0 wake = 1'b1;
        repeat (8) @(posedge clk_ref);
        wake = 1'b0;
      end
      default: begin div_mode = OPEN; sleep_mode = OPEN; repeat (3) @(posedge clk_ref); wake = 1'b0; end
    endcase
    #(rnd(1, 300));

    for (int k = 0; k < N_SLEEP; k++) begin
      rise();
      // awake: within one ref cycle, early or late in the search, or past done
      case (k % 4)
        0: #(rnd(1, 39999) * 1.0e-3);
        1: begin repeat (rnd(1, 12)) @(posedge clk_ref); #(phase(k)); end
        2: begin repeat (rnd(12, 23)) @(posedge clk_ref); #(phase(k)); end
        default: begin repeat (rnd(24, 40)) @(posedge clk_ref); #(phase(k)); end
      endcase
      fall(k);
      // asleep: a short sleep exactly, or whole ref cycles and a phase
      if (k % 7 < 5) #(short_sleep[k % 7]);
      else begin
        repeat (rnd(1, 8)) @(posedge clk_ref);
        #(phase(k + 1));
      end
    end
    rise();
    repeat (30) @(posedge clk_ref);   // a last whole search
    finished = 1;
  end
endmodule

module band_cal_por_lane #(
    parameter int  SEED        = 1,
    parameter int  POS         = 6,      // 2.4125 GHz half-way between codes POS and POS + 1
    parameter real T_REF_START = 0.7,    // ns, clk_ref's first rising edge is 20 ns later
    parameter int  N_PULSE     = 96
) (
    output int n_fail,
    output int n_reset,
    output int n_held_chk,
    output int n_search,
    output bit finished
);
  localparam real T_REF  = 40.0;     // ns
  localparam real T_IMM  = 1.0e-6;   // ns (1 fs): "immediately" after the reset falls
  localparam real F_TOP  = 2.71e9;   // Hz, code 0 at s = 1
  localparam real F_BOT  = 2.12e9;   // Hz, code 15 at s = 1
  localparam real F_KEEP = 2.425e9;  // a count >= 97 is certain at or above (DR-6)
  localparam real F_REJ  = 2.400e9;  // and impossible at or below
  localparam real F_MID  = 2.4125e9;
  localparam real TOL    = 1.0e6;    // Hz, a trial this close to the window is not certain

  logic clk_ref = 1'b0, clk_div, wake, rst_n;   // clk_div, wake and rst_n X at t = 0
  logic [3:0] code;
  logic done;

  band_cal dut (.clk_ref(clk_ref), .wake(wake), .rst_n(rst_n), .clk_div(clk_div), .code(code), .done(done));

  integer seed = SEED;
  function automatic int rnd(input int lo, input int hi);
    return lo + ($unsigned($random(seed)) % (hi - lo + 1));
  endfunction

  task automatic fail(input string msg);
    n_fail++;
    if (n_fail <= 5) $display("FAIL power-on lane %0d t=%0.6f ns: %s", SEED, $realtime, msg);
  endtask

  // ------------------------------------------------------------------ the lane's VCO
  real k_c = ((F_TOP / F_BOT) * (F_TOP / F_BOT) - 1.0) / 15.0;   // 1/f^2 linear in the code
  real s_f;                                                     // set below
  function automatic real f_of(input int c);
    return s_f * F_TOP / $sqrt(1.0 + k_c * c);
  endfunction

  // the bench's own search: every trial must be certain (outside the window by TOL)
  int expect_code;
  task automatic search_ref();
    int c, t;
    c = 0;
    for (int b = 3; b >= 0; b--) begin
      t = c | (1 << b);
      if (f_of(t) >= F_KEEP + TOL) c = t;
      else if (!(f_of(t) <= F_REJ - TOL))
        $fatal(1, "band_cal_por_lane %0d: trial code %0d at %0.1f MHz is inside the decision window",
               SEED, t, f_of(t) / 1e6);
    end
    expect_code = c;
  endtask

  initial begin
    #(T_REF_START);
    forever #(T_REF / 2) clk_ref = ~clk_ref;
  end

  real hp;
  initial begin
    #0.0;
    clk_div = rnd(0, 1);
    #(rnd(1, 1600) * 1.0e-3);
    forever begin
      hp = (^code === 1'bx) ? 0.8 : 2.0e9 / f_of(code);   // half period of f/4, ns
      #(hp);
      clk_div = ~clk_div;
    end
  end

  // ------------------------------------------------------------------ power-up state
  // every flip-flop bit of band_cal at a random 0 or 1 (33 bits: the flow's 33 flops)
  int n_bits;
  task automatic randomise_state();
    dut.wake_r1   = rnd(0, 1);   dut.rst_ref_n = rnd(0, 1);
    dut.gate_ref  = rnd(0, 1);   dut.busy      = rnd(0, 1);
    dut.cyc       = rnd(0, 7);   dut.bit_idx   = rnd(0, 3);
    dut.code      = rnd(0, 15);  dut.done      = rnd(0, 1);
    dut.wake_d1   = rnd(0, 1);   dut.rst_div_n = rnd(0, 1);
    dut.gate_d1   = rnd(0, 1);   dut.gate_d2   = rnd(0, 1);   dut.start = rnd(0, 1);
    dut.lo        = rnd(0, 7);   dut.hi        = rnd(0, 15);  dut.hi_inc = rnd(0, 15);
    dut.lo_full   = rnd(0, 1);   dut.hi_full   = rnd(0, 1);   dut.over  = rnd(0, 1);
    n_bits = $bits({dut.wake_r1, dut.rst_ref_n, dut.gate_ref, dut.busy, dut.cyc, dut.bit_idx,
                    dut.code, dut.done, dut.wake_d1, dut.rst_div_n, dut.gate_d1, dut.gate_d2,
                    dut.start, dut.lo, dut.hi, dut.hi_inc, dut.lo_full, dut.hi_full, dut.over});
  endtask

  // ------------------------------------------------------------------ checks
  wire en = (wake === 1'b1) && (rst_n === 1'b1);   // out of reset
  bit armed = 0;        // rst_n has been low
  bit held_ok = 0;      // in reset for at least T_IMM
  bit tracking = 0;     // out of reset since an armed release
  int edges;            // clk_ref rising edges after that release
  real t_rise = -1.0, t_last_pos = -1.0;
  bit on_edge;          // the release coincided with a clk_ref rising edge
  int first_chg;        // edge count of the first code change after the release
  bit done_seen;        // done has risen since the release

  task automatic check_held(input string when);
    n_held_chk++;
    if (code !== 4'b1000 || done !== 1'b0) fail($sformatf("%s: code=%b done=%b", when, code, done));
    if (dut.rst_ref_n !== 1'b0 || dut.rst_div_n !== 1'b0)
      fail($sformatf("%s: synchronisers not cleared: rst_ref_n=%b rst_div_n=%b", when, dut.rst_ref_n, dut.rst_div_n));
  endtask

  always @(negedge rst_n) if (rst_n === 1'b0) begin armed = 1; n_reset++; end

  // either input falling (rst_n out of X at power-up included); en's own fall would miss that
  always @(negedge rst_n or negedge wake) begin
    tracking = 0;
    held_ok = 0;
    #(T_IMM);
    if (!en && armed) begin
      held_ok = 1;
      check_held("1 fs after the reset fell");
    end
  end

  always @(posedge en) begin
    held_ok = 0;
    if (armed) begin
      tracking = 1;
      edges = 0;
      first_chg = -1;
      done_seen = 0;
      t_rise = $realtime;
      on_edge = ($realtime == t_last_pos);
    end
  end

  always @(code or done or clk_ref or clk_div) if (held_ok) check_held("in reset");

  always @(code or done or clk_ref or clk_div or wake or rst_n)
    if (armed && ^{code, done} === 1'bx) fail($sformatf("undefined output: code=%b done=%b", code, done));

  always @(posedge clk_ref) begin
    if ($realtime == t_rise) on_edge = 1;
    if (tracking && $realtime > t_rise) begin
      edges++;
      if (edges == 9 && first_chg < 0) fail("code still 1000 on the 9th clk_ref edge after the release");
      if (edges == 24 && done !== 1'b1) fail("done still low on the 24th clk_ref edge after the release");
    end
    t_last_pos = $realtime;
  end

  always @(code)
    if (tracking) begin
      if (done_seen) fail($sformatf("code changed to %b while done was high", code));
      else if (first_chg < 0) begin
        first_chg = edges;
        if (!(edges == 8 || (on_edge && edges == 7)))
          fail($sformatf("code first changed on clk_ref edge %0d after the release (8th due, 7th or 8th for a release on an edge; release on an edge: %0d)",
                         edges, on_edge));
      end
    end

  always @(posedge done)
    if (armed) begin
      if (!tracking) fail("done rose in reset");
      else if (!(edges == 23 || (on_edge && edges == 22)))
        fail($sformatf("done rose on clk_ref edge %0d after the release (23rd due, 22nd or 23rd for a release on an edge; release on an edge: %0d)",
                       edges, on_edge));
      else if (code !== expect_code[3:0])
        fail($sformatf("done with code %b, the search's is %b", code, expect_code[3:0]));
      else n_search++;
      done_seen = 1;
    end

  // ------------------------------------------------------------------ stimulus
  real ph_list[6] = '{0.0, 0.001, 19.999, 20.0, 20.001, 39.999};   // against clk_ref's rising edge
  real short_low[5] = '{0.001, 0.5, 7.0, 30.0, 39.999};

  function automatic real phase(input int k);
    return (k % 2 == 0) ? ph_list[(k / 2) % 6] : rnd(0, 39999) * 1.0e-3;
  endfunction

  task automatic release_rst();
    if (!en && held_ok) check_held("just before the release");
    rst_n = 1'b1;
  endtask

  real w;
  initial begin
    n_fail = 0; n_reset = 0; n_held_chk = 0; n_search = 0; finished = 0;
    s_f = F_MID / ((F_TOP / $sqrt(1.0 + k_c * POS) + F_TOP / $sqrt(1.0 + k_c * (POS + 1))) / 2.0);
    search_ref();
    if (expect_code != POS) $fatal(1, "band_cal_por_lane %0d: the search ends on %0d, not POS %0d", SEED, expect_code, POS);
    // power-up: WAKE high, rst_n X, every register at random
    wake = 1'b1;
    rst_n = 1'bx;
    randomise_state();
    if (n_bits != 33) $fatal(1, "band_cal_por_lane: %0d register bits set at random, 33 due", n_bits);
    #(rnd(1, 3000) * 1.0e-3);
    rst_n = 1'b0;                      // the power-on reset asserts
    repeat (rnd(1, 10)) @(posedge clk_ref);
    #(phase(SEED));
    release_rst();

    for (int k = 0; k < N_PULSE; k++) begin
      // out of reset: within one ref cycle, early or late in the search, or past done
      case (k % 4)
        0: #(rnd(1, 39999) * 1.0e-3);
        1: begin repeat (rnd(1, 12)) @(posedge clk_ref); #(phase(k)); end
        2: begin repeat (rnd(12, 23)) @(posedge clk_ref); #(phase(k)); end
        default: begin repeat (rnd(24, 40)) @(posedge clk_ref); #(phase(k)); end
      endcase
      // rst_n low: a short pulse exactly, or whole ref cycles and a phase
      w = (k % 7 < 5) ? short_low[k % 7] : rnd(1, 8) * T_REF + phase(k + 1);
      rst_n = 1'b0;
      if (k % 6 == 5) begin
        // WAKE drops inside the pulse and rises before (k % 12 == 5) or after rst_n
        #(w / 2);
        wake = 1'b0;
        if (k % 12 == 5) begin
          #(w / 4);
          wake = 1'b1;
          #(w / 4);
          release_rst();
        end else begin
          #(w / 2);
          rst_n = 1'b1;
          #(rnd(1, 60000) * 1.0e-3);
          if (held_ok) check_held("just before the release");
          wake = 1'b1;
        end
      end else begin
        #(w);
        release_rst();
      end
    end
    repeat (30) @(posedge clk_ref);    // a last whole search
    finished = 1;
  end
endmodule

module band_cal_reset_tb;
  localparam int N_LANE = 4;
  localparam int N_POR  = 4;
  localparam real WATCHDOG_NS = 1.0e6;   // simulated time; the lanes need ~63 us

  int nf[N_LANE], ns[N_LANE], na[N_LANE], nr[N_LANE];
  bit [N_LANE-1:0] fin;
  int pf[N_POR], pr[N_POR], ph[N_POR], ps[N_POR];
  bit [N_POR-1:0] pfin;

  band_cal_reset_lane #(.VARIANT(0), .SEED(20261223), .F_DIV(610.0e6)) l0 (nf[0], ns[0], na[0], nr[0], fin[0]);
  band_cal_reset_lane #(.VARIANT(1), .SEED(20261224), .F_DIV(560.0e6)) l1 (nf[1], ns[1], na[1], nr[1], fin[1]);
  band_cal_reset_lane #(.VARIANT(2), .SEED(20261225), .F_DIV(665.0e6)) l2 (nf[2], ns[2], na[2], nr[2], fin[2]);
  band_cal_reset_lane #(.VARIANT(3), .SEED(20261226), .F_DIV(750.0e6)) l3 (nf[3], ns[3], na[3], nr[3], fin[3]);

  // power-on lanes: the search ends on code POS (0110, 1011, 0001, 1110)
  band_cal_por_lane #(.SEED(20270101), .POS(6),  .T_REF_START(0.7))  p0 (pf[0], pr[0], ph[0], ps[0], pfin[0]);
  band_cal_por_lane #(.SEED(20270102), .POS(11), .T_REF_START(13.1)) p1 (pf[1], pr[1], ph[1], ps[1], pfin[1]);
  band_cal_por_lane #(.SEED(20270103), .POS(1),  .T_REF_START(2.9))  p2 (pf[2], pr[2], ph[2], ps[2], pfin[2]);
  band_cal_por_lane #(.SEED(20270104), .POS(14), .T_REF_START(31.7)) p3 (pf[3], pr[3], ph[3], ps[3], pfin[3]);

  initial begin
    int f, s, a, r;
    fork
      wait (&fin && &pfin);
      #(WATCHDOG_NS);
    join_any
    if (!(&fin && &pfin)) $fatal(1, "band_cal_reset_tb: lanes not finished after %0.0f ns", WATCHDOG_NS);
    f = 0; s = 0; a = 0; r = 0;
    for (int i = 0; i < N_LANE; i++) begin
      f += nf[i]; s += ns[i]; a += na[i]; r += nr[i];
    end
    $display("power_ups = %0d", N_LANE);
    $display("sleeps = %0d", s);
    $display("asleep_checks = %0d", a);
    $display("searches = %0d", r);
    a = 0; r = 0; s = 0;
    for (int i = 0; i < N_POR; i++) begin
      f += pf[i]; a += ph[i]; r += ps[i]; s += pr[i];
    end
    $display("por_power_ups = %0d", N_POR);
    $display("por_resets = %0d", s);
    $display("por_held_checks = %0d", a);
    $display("por_searches = %0d", r);
    $display("failures = %0d", f);
    $finish;
  end
endmodule

// band_cal_reset_tb: the reset test of pilot-wake's band-select logic (Icarus, `make -C logic
// reset`). WAKE low is an asynchronous reset of both clock domains, released through each
// domain's 2-flop synchroniser (DR-3); asleep, code = 1000 and done = 0.
//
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
// Prints failures = N, power_ups, sleeps, asleep_checks and searches (done on the 23rd edge).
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
  logic [3:0] code;
  logic done;

  band_cal dut (.clk_ref(clk_ref), .wake(wake), .clk_div(clk_div), .code(code), .done(done));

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

module band_cal_reset_tb;
  localparam int N_LANE = 4;
  localparam real WATCHDOG_NS = 1.0e6;   // simulated time; the lanes need ~63 us

  int nf[N_LANE], ns[N_LANE], na[N_LANE], nr[N_LANE];
  bit [N_LANE-1:0] fin;

  band_cal_reset_lane #(.VARIANT(0), .SEED(20261223), .F_DIV(610.0e6)) l0 (nf[0], ns[0], na[0], nr[0], fin[0]);
  band_cal_reset_lane #(.VARIANT(1), .SEED(20261224), .F_DIV(560.0e6)) l1 (nf[1], ns[1], na[1], nr[1], fin[1]);
  band_cal_reset_lane #(.VARIANT(2), .SEED(20261225), .F_DIV(665.0e6)) l2 (nf[2], ns[2], na[2], nr[2], fin[2]);
  band_cal_reset_lane #(.VARIANT(3), .SEED(20261226), .F_DIV(750.0e6)) l3 (nf[3], ns[3], na[3], nr[3], fin[3]);

  initial begin
    int f, s, a, r;
    fork
      wait (&fin);
      #(WATCHDOG_NS);
    join_any
    if (!(&fin)) $fatal(1, "band_cal_reset_tb: lanes not finished after %0.0f ns", WATCHDOG_NS);
    f = 0; s = 0; a = 0; r = 0;
    for (int i = 0; i < N_LANE; i++) begin
      f += nf[i]; s += ns[i]; a += na[i]; r += nr[i];
    end
    $display("power_ups = %0d", N_LANE);
    $display("sleeps = %0d", s);
    $display("asleep_checks = %0d", a);
    $display("searches = %0d", r);
    $display("failures = %0d", f);
    $finish;
  end
endmodule

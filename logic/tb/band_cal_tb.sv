// band_cal_tb: the fsm bench of pilot-wake's band-select logic (Icarus, `make -C logic tb`).
//
// A behavioural VCO closes the loop: f(code) = 1 / (2 pi sqrt(L (C0 + code Clsb))), L = 2 nH,
// Clsb = 69 fF (architecture, "Frequency plan"); clk_div is f/4. WAKE low stops clk_div
// T_DECAY after it falls (the tank dies; shorter sleeps leave it running: an inertial delay),
// frozen at a level that alternates between runs; WAKE high restarts it T_SU later at a random
// phase (fixed seed). Registers start X; WAKE starts X, then low.
//
// Parts:
//  1. sweep: C0 in steps of 4 fF (~2.4 MHz, a tenth of a count) over the whole band and a
//     little beyond, each at another WAKE phase against clk_ref. Each result must meet the
//     search's guarantee (DR-6; counts floor/ceil of f x 40 ns, a bit kept at >= 97):
//     f(code) > 2.400 GHz unless code 0, f(code + 1) < 2.425 GHz unless code 15, and lie
//     within +-60 MHz of 2.44 GHz where the band reaches it; the share of runs that chose the
//     nearest code and the worst error are printed.
//  2. DR-3: WAKE pulses of 1, 7, 30 and 39 ns (shorter than a ref period) at 20 phases of each
//     of the four gates (through the gate and its read cycle), at three frequencies. After
//     the last WAKE rise the search must finish with a code meeting the guarantee, done must
//     be low from the pulse until then, and never high with a code that fails it.
//  3. always: no X or Z on code or done after the first WAKE edge; asleep, code = 1000 and
//     done = 0; done within DONE_MAX_CYC ref cycles of the last WAKE rise (DR-8: <= 24).
// Prints "failures = N" and "wake_to_done_cycles = N" (the most clk_ref rising edges from a
// last WAKE rise to done rising, the done edge included).
`timescale 1ns / 1fs

module band_cal_tb;
  localparam real L_H      = 2.0e-9;
  localparam real CLSB_F   = 69.0e-15;
  localparam real F_TGT    = 2.44e9;
  localparam real F_KEEP   = 2.425e9;   // a count >= 97 is certain at or above
  localparam real F_REJ    = 2.400e9;   // a count >= 97 is impossible below
  localparam real TOL      = 1.0e6;     // Hz, for edge timing and the code-change settle
  localparam real T_REF    = 40.0;      // ns
  localparam real T_SU     = 30.0;      // ns, start-up after WAKE rises
  localparam real T_DECAY  = 3.0;       // ns, clk_div stops this long after WAKE falls
  localparam int  DONE_MAX_CYC = 24;    // DR-8

  logic clk_ref = 1'b0, clk_div = 1'b0, wake;   // wake starts X
  logic [3:0] code;
  logic done;

  band_cal dut (.clk_ref(clk_ref), .wake(wake), .clk_div(clk_div), .code(code), .done(done));

  always #(T_REF / 2) clk_ref = ~clk_ref;

  // ------------------------------------------------------------------ VCO model
  real c0 = 1.8e-12;       // fixed tank capacitance of the run
  logic stop_lvl = 1'b0;   // level clk_div freezes at asleep
  wire #(T_SU, T_DECAY) run_w = wake;   // inertial: short sleeps and short wakes filtered

  function automatic real f_of(input int c);
    return 1.0 / (2.0 * 3.141592653589793 * $sqrt(L_H * (c0 + c * CLSB_F)));
  endfunction

  integer seed = 20261222;                  // fixed seed ($random with a seed variable)
  function automatic int rnd(input int lo, input int hi);
    return lo + ($unsigned($random(seed)) % (hi - lo + 1));
  endfunction

  real hp;
  initial begin
    forever begin
      if (run_w !== 1'b1) begin
        clk_div = stop_lvl;
        @(posedge run_w);
        #(rnd(0, 1600) * 1.0e-3);   // random start phase, 0 to 1.6 ns
      end
      hp = (^code === 1'bx) ? 0.8 : 2.0 / f_of(code) * 1.0e9;   // half period of f/4, ns
      #(hp);
      if (run_w === 1'b1) clk_div = ~clk_div;
    end
  end

  // ------------------------------------------------------------------ checks
  int failures = 0;
  int max_cyc = 0;
  real max_ns = 0.0;
  bit seen_wake_edge = 0;
  bit in_search = 0;        // done must be low (between the last WAKE rise and done)
  int ref_edges = 0;        // clk_ref rising edges since the last WAKE rise

  task automatic fail(input string msg);
    failures++;
    if (failures <= 20) $display("FAIL t=%0.3f ns: %s", $realtime, msg);
  endtask

  function automatic bit code_ok(input int c);
    bit lo_ok, hi_ok;
    lo_ok = (c == 0) || (f_of(c) > F_REJ - TOL);
    hi_ok = (c == 15) || (f_of(c + 1) < F_KEEP + TOL);
    return lo_ok && hi_ok;
  endfunction

  always @(wake) if (wake === 1'b0 || wake === 1'b1) begin
    if ($realtime > 0 && wake === 1'b1) seen_wake_edge = 1;
    if (wake === 1'b0) seen_wake_edge = seen_wake_edge | ($realtime > 5);
  end

  // X/Z after the first WAKE edge (any change, and at each ref edge)
  always @(code or done or posedge clk_ref)
    if (seen_wake_edge && ^{code, done} === 1'bx)
      fail($sformatf("code/done undefined: code=%b done=%b", code, done));

  // asleep: code 1000, done 0 (checked at each ref edge while WAKE is low)
  always @(posedge clk_ref)
    if (wake === 1'b0 && seen_wake_edge && (code !== 4'b1000 || done !== 1'b0))
      fail($sformatf("asleep with code=%b done=%b", code, done));

  always @(posedge clk_ref) ref_edges++;
  always @(posedge wake) ref_edges = 0;

  // done: only after a whole search, with a good code, on time
  always @(posedge done) begin
    if (!in_search) fail("done rose outside a search");
    if (!code_ok(code)) fail($sformatf("done with code %0d: f = %0.1f MHz, f(code+1) = %0.1f MHz",
                                       code, f_of(code) / 1e6, f_of(code + 1) / 1e6));
    if (ref_edges > max_cyc) max_cyc = ref_edges;
    if (ref_edges > DONE_MAX_CYC) fail($sformatf("done after %0d ref cycles", ref_edges));
  end
  logic done_d = 1'b0;                     // done 10 fs later: high before this time step
  always @(done) done_d <= #(0.00001) done;
  always @(code) if (done_d === 1'b1 && wake === 1'b1)
    fail($sformatf("code changed to %b after done rose", code));

  // ------------------------------------------------------------------ runs
  real ph_c0[3] = '{1.45e-12, 1.80e-12, 2.06e-12};
  real widths[4] = '{1.0, 7.0, 30.0, 39.0};

  real t_w;
  int res_code;
  real res_ns;

  // sleep, wake at a phase against clk_ref, optional pulse (gate g, offset off, width w),
  // wait for done; returns the code (-1 if done never rose)
  task automatic run_cal(input real phase, input int g, input real off, input real w,
                         output int c, output real ns);
    real t_end;
    wake = 1'b0;
    in_search = 0;
    #200;                                    // asleep: the tank dies, clk_div stops
    stop_lvl = ~stop_lvl;                    // next sleep freezes clk_div at the other level
    @(posedge clk_ref); #(phase);
    if (code !== 4'b1000 || done !== 1'b0) fail("not code 1000, done 0 before wake");
    wake = 1'b1; t_w = $realtime; in_search = 1;
    if (g >= 0) begin
      repeat (g + 1) @(posedge dut.gate_ref);
      #(off);
      wake = 1'b0; in_search = 0;
      #(w);
      if (code !== 4'b1000 || done !== 1'b0) fail("pulse: not reset asleep");
      wake = 1'b1; t_w = $realtime; in_search = 1;
    end
    t_end = $realtime + 1500.0;
    c = -1; ns = 0;
    fork
      begin wait (done === 1'b1); end
      begin #1500; end
    join_any
    disable fork;
    if (done === 1'b1) begin
      c = code; ns = $realtime - t_w;
      if (ns > max_ns) max_ns = ns;
    end else fail($sformatf("no done within 1500 ns (c0 = %0.1f fF)", c0 * 1e15));
    #0.001 in_search = 0;                    // after the done checks of this time step
    #(rnd(0, 400) * 0.1);         // done stays while awake
    if (done !== 1'b1 || (c >= 0 && code !== c)) fail("done/code not held while awake");
  endtask

  initial begin
    int n, nbest, c, cbest, nin;
    real e, emax, ebest, ph, ns;
    #3 wake = 1'b0;                          // power-up: registers X, then asleep

    // 1. frequency sweep, finer than one count
    n = 0; nbest = 0; nin = 0; emax = 0.0;
    for (c0 = 1.04e-12; c0 <= 2.20e-12; c0 += 4.0e-15) begin
      ph = (n * 7.3) - $floor(n * 7.3 / T_REF) * T_REF;   // WAKE phase against clk_ref
      run_cal(ph, -1, 0.0, 0.0, c, ns);
      n++;
      if (c < 0) continue;
      cbest = 0;
      for (int k = 1; k < 16; k++)
        if ($abs(f_of(k) - F_TGT) < $abs(f_of(cbest) - F_TGT)) cbest = k;
      if (c == cbest) nbest++;
      e = f_of(c) - F_TGT;
      if (f_of(0) >= F_TGT && f_of(15) <= F_TGT) begin   // the band reaches 2.44 GHz
        nin++;
        if ($abs(e) > $abs(emax)) emax = e;
        if ($abs(e) > 60e6) fail($sformatf("error %0.1f MHz at c0 = %0.1f fF", e / 1e6, c0 * 1e15));
      end
    end
    $display("sweep: %0d runs (%0d with 2.44 GHz in band), nearest code chosen in %0d, worst error %0.1f MHz",
             n, nin, nbest, emax / 1e6);

    // 2. DR-3: WAKE pulses shorter than a ref period at each phase of each gate
    n = 0;
    foreach (ph_c0[i]) begin
      c0 = ph_c0[i];
      for (int g = 0; g < 4; g++)
        for (int p = 0; p < 20; p++)
          foreach (widths[j]) begin
            run_cal((n * 3.1) - $floor(n * 3.1 / T_REF) * T_REF, g, p * 10.0 + 3.7, widths[j], c, ns);
            n++;
          end
    end
    $display("wake pulses: %0d runs (4 gates x 20 phases x 4 widths x %0d frequencies)", n, $size(ph_c0));

    $display("wake_to_done_ns_max = %0.3f", max_ns);
    $display("wake_to_done_cycles = %0d", max_cyc);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

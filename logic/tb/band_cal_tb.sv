// band_cal_tb: the fsm bench of pilot-wake's band-select logic (Icarus, `make -C logic tb`).
//
// A behavioural VCO closes the loop. Its frequency per code is the Verilog-A model's table,
// model/freq_table.txt (path from +freq_table=, the Makefile's FREQ_TABLE): lines starting
// with '#' are comments, each data line is "CORNER CODE F0 F1 F2 F3 F4", CORNER tt, ss_cold,
// ss_hot, ff_hot in that order, 16 lines each with codes 0..15, F0..F4 in MHz at VTUNE = 0,
// 0.25, 0.5, 0.75 and 1.0 x VDD. The bench uses F2 (mid-scale VTUNE): f(code) = s x F2, with
// s a scale factor of the run (1 for a corner's own table). A file that cannot be opened, a
// line that does not parse, a corner or code out of order, a figure that is not a frequency
// in MHz, fewer or more than 64 data lines, or an F2 that does not fall with the code (the
// search assumes it does) counts as a failure, and the bench then runs nothing else.
// clk_div is f/4. WAKE low stops clk_div T_DECAY after it falls (the tank dies; shorter
// sleeps leave it running: an inertial delay), frozen at a level that alternates between
// runs; WAKE high restarts it T_SU later at a random phase (fixed seed). Registers start X;
// WAKE starts X, then low; rst_n (the power-on reset, RV-9) starts X, is low from 1 to 50 ns
// and high after it (the reset test covers rst_n itself).
//
// Parts:
//  1. sweep: tt's table scaled by s, stepped by (1 + 2.4 MHz / 2.44 GHz) (a tenth of a
//     count at the target) from code 0 at 5% under 2.44 GHz to code 15 at 5% over it, each
//     run at another WAKE phase against clk_ref; then each corner's table unscaled at 8 WAKE
//     phases. Each result must meet the search's guarantee (DR-6; counts floor/ceil of
//     f x 40 ns, a bit kept at >= 97): f(code) > 2.400 GHz unless code 0, f(code + 1) <
//     2.425 GHz unless code 15, and lie within +-60 MHz of 2.44 GHz where the band reaches
//     it; the share of runs that chose the nearest code and the worst error are printed.
// 1b. over range: tt's table scaled to put code 15 at 3.25 and 3.6 GHz (counts of 130 to 144
//     over a gate), 4 WAKE phases each: the saturating count (127 keeps the bit) must end the
//     search on code 15; a counter that wraps would read a small count and end on code 0.
//  2. DR-3: WAKE pulses of 1, 7, 30 and 39 ns (shorter than a ref period) at 20 phases of each
//     of the four gates (through the gate and its read cycle), at three frequencies (tt's
//     table scaled to put 2.44 GHz at codes 9.8, 4.7 and 1.0). After the last WAKE rise the
//     search must finish with a code meeting the guarantee, done must be low from the pulse
//     until then, and never high with a code that fails it.
//  3. always: no X or Z on code or done after the first WAKE edge; asleep, code = 1000 and
//     done = 0; done within DONE_MAX_CYC ref cycles of the last WAKE rise (DR-8: <= 24).
// Prints "failures = N" and "wake_to_done_cycles = N" (the most clk_ref rising edges from a
// last WAKE rise to done rising, the done edge included).
`timescale 1ns / 1fs

module band_cal_tb;
  localparam real F_TGT    = 2.44e9;
  localparam real F_KEEP   = 2.425e9;   // a count >= 97 is certain at or above
  localparam real F_REJ    = 2.400e9;   // a count >= 97 is impossible below
  localparam real TOL      = 1.0e6;     // Hz, for edge timing and the code-change settle
  localparam real T_REF    = 40.0;      // ns
  localparam real T_SU     = 30.0;      // ns, start-up after WAKE rises
  localparam real T_DECAY  = 3.0;       // ns, clk_div stops this long after WAKE falls
  localparam int  DONE_MAX_CYC = 24;    // DR-8
  localparam real F_STEP   = 2.4e6;     // Hz, sweep step at the target: a tenth of a count
  localparam real F_MIN_MHZ = 1000.0;   // a table figure outside 1-10 GHz is not in MHz
  localparam real F_MAX_MHZ = 10000.0;

  logic clk_ref = 1'b0, clk_div = 1'b0, wake, rst_n;   // wake and rst_n start X
  logic [3:0] code;
  logic done;

  band_cal dut (.clk_ref(clk_ref), .wake(wake), .rst_n(rst_n), .clk_div(clk_div), .code(code), .done(done));

  initial begin                              // power-on reset: low from 1 ns, released at 50 ns
    #1 rst_n = 1'b0;
    #49 rst_n = 1'b1;
  end

  always #(T_REF / 2) clk_ref = ~clk_ref;

  // ------------------------------------------------------------------ VCO model
  localparam int N_CORNER = 4;
  string corner_name[N_CORNER] = '{"tt", "ss_cold", "ss_hot", "ff_hot"};
  real f_tab[N_CORNER][16];  // F2 of the table, Hz
  int corner = 0;            // table of the run
  real scale = 1.0;          // and its scale factor
  logic stop_lvl = 1'b0;     // level clk_div freezes at asleep
  wire #(T_SU, T_DECAY) run_w = wake;   // inertial: short sleeps and short wakes filtered

  function automatic real f_of(input int c);
    if (c < 0 || c > 15) return 0.0;
    return scale * f_tab[corner][c];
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
      // half period of f/4, ns (f_of written out: a function call here doubles the run time)
      hp = (^code === 1'bx) ? 0.8 : 2.0e9 / (scale * f_tab[corner][code]);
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

  // ------------------------------------------------------------------ frequency table
  // Reads the table into f_tab (F2, Hz); every fault in the file is a failure and clears ok.
  task automatic load_table(input string path, output bit ok);
    int fd, r, cd, n_line, n_data, k, ci;
    string line, cn, extra;
    real f[5];
    ok = 1;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail($sformatf("frequency table %s: cannot be opened", path));
      ok = 0;
      return;
    end
    n_line = 0;
    n_data = 0;
    while ($fgets(line, fd) > 0) begin
      n_line++;
      k = 0;
      while (k < line.len() && (line[k] == " " || line[k] == "\t" || line[k] == "\r" || line[k] == "\n"))
        k++;
      if (k == line.len() || line[k] == "#") continue;   // blank or comment
      r = $sscanf(line, "%s %d %f %f %f %f %f %s", cn, cd, f[0], f[1], f[2], f[3], f[4], extra);
      if (r != 7) begin
        fail($sformatf("frequency table %s line %0d: not CORNER CODE F0 F1 F2 F3 F4", path, n_line));
        ok = 0;
        continue;
      end
      if (n_data >= N_CORNER * 16) begin
        fail($sformatf("frequency table %s line %0d: more than %0d data lines", path, n_line, N_CORNER * 16));
        ok = 0;
        continue;
      end
      ci = n_data / 16;
      if (cn != corner_name[ci] || cd != n_data % 16) begin
        fail($sformatf("frequency table %s line %0d: %s %0d where %s %0d is due",
                       path, n_line, cn, cd, corner_name[ci], n_data % 16));
        ok = 0;
      end
      for (int j = 0; j < 5; j++)
        if (!(f[j] > F_MIN_MHZ && f[j] < F_MAX_MHZ)) begin
          fail($sformatf("frequency table %s line %0d: F%0d %g is not a frequency in MHz", path, n_line, j, f[j]));
          ok = 0;
        end
      f_tab[ci][n_data % 16] = f[2] * 1.0e6;
      n_data++;
    end
    $fclose(fd);
    if (n_data != N_CORNER * 16) begin
      fail($sformatf("frequency table %s: %0d data lines, %0d due", path, n_data, N_CORNER * 16));
      ok = 0;
    end
    if (!ok) return;
    for (int i = 0; i < N_CORNER; i++)
      for (int c = 1; c < 16; c++)
        if (!(f_tab[i][c] < f_tab[i][c - 1])) begin
          fail($sformatf("frequency table %s: %s F2 does not fall from code %0d to %0d (%0.3f, %0.3f MHz)",
                         path, corner_name[i], c - 1, c, f_tab[i][c - 1] / 1e6, f_tab[i][c] / 1e6));
          ok = 0;
        end
  endtask

  // the frequency at a fractional code position of tt's table (linear between codes)
  function automatic real f_pos_tt(input real p);
    int k;
    real a;
    k = $rtoi($floor(p));
    if (k >= 15) return f_tab[0][15];
    a = p - k;
    return (1.0 - a) * f_tab[0][k] + a * f_tab[0][k + 1];
  endfunction

  // ------------------------------------------------------------------ runs
  real ph_pos[3] = '{9.8, 4.7, 1.0};   // part 2: 2.44 GHz at these code positions of tt's table
  real widths[4] = '{1.0, 7.0, 30.0, 39.0};

  real t_w;
  bit got_gate;

  // sleep, wake at a phase against clk_ref, optional pulse (gate g, offset off, width w),
  // wait for done; returns the code (-1 if done never rose)
  task automatic run_cal(input real phase, input int g, input real off, input real w,
                         output int c, output real ns);
    wake = 1'b0;
    in_search = 0;
    #200;                                    // asleep: the tank dies, clk_div stops
    stop_lvl = ~stop_lvl;                    // next sleep freezes clk_div at the other level
    @(posedge clk_ref); #(phase);
    if (code !== 4'b1000 || done !== 1'b0) fail("not code 1000, done 0 before wake");
    wake = 1'b1; t_w = $realtime; in_search = 1;
    if (g >= 0) begin
      got_gate = 0;
      fork
        begin repeat (g + 1) @(posedge dut.gate_ref); got_gate = 1; end
        begin #1500; end                     // a limit, so that no run waits for ever
      join_any
      disable fork;
      if (!got_gate) fail($sformatf("gate %0d not opened within 1500 ns of WAKE", g));
      else begin
        #(off);
        wake = 1'b0; in_search = 0;
        #(w);
        if (code !== 4'b1000 || done !== 1'b0) fail("pulse: not reset asleep");
        wake = 1'b1; t_w = $realtime; in_search = 1;
      end
    end
    c = -1; ns = 0;
    fork
      begin wait (done === 1'b1); end
      begin #1500; end
    join_any
    disable fork;
    if (done === 1'b1) begin
      c = code; ns = $realtime - t_w;
      if (ns > max_ns) max_ns = ns;
    end else fail($sformatf("no done within 1500 ns (%s table x %0.5f)", corner_name[corner], scale));
    #0.001 in_search = 0;                    // after the done checks of this time step
    #(rnd(0, 400) * 0.1);         // done stays while awake
    if (done !== 1'b1 || (c >= 0 && code !== c)) fail("done/code not held while awake");
  endtask

  // judges a finished run against the target: nearest code, error within +-60 MHz where the
  // band reaches 2.44 GHz (the guarantee itself is checked when done rises)
  int n_runs, n_best, n_in;
  real e_max;
  task automatic judge(input int c);
    int cbest;
    real e;
    n_runs++;
    if (c < 0) return;
    cbest = 0;
    for (int k = 1; k < 16; k++)
      if ($abs(f_of(k) - F_TGT) < $abs(f_of(cbest) - F_TGT)) cbest = k;
    if (c == cbest) n_best++;
    e = f_of(c) - F_TGT;
    if (f_of(0) >= F_TGT && f_of(15) <= F_TGT) begin   // the band reaches 2.44 GHz
      n_in++;
      if ($abs(e) > $abs(e_max)) e_max = e;
      if ($abs(e) > 60e6)
        fail($sformatf("error %0.1f MHz with code %0d (%s table x %0.5f)", e / 1e6, c, corner_name[corner], scale));
    end
  endtask

  real f_over[2] = '{3.25e9, 3.6e9};   // Hz, code 15 of part 1b

  initial begin
    int n, c;
    real ph, ns, s_lo, s_hi;
    string path;
    bit ok;
    #3 wake = 1'b0;                          // power-up: registers X, then asleep

    if (!$value$plusargs("freq_table=%s", path)) begin
      fail("no frequency table: +freq_table=PATH not given");
      ok = 0;
    end else load_table(path, ok);
    if (!ok) begin
      $display("failures = %0d", failures);
      $finish;
    end

    // 1. the band swept across 2.44 GHz, finer than one count: tt's table scaled
    corner = 0;
    n_runs = 0; n_best = 0; n_in = 0; e_max = 0.0;
    s_lo = 0.95 * F_TGT / f_tab[0][0];
    s_hi = 1.05 * F_TGT / f_tab[0][15];
    n = 0;
    for (scale = s_lo; scale <= s_hi; scale = scale * (1.0 + F_STEP / F_TGT)) begin
      ph = (n * 7.3) - $floor(n * 7.3 / T_REF) * T_REF;   // WAKE phase against clk_ref
      run_cal(ph, -1, 0.0, 0.0, c, ns);
      judge(c);
      n++;
    end
    $display("sweep: %0d runs, tt table x %0.4f to %0.4f (%0d with 2.44 GHz in band), nearest code chosen in %0d, worst error %0.1f MHz",
             n_runs, s_lo, s_hi, n_in, n_best, e_max / 1e6);

    // each corner's own table
    scale = 1.0;
    for (int i = 0; i < N_CORNER; i++) begin
      corner = i;
      n_runs = 0; n_best = 0; n_in = 0; e_max = 0.0;
      for (int p = 0; p < 8; p++) begin
        run_cal(p * 5.3 + 0.9, -1, 0.0, 0.0, c, ns);
        judge(c);
      end
      $display("corner %s: code 0 %0.1f MHz, code 15 %0.1f MHz; %0d runs, last code %0d at %0.1f MHz, nearest code in %0d, worst error %0.1f MHz",
               corner_name[i], f_of(0) / 1e6, f_of(15) / 1e6, n_runs, c, f_of(c) / 1e6, n_best, e_max / 1e6);
    end

    // 1b. the VCO above the counter's range (the 7-bit count saturates, never wraps): tt's
    // table scaled so that code 15 runs at 3.25 and 3.6 GHz, counts of 130 to 144 over a
    // gate; a count of 127 keeps every bit, so the search must end on code 15
    corner = 0;
    n_runs = 0; n_best = 0; n_in = 0; e_max = 0.0;
    foreach (f_over[i]) begin
      scale = f_over[i] / f_tab[0][15];
      for (int p = 0; p < 4; p++) begin
        run_cal(p * 9.7 + 2.3, -1, 0.0, 0.0, c, ns);
        if (c != 15) fail($sformatf("code %0d, not 15, with code 15 at %0.1f MHz (over the counter's range)",
                                    c, f_of(15) / 1e6));
        n_runs++;
      end
    end
    $display("over range: %0d runs with code 15 at %0.0f and %0.0f MHz", n_runs, f_over[0] / 1e6, f_over[1] / 1e6);

    // 2. DR-3: WAKE pulses shorter than a ref period at each phase of each gate
    corner = 0;
    n = 0;
    foreach (ph_pos[i]) begin
      scale = F_TGT / f_pos_tt(ph_pos[i]);
      for (int g = 0; g < 4; g++)
        for (int p = 0; p < 20; p++)
          foreach (widths[j]) begin
            run_cal((n * 3.1) - $floor(n * 3.1 / T_REF) * T_REF, g, p * 10.0 + 3.7, widths[j], c, ns);
            n++;
          end
    end
    $display("wake pulses: %0d runs (4 gates x 20 phases x 4 widths x %0d frequencies)", n, $size(ph_pos));

    $display("wake_to_done_ns_max = %0.3f", max_ns);
    $display("wake_to_done_cycles = %0d", max_cyc);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

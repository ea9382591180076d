// tb_wc_seq: self-checking Icarus bench of wc_seq around the behavioural macro model wc_analog.
//
// One sequencer and one model a case (a die, a macro fault or a short T_MAX), on one clock and one
// reset. It counts the checks made, the failures (checks and the protocol monitors), and unknown
// outputs: the clock edges, from the first assertion of reset on, at which a sequencer has an
// output at x or z, summed over the sequencers. Two more models, with the view's own default times and
// driven directly, are held to its documented release-to-OUT-low times, T_COLLAPSE and T_LATE.
// Its last line is the summary that benches/seq.py reads:
//   seq_tb summary: checks=N failures=N unknown_outputs=N
// Past MAX_CYCLES clock cycles it stops with $fatal and no summary.
`timescale 1ns / 1ps

module tb_wc_seq;

  // wc_seq's default counts (checked against the instances)
  localparam int T_PU = 100, T_F = 25, T_W = 400, T_S = 25, T_MAX = 2000;
  localparam realtime CLK = 20ns;                            // 50 MHz
  localparam int TRY = 1 + T_F + T_W + T_S;                  // cycles a try takes
  localparam int ONE_PASS = T_PU + 2 * TRY;                  // busy cycles, one try a range
  localparam realtime T_UNSETTLED = (T_W + T_S / 2.0) * CLK; // a collapse between the two samples
  localparam int MAX_CYCLES = 40000;

  // Cases: fast, typical and slow dies; INCONS reads bit_ST 1 with bit_TF 0; NOFORCE has a dead
  // forcer; LATE_ONCE is a fast die whose first release collapses between the two samples; LATE_TF
  // and LATE_ST collapse so in both tries of that range; TMO_TF and TMO_ST have a short T_MAX.
  localparam int FAST = 0, TYP = 1, SLOW = 2, INCONS = 3, NOFORCE = 4, LATE_ONCE = 5, LATE_TF = 6,
                 LATE_ST = 7, TMO_TF = 8, TMO_ST = 9, N = 10;
  localparam int TMAX_TF = 300;                    // ends in range TF's first wait
  localparam int TMAX_ST = T_PU + TRY + 200;       // ends in range ST's first wait

  function automatic bit slow_st_of(input int c);
    return c == SLOW || c == INCONS;
  endfunction
  function automatic bit slow_tf_of(input int c);
    return c == TYP || c == SLOW || c == LATE_ST || c == TMO_ST;
  endfunction
  function automatic int n_late_of(input int c);
    return (c == LATE_ONCE) ? 1 : (c == LATE_TF || c == LATE_ST) ? 2 : 0;
  endfunction

  logic clk = 1'b0, rst_n = 1'b1, reset_seen = 1'b0;
  logic [N-1:0] start = '0;
  logic [N-1:0] out, pd, hold, forcep, rng, valid, invalid, busy;
  logic [1:0] code[N];

  always #(CLK / 2) clk = ~clk;

  // counts
  int n_checks = 0, n_fail = 0, n_unknown = 0, cyc = 0;
  string trace[N];          // the range of each force pulse of the last measurement: T or S
  int n_starts[N];          // accepted starts (rises of busy)
  int busy_len[N];          // busy cycles of the last measurement

  task automatic fail(input string what);
    n_fail++;
    $display("FAIL at %0t: %s", $time, what);
  endtask

  task automatic check(input bit cond, input string what);
    n_checks++;
    if (!cond) fail(what);
  endtask

  // ---- the cases
  for (genvar i = 0; i < N; i++) begin : g
    if (i == TMO_TF || i == TMO_ST) begin : s
      wc_seq #(.T_MAX(i == TMO_TF ? TMAX_TF : TMAX_ST)) u_seq (
          .clk, .rst_n, .start(start[i]), .out(out[i]), .pd(pd[i]), .hold(hold[i]),
          .forcep(forcep[i]), .range(rng[i]), .code(code[i]), .valid(valid[i]),
          .invalid(invalid[i]), .busy(busy[i]));
    end else begin : s
      wc_seq u_seq (
          .clk, .rst_n, .start(start[i]), .out(out[i]), .pd(pd[i]), .hold(hold[i]),
          .forcep(forcep[i]), .range(rng[i]), .code(code[i]), .valid(valid[i]),
          .invalid(invalid[i]), .busy(busy[i]));
    end
    wc_analog #(
        .SLOW_ST(slow_st_of(i)), .SLOW_TF(slow_tf_of(i)), .FORCE_FAILS(i == NOFORCE),
        .N_LATE(n_late_of(i)), .T_LATE(T_UNSETTLED)
    ) u_ana (
        .OUT(out[i]), .PD(pd[i]), .HOLD(hold[i]), .FORCE(forcep[i]), .RANGE(rng[i]));

    // protocol monitor, on the sequencer's own edges
    logic pd_q = 1'b1, hold_q = 1'b1, force_q = 1'b0, rng_q = 1'b0, busy_q = 1'b0;
    int t_pd = 0, hi = 0, run = 0;
    always @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        hi = 0; run = 0;
      end else begin
        if (forcep[i] && (pd[i] || hold[i])) fail($sformatf("case %0d: force with pd or hold", i));
        if (!busy[i] && (!pd[i] || !hold[i] || forcep[i]))
          fail($sformatf("case %0d: idle but not powered down and held", i));
        if (pd_q && !pd[i]) t_pd = cyc;
        if (hold_q && !hold[i] && cyc - t_pd != T_PU)
          fail($sformatf("case %0d: hold fell %0d cycles after pd, not T_PU", i, cyc - t_pd));
        if (forcep[i] && !force_q) trace[i] = {trace[i], rng[i] ? "S" : "T"};
        if (forcep[i] && force_q && rng[i] != rng_q)
          fail($sformatf("case %0d: range changed while forced", i));
        if (forcep[i]) hi++;
        else if (hi != 0) begin
          if (hi != T_F) fail($sformatf("case %0d: force lasted %0d cycles, not T_F", i, hi));
          hi = 0;
        end
        if (busy[i] && !busy_q) n_starts[i]++;
        if (busy[i]) run++;
        else if (run != 0) begin busy_len[i] = run; run = 0; end
      end
      pd_q = pd[i]; hold_q = hold[i]; force_q = forcep[i]; rng_q = rng[i]; busy_q = busy[i];
    end

    // reset test: no unknown output at any clock edge once reset has been asserted (a reduction
    // xor, since $isunknown of a two-bit concatenation reads 1 in Icarus 13)
    wire [8:0] outs = {pd[i], hold[i], forcep[i], rng[i], code[i], valid[i], invalid[i], busy[i]};
    always @(clk)
      if (reset_seen && (^outs === 1'bx)) begin
        n_unknown++;
        if (n_unknown <= 10) $display("UNKNOWN at %0t: case %0d outputs %b", $time, i, outs);
      end
  end

  always @(posedge clk) begin
    cyc++;
    if (cyc > MAX_CYCLES) $fatal(1, "seq_tb: cycle limit %0d reached, no summary", MAX_CYCLES);
  end

  // ---- the view's own collapse times (wc_analog's defaults, no override)
  localparam realtime DOC_T_COLLAPSE = 3.30us, DOC_T_LATE = 8.25us;  // the view's parameter table
  localparam realtime T_TOL = 1ns;
  logic v_pd = 1'b1, v_hold = 1'b1, v_force = 1'b0, v_rng = 1'b1;  // range ST, SLOW_ST 0: collapses
  logic [1:0] v_out;
  realtime t_fall[2];
  bit view_done = 1'b0;
  wc_analog u_view0 (.OUT(v_out[0]), .PD(v_pd), .HOLD(v_hold), .FORCE(v_force), .RANGE(v_rng));
  wc_analog #(.N_LATE(1)) u_view1 (
      .OUT(v_out[1]), .PD(v_pd), .HOLD(v_hold), .FORCE(v_force), .RANGE(v_rng));
  always @(negedge v_out[0]) t_fall[0] = $realtime;
  always @(negedge v_out[1]) t_fall[1] = $realtime;

  task automatic check_fall(input int k, input realtime t_rel, input realtime t_doc, input string what);
    check(t_fall[k] - t_rel >= t_doc - T_TOL && t_fall[k] - t_rel <= t_doc + T_TOL,
          $sformatf("view's defaults, %s: release to OUT low %.3f us, documented %.3f us", what,
                    (t_fall[k] - t_rel) / 1us, t_doc / 1us));
  endtask

  // two releases: N_LATE 1 takes T_LATE at its first collapse only
  initial begin : view
    realtime t_rel;
    #1us v_pd = 1'b0;
    #1us v_hold = 1'b0;
    for (int r = 0; r < 2; r++) begin
      #1us v_force = 1'b1;
      #500ns check(v_out === 2'b11, $sformatf("view's defaults: OUT high while forced (%b)", v_out));
      t_fall[0] = -1.0;
      t_fall[1] = -1.0;
      v_force = 1'b0;
      t_rel = $realtime;
      #12us;
      check_fall(0, t_rel, DOC_T_COLLAPSE, $sformatf("N_LATE 0, release %0d", r + 1));
      check_fall(1, t_rel, r == 0 ? DOC_T_LATE : DOC_T_COLLAPSE,
                 $sformatf("N_LATE 1, release %0d", r + 1));
    end
    view_done = 1'b1;
  end

  // ---- stimulus and checks
  task automatic pulse_start(input int c, input int cycles);
    @(negedge clk) start[c] = 1'b1;
    repeat (cycles) @(negedge clk);
    start[c] = 1'b0;
  endtask

  task automatic wait_busy(input int c, input bit level, input int limit);
    int n = 0;
    while (busy[c] !== level && n < limit) begin @(negedge clk); n++; end
    check(busy[c] === level, $sformatf("case %0d: busy %b within %0d cycles", c, level, limit));
  endtask

  // one measurement of case c, from a start pulse to its end
  task automatic measure(input int c);
    trace[c] = "";
    pulse_start(c, 4);
    wait_busy(c, 1'b1, 20);
    check(!valid[c] && !invalid[c] && code[c] == 2'd0,
          $sformatf("case %0d: an accepted start clears code, valid and invalid", c));
    wait_busy(c, 1'b0, 3 * T_MAX);
    repeat (2) @(negedge clk);
  endtask

  // the last measurement of case c: code (-1: invalid), busy cycles, ranges of its force pulses
  task automatic expect_result(input int c, input int exp_code, input int cycles,
                               input string tries, input string what);
    if (exp_code >= 0)
      check(valid[c] && !invalid[c] && code[c] == exp_code[1:0],
            $sformatf("%s: valid code %0d (valid %b invalid %b code %0d)", what, exp_code, valid[c],
                      invalid[c], code[c]));
    else
      check(invalid[c] && !valid[c] && code[c] == 2'd0,
            $sformatf("%s: invalid (valid %b invalid %b code %0d)", what, valid[c], invalid[c],
                      code[c]));
    check(busy_len[c] == cycles,
          $sformatf("%s: %0d busy cycles, expected %0d", what, busy_len[c], cycles));
    check(trace[c] == tries, $sformatf("%s: tries %s, expected %s", what, trace[c], tries));
    check(!busy[c] && pd[c] && hold[c] && !forcep[c] && !rng[c] && !out[c],
          $sformatf("%s: powered down and held at the end", what));
  endtask

  // every sequencer in its reset state and every OUT low
  task automatic check_reset(input string what);
    for (int c = 0; c < N; c++)
      check(pd[c] === 1'b1 && hold[c] === 1'b1 && forcep[c] === 1'b0 && rng[c] === 1'b0 &&
            code[c] === 2'd0 && valid[c] === 1'b0 && invalid[c] === 1'b0 && busy[c] === 1'b0 &&
            out[c] === 1'b0, $sformatf("%s: case %0d powered down", what, c));
  endtask

  // reset case c mid-measurement, k cycles after its busy rose, once phase ph is seen reached
  localparam int PH_PU = 0, PH_FORCE_TF = 1, PH_WAIT_TF = 2, PH_SAMPLES_ST = 3;
  task automatic reset_mid(input int c, input int k, input int ph, input string phase);
    trace[c] = "";
    pulse_start(c, 2);
    wait_busy(c, 1'b1, 20);
    repeat (k) @(negedge clk);
    case (ph)
      PH_PU:         check(busy[c] && hold[c] && !forcep[c], {"reached ", phase});
      PH_FORCE_TF:   check(forcep[c] && !rng[c], {"reached ", phase});
      PH_WAIT_TF:    check(!forcep[c] && !rng[c] && !hold[c] && out[c], {"reached ", phase, ", OUT high"});
      PH_SAMPLES_ST: check(!forcep[c] && rng[c] && out[c], {"reached ", phase, ", OUT high"});
      default:       fail("unknown phase");
    endcase
    #3 rst_n = 1'b0;                                  // off the clock edges
    #1 check_reset({"reset in ", phase});
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);
    check(busy == '0 && pd == '1 && hold == '1, {"idle after the reset in ", phase});
  endtask

  int n0, bc;
  initial begin
    for (int c = 0; c < N; c++) begin trace[c] = ""; n_starts[c] = 0; busy_len[c] = 0; end
    check(g[FAST].s.u_seq.T_PU == T_PU && g[FAST].s.u_seq.T_F == T_F && g[FAST].s.u_seq.T_W == T_W &&
          g[FAST].s.u_seq.T_S == T_S && g[FAST].s.u_seq.T_MAX == T_MAX, "the bench's counts are wc_seq's");

    // reset from the unknown state; a start held high through its release is no start
    repeat (2) @(negedge clk);
    #5 rst_n = 1'b0;
    reset_seen = 1'b1;
    #1 check_reset("first reset");
    start[FAST] = 1'b1;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);
    check(busy == '0 && pd == '1 && hold == '1, "idle after reset, with start high through its release");
    start[FAST] = 1'b0;
    repeat (5) @(negedge clk);
    check(busy == '0, "start falling after reset is no start");

    // normal reads
    measure(FAST);
    expect_result(FAST, 0, ONE_PASS, "TS", "fast die");
    measure(TYP);
    expect_result(TYP, 1, ONE_PASS, "TS", "typical die");
    measure(SLOW);
    expect_result(SLOW, 2, ONE_PASS, "TS", "slow die");
    repeat (500) @(negedge clk);
    check(valid[SLOW] && code[SLOW] == 2'd2 && !busy[SLOW], "code and valid hold while idle");

    // readings that fail
    measure(INCONS);
    expect_result(INCONS, -1, ONE_PASS, "TS", "inconsistent (bit_ST 1, bit_TF 0)");
    measure(NOFORCE);
    expect_result(NOFORCE, -1, T_PU + 2 * TRY, "TT", "failed force");
    measure(LATE_ONCE);
    expect_result(LATE_ONCE, 0, ONE_PASS + TRY, "TTS", "one unsettled try, then a good one");
    measure(LATE_TF);
    expect_result(LATE_TF, -1, T_PU + 2 * TRY, "TT", "unsettled in both tries of range TF");
    measure(LATE_ST);
    expect_result(LATE_ST, -1, T_PU + 3 * TRY, "TSS", "unsettled in both tries of range ST");
    measure(TMO_TF);
    expect_result(TMO_TF, -1, TMAX_TF, "T", "T_MAX in range TF");
    measure(TMO_ST);
    expect_result(TMO_ST, -1, TMAX_ST, "TS", "T_MAX in range ST");

    // a long start (held high through a whole measurement and beyond): one measurement
    n0 = n_starts[TYP];
    trace[TYP] = "";
    @(negedge clk) start[TYP] = 1'b1;
    repeat (3 * ONE_PASS) @(negedge clk);
    start[TYP] = 1'b0;
    repeat (20) @(negedge clk);
    check(n_starts[TYP] == n0 + 1, $sformatf("held start: %0d measurements", n_starts[TYP] - n0));
    expect_result(TYP, 1, ONE_PASS, "TS", "held start");

    // start while busy: start toggles every cycle (a rising edge every second cycle, in every phase)
    // until 6 cycles before the end (a start edge reaching an idle sequencer is a new start)
    n0 = n_starts[SLOW];
    trace[SLOW] = "";
    pulse_start(SLOW, 2);
    wait_busy(SLOW, 1'b1, 20);
    bc = 0;
    while (busy[SLOW] && bc < ONE_PASS - 6) begin @(negedge clk) start[SLOW] = ~start[SLOW]; bc++; end
    start[SLOW] = 1'b0;
    wait_busy(SLOW, 1'b0, 3 * T_MAX);
    repeat (50) @(negedge clk);
    check(n_starts[SLOW] == n0 + 1,
          $sformatf("start while busy: %0d measurements", n_starts[SLOW] - n0));
    expect_result(SLOW, 2, ONE_PASS, "TS", "start while busy");

    // reset mid-measurement powers down, in each phase; then a clean measurement
    reset_mid(SLOW, 50, PH_PU, "power-up");
    reset_mid(SLOW, T_PU + 10, PH_FORCE_TF, "range TF's force");
    reset_mid(SLOW, T_PU + 1 + T_F + 100, PH_WAIT_TF, "range TF's wait");
    reset_mid(SLOW, T_PU + TRY + 1 + T_F + T_W + 10, PH_SAMPLES_ST, "range ST's samples");
    measure(SLOW);
    expect_result(SLOW, 2, ONE_PASS, "TS", "slow die after the resets");

    wait (view_done);
    $display("seq_tb summary: checks=%0d failures=%0d unknown_outputs=%0d", n_checks, n_fail,
             n_unknown);
    $finish;
  end

endmodule

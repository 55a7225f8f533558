// tb_cal_ctrl: self-checking Icarus bench of cal_ctrl around a behavioural model of the five cells.
//
// Cell model: cell k has threshold thr_k(c) = E_nom*g_k*(0.8 + c/80) at code c (g_k a random gain
// error, +/-5 %) and sees the reference ref_k when selected; sign[k] = (ref_k > thr_k(code_k)).
// Each trial draws ref_k across the trim range and beyond it (codes 0 and 31 reached), or within
// the dead zone of one threshold. Seed fixed; TRIALS trials of five cells each.
//   - Inside the dead zone (|ref - thr| < DZ_LSB of an LSB) the sign is undecided: it is x, or it
//     toggles 0/1, or it takes 0/1/x, changing 1 ns before a clock edge. Either neighbouring code is
//     then right: the final code must be the search result for some reference in ref +/- DZ.
//   - After a code change the selected cell's sign is garbage (0/1/x) for a response delay (0.1 to
//     5 us), and after sel moves for a settle time (0.5 to 15 us); an unselected cell's sign is
//     always garbage. The search must read neither.
// Checks: outputs after an asynchronous reset (from power-up x, and in the middle of a search):
// codes 16, sel 0, done 0, no x; sel one-hot during the search, 0 when done; no output bit ever x;
// only the selected cell's code changes; the sel walk and its timing; done on the expected clock;
// the final codes; every output held for 40 clocks after done while the signs keep toggling.
// Prints "failures = N" (failed checks) and "reset_x = N" (output bits unknown after reset, over
// all 31 output bits of every reset).
`timescale 1ns / 1ns

module tb_cal_ctrl;

  localparam int  TRIALS   = 200;
  localparam real T_CLK    = 1000.0;   // ns: 1 MHz clock
  localparam real E_NOM    = 316.0;    // nA
  localparam real DZ_LSB   = 0.1;      // undecided band of the cell model, in LSB
  localparam int  SETTLE   = 16;       // clocks of settle after sel moves
  localparam int  WAIT     = 8;        // clocks from a trial code to its decision
  localparam int  CELL_CLK = SETTLE + 5 * WAIT;  // 56 clocks a cell
  localparam int  DONE_CLK = 1 + 5 * CELL_CLK;   // done on the 281st clock after reset
  localparam int  HOLD_CLK = 40;       // clocks watched after done
  localparam int  MAX_MSG  = 12;       // failure messages printed in full

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  sign = 5'b00000;
  logic [24:0] trim;
  logic [4:0]  sel;
  logic        done;

  cal_ctrl dut (.clk(clk), .rst_n(rst_n), .sign(sign), .trim(trim), .sel(sel), .done(done));

  always #(T_CLK / 2) clk = ~clk;      // rising edges at 500 ns + n*1000 ns

  integer seed = 20240611;
  int     failures = 0;
  int     reset_x = 0;
  int     n_msg = 0;

  // coverage of the bench's own cases, for the summary line
  int     n_cells = 0, n_band = 0, n_x_sampled = 0, n_late = 0, n_code0 = 0, n_code31 = 0;

  // per-trial cell model
  real    gain [5];
  real    refc [5];
  int     umode [5];                   // 0: x, 1: 0/1 late edges, 2: 0/1/x
  real    t_resp [5];                  // ns: response of the sign to a code change
  real    t_settle [5];                // ns: settle after sel moves
  real    t_code [5], t_sel [5];
  logic [4:0] last_code [5];
  logic   last_sel [5];

  // checker state
  bit     checking = 0;
  int     cyc = 0;                     // rising edges since the reset release
  logic [24:0] prev_trim;
  logic [4:0]  prev_sel;
  logic        prev_done;
  int     sel_start [5];
  int     sel_end [5];
  bit     f_x, f_onehot, f_other, f_order, f_held, f_done_early;

  function automatic real urand();
    urand = ($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  function automatic int irand(input int n);   // 0..n-1
    irand = ($random(seed) & 32'h7fffffff) % n;
  endfunction

  function automatic real thr(input int k, input int c);
    thr = E_NOM * gain[k] * (0.8 + c / 80.0);
  endfunction

  // the search result for a reference r: the largest code whose threshold is below r, else 0
  function automatic int expect_code(input int k, input real r);
    expect_code = 0;
    for (int c = 0; c < 32; c++)
      if (thr(k, c) < r) expect_code = c;
  endfunction

  function automatic real lsb(input int k);
    lsb = E_NOM * gain[k] / 80.0;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (n_msg < MAX_MSG) $display("FAIL t=%0.0f ns: %s", $realtime, what);
    n_msg++;
  endtask

  function automatic logic random_level(input int mode);
    case (mode)
      0:       random_level = 1'bx;
      1:       random_level = irand(2) ? 1'b1 : 1'b0;
      default: random_level = (irand(3) == 0) ? 1'bx : (irand(2) ? 1'b1 : 1'b0);
    endcase
  endfunction

  // ---- cell model: every 250 ns, at 249 ns past each 250 ns (so 1 ns before every clock edge) ----
  initial begin
    #249;
    forever begin
      for (int k = 0; k < 5; k++) begin
        logic [4:0] code;
        real d;
        bit edge_next;
        code = trim[5*k +: 5];
        edge_next = ($rtoi($realtime) % 1000) == 499;   // a rising edge 1 ns from now
        if (code !== last_code[k]) begin last_code[k] = code; t_code[k] = $realtime; end
        if (sel[k] !== last_sel[k]) begin last_sel[k] = sel[k]; t_sel[k] = $realtime; end
        if (sel[k] !== 1'b1 || $isunknown(code)
            || $realtime - t_sel[k] < t_settle[k] || $realtime - t_code[k] < t_resp[k]) begin
          if (irand(3) == 0) sign[k] = random_level(2);               // garbage, not to be read
        end else begin
          d = refc[k] - thr(k, code);
          if (d < DZ_LSB * lsb(k) && d > -DZ_LSB * lsb(k)) begin
            if (edge_next && irand(2) == 0) begin                     // undecided: late edge
              sign[k] = random_level(umode[k]);
              n_late++;
            end
            if (edge_next && checking && sign[k] === 1'bx) n_x_sampled++;
          end else begin
            sign[k] = (d > 0.0) ? 1'b1 : 1'b0;
          end
        end
      end
      #250;
    end
  end

  // ---- checker: at every falling edge of the clock while a search runs ----
  always @(negedge clk) begin
    if (checking) begin
      if ($isunknown({done, sel, trim}) && !f_x) begin
        f_x = 1; fail($sformatf("unknown output: done %b sel %b trim %b", done, sel, trim));
      end
      if (!done && cyc >= 1 && !$onehot(sel) && !f_onehot) begin
        f_onehot = 1; fail($sformatf("sel %b not one-hot during the search", sel));
      end
      if ((cyc == 0 || done) && sel !== 5'b00000 && !f_onehot) begin
        f_onehot = 1; fail($sformatf("sel %b not 0 before the search or after done", sel));
      end
      for (int k = 0; k < 5; k++) begin
        if (trim[5*k +: 5] !== prev_trim[5*k +: 5] && prev_sel[k] !== 1'b1 && !f_other) begin
          f_other = 1;
          fail($sformatf("code of cell %0d changed while not selected", k + 1));
        end
        if (sel[k] === 1'b1 && prev_sel[k] !== 1'b1) sel_start[k] = cyc;
        if (sel[k] !== 1'b1 && prev_sel[k] === 1'b1) sel_end[k] = cyc;
      end
      if (prev_done === 1'b1 && {done, sel, trim} !== {prev_done, prev_sel, prev_trim} && !f_held) begin
        f_held = 1; fail("outputs changed after done");
      end
      if (done === 1'b1 && cyc < DONE_CLK && !f_done_early) begin
        f_done_early = 1; fail($sformatf("done after %0d clocks, expected %0d", cyc, DONE_CLK));
      end
      prev_trim = trim;
      prev_sel  = sel;
      prev_done = done;
    end
  end

  always @(posedge clk) if (rst_n) cyc <= cyc + 1;

  // ---- reset: asserted between clock edges, checked at once and after the release ----
  task automatic do_reset();
    int nx;
    logic [30:0] outs;
    @(negedge clk);
    #(10 + irand(400));
    rst_n = 1'b0;
    #2;
    nx = 0;
    outs = {done, sel, trim};
    for (int i = 0; i < 31; i++) if ($isunknown(outs[i])) nx++;
    reset_x += nx;
    if (trim !== {5{5'd16}} || sel !== 5'b00000 || done !== 1'b0)
      fail($sformatf("in reset: done %b sel %b trim %b", done, sel, trim));
    repeat (1 + irand(3)) @(posedge clk);
    #(100 + irand(300));
    rst_n = 1'b1;
    cyc = 0;
    #1;
    if (trim !== {5{5'd16}} || sel !== 5'b00000 || done !== 1'b0)
      fail($sformatf("after the reset release: done %b sel %b trim %b", done, sel, trim));
  endtask

  task automatic new_cells();
    for (int k = 0; k < 5; k++) begin
      gain[k]  = 1.0 + 0.1 * (urand() - 0.5);
      if (irand(4) == 0)   // inside the undecided band of one threshold
        refc[k] = thr(k, irand(32)) + (2.0 * urand() - 1.0) * 0.95 * DZ_LSB * lsb(k);
      else                 // anywhere from 3 LSB below code 0 to 3 LSB above code 31
        refc[k] = E_NOM * gain[k] * (0.8 + (-3.0 + 37.0 * urand()) / 80.0);
      umode[k]    = irand(3);
      t_resp[k]   = 100.0 + 4900.0 * urand();
      t_settle[k] = 500.0 + 14500.0 * urand();
    end
  endtask

  initial begin
    for (int k = 0; k < 5; k++) begin
      gain[k] = 1.0; refc[k] = 0.0; umode[k] = 2; t_resp[k] = 100.0; t_settle[k] = 500.0;
      t_code[k] = 0.0; t_sel[k] = 0.0; last_code[k] = 5'bx; last_sel[k] = 1'bx;
    end
    #(3 * T_CLK);   // outputs unknown from power-up until the first reset

    for (int t = 0; t < TRIALS; t++) begin
      int lo, hi, got;
      logic [4:0] code_k;
      new_cells();
      if (t % 8 == 3) begin   // abandon a search part-way, then reset in the middle of it
        do_reset();
        repeat (1 + irand(DONE_CLK + 10)) @(posedge clk);
      end
      do_reset();
      f_x = 0; f_onehot = 0; f_other = 0; f_order = 0; f_held = 0; f_done_early = 0;
      for (int k = 0; k < 5; k++) begin sel_start[k] = -1; sel_end[k] = -1; end
      prev_trim = trim; prev_sel = sel; prev_done = done;
      checking = 1;
      repeat (DONE_CLK) @(posedge clk);
      @(negedge clk);
      if (done !== 1'b1) fail($sformatf("done %b after %0d clocks", done, DONE_CLK));
      repeat (HOLD_CLK) @(negedge clk);
      checking = 0;
      // sel walk: cell k+1 selected on clock 1 + 56k for 56 clocks
      for (int k = 0; k < 5; k++)
        if (sel_start[k] != 1 + k * CELL_CLK || sel_end[k] != 1 + (k + 1) * CELL_CLK) begin
          fail($sformatf("cell %0d selected on clocks %0d to %0d, expected %0d to %0d", k + 1,
                         sel_start[k], sel_end[k], 1 + k * CELL_CLK, 1 + (k + 1) * CELL_CLK));
        end
      // final codes
      for (int k = 0; k < 5; k++) begin
        code_k = trim[5*k +: 5];   // $isunknown on trim[5*k +: 5] itself reads all of trim in Icarus 13
        got = code_k;
        lo = expect_code(k, refc[k] - DZ_LSB * lsb(k));
        hi = expect_code(k, refc[k] + DZ_LSB * lsb(k));
        n_cells++;
        if (lo != hi) n_band++;
        if (got == 0) n_code0++;
        if (got == 31) n_code31++;
        if ($isunknown(code_k) || got < lo || got > hi)
          fail($sformatf("trial %0d cell %0d: code %b, expected %0d..%0d (ref %0.2f nA, LSB %0.2f nA)",
                         t, k + 1, code_k, lo, hi, refc[k], lsb(k)));
      end
    end

    if (n_msg > MAX_MSG) $display("(%0d more failure messages not printed)", n_msg - MAX_MSG);
    $display("logic: %0d trials, %0d cell searches, %0d in the undecided band, %0d x signs sampled, %0d late edges, %0d at code 0, %0d at code 31",
             TRIALS, n_cells, n_band, n_x_sampled, n_late, n_code0, n_code31);
    $display("failures = %0d", failures);
    $display("reset_x = %0d", reset_x);
    $finish;
  end

endmodule

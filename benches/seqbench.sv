// seqbench: kiecol_ctrl driving the column model, self-checking.
`timescale 1ns / 1ps

module seqbench;
  localparam real Q_E = 1.602176634e-19;
  localparam realtime ROW = 25000;     // a pixel's row, 25 cycles
  localparam logic [7:0] PT_SEL = 8'h24;  // the bench's pass-through reads select rows 2 and 5 at once

  logic       clk = 1'b0, rst_n = 1'b0, test = 1'b0;
  logic [7:0] sel_in = 8'h00, rst_in = 8'hFF;
  logic       shr_in = 1'b0, shs_in = 1'b0;
  wire  [7:0] sel, rst;
  wire        shr, shs, tstep, bhold, done, valid;
  real        outp, outn;

  kiecol_ctrl u_ctrl (.*);
  kiecol_model u_model (.sel, .rst, .shr, .shs, .tstep, .bhold, .outp, .outn);

  always #500 clk = ~clk;               // 1 MHz, rising at 0.5 us + k us

  int checks = 0, failures = 0, pixels = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL %0.3f us: %s", $realtime / 1000.0, what);
    end
  endfunction

  function automatic int row_of(input logic [7:0] v);
    row_of = -1;
    for (int i = 0; i < 8; i++)
      if (v === (8'h01 << i)) row_of = i;
  endfunction

  // stimulus: each helper records when it moved a pin
  realtime t_clk = -1, t_in = 0, t_rstn = 0, t_test_fall = -1e12;
  bit      in_read = 1'b0;            // the bench's own pass-through read is in progress
  always @(posedge clk) t_clk = $realtime;

  task automatic drive(input logic [7:0] s, input logic [7:0] r, input logic a, input logic b);
    t_in = $realtime;
    {sel_in, rst_in, shr_in, shs_in} = {s, r, a, b};
  endtask

  task automatic set_test(input logic v);
    if (test && !v) t_test_fall = $realtime;
    test = v;
  endtask

  task automatic at_phase(input int o);  // o ns after a rising CLK edge
    @(posedge clk);
    if (o > 0) #(o);
  endtask

  // monitors on the outputs
  wire [21:0] outs = {sel, rst, shr, shs, tstep, bhold, done, valid};
  bit follow_now;
  always @* follow_now = (sel === sel_in) && (rst === rst_in) && (shr === shr_in) &&
                         (shs === shs_in) && (bhold === |(sel_in & ~rst_in)) &&
                         (tstep === 1'b0) && (valid === 1'b0) && (done === 1'b0);

  // Outputs change only at a rising CLK edge, at RSTN, or with the inputs they then follow.
  task automatic when_changed(input realtime t);
    #0.001;
    check(t == t_clk || t == t_rstn || (t == t_in && follow_now),
          "an output changed away from a CLK edge, and not with the inputs it follows");
  endtask
  always @(outs) fork when_changed($realtime); join_none

  // No output bit changes twice in one instant unless an input moved then (a mux glitch).
  realtime t_bit[22];
  for (genvar i = 0; i < 22; i++) begin : g_glitch
    initial t_bit[i] = -1;
    always @(outs[i]) begin
      check(!($realtime == t_bit[i] && $realtime != t_in && $realtime != t_rstn),
            $sformatf("output bit %0d changed twice in one instant", i));
      t_bit[i] = $realtime;
    end
  end

  // TSTEP is high only inside a sequencer row
  int k_row = -1;
  always @(outs) if (tstep === 1'b1) check(k_row >= 0 || row_of(sel) >= 0, "TSTEP high outside a sequencer row");

  // sequencer rows: a single SEL high; its pixel, edges and reads
  realtime t_row = 0, t_row_end = -1e12, t_shr_rise = 0, t_shr_fall = -1e12, t_shs_rise = 0;
  realtime t_shs_fall = -1e12, t_val_rise = 0, t_rst_rise[8];
  int      k_last = -1, run_rows = 0, n_shr = 0, n_shs = 0, n_val = 0;
  real     v_read[2];

  task automatic row_end();
    real g;
    check($realtime - t_row == ROW, $sformatf("pixel %0d's row lasts 25 us (DR-11)", k_row));
    check(n_shr == 1 && n_shs == 2 && n_val == 2,
          $sformatf("pixel %0d's row: one SHR, two SHS, two VALID windows", k_row));
    check($realtime - t_shs_fall >= 100, $sformatf("SHS falls >= 100 ns before SEL_%0d (DR-12)", k_row));
    if (n_val == 2) begin
      g = (v_read[1] - v_read[0]) * Q_E / (u_model.dv * u_model.ct_drawn) * 1e6;
      pixels++;
      check(g >= 10.0 && g <= 16.0, $sformatf("pixel %0d gain %0.3f uV/e- in 10..16", k_row, g));
    end
    k_last = k_row;
    t_row_end = $realtime;
    k_row = -1;
  endtask

  task automatic row_start(input int k);
    bit next;
    next = ($realtime == t_row_end) && (k_last < 7);
    check(k == (next ? k_last + 1 : 0), $sformatf("row of pixel %0d in order, a run from pixel 0", k));
    check(test === 1'b1 || $realtime - t_test_fall <= 3000, "a row starts only with TEST high (LR-5)");
    run_rows = next ? run_rows + 1 : 1;
    k_row = k;
    t_row = $realtime;
    n_shr = 0;
    n_shs = 0;
    n_val = 0;
  endtask

  always @(sel) begin
    if (k_row >= 0 && sel !== (8'h01 << k_row)) row_end();
    if (k_row < 0 && row_of(sel) >= 0 && !(in_read && sel === sel_in)) row_start(row_of(sel));
  end

  for (genvar i = 0; i < 8; i++) begin : g_rst
    initial t_rst_rise[i] = -1e12;
    always @(posedge rst[i]) t_rst_rise[i] = $realtime;
  end

  // samples: outside the bench's own read, exactly one SEL high and it is the row's pixel
  function automatic bit own_read();
    return in_read && sel === sel_in;
  endfunction

  always @(posedge shr) t_shr_rise = $realtime;
  always @(negedge shr) if (!own_read()) begin
    check(k_row >= 0 && sel === (8'h01 << k_row), "at SHR's fall exactly one SEL is high, the row's pixel");
    check($realtime - t_shr_rise == 3000, "SHR high 3 us");
    n_shr++;
    t_shr_fall = $realtime;
  end
  always @(posedge shs) if (!own_read()) begin
    t_shs_rise = $realtime;
    if (n_shs == 0) check($realtime - t_shr_fall >= 1000, "SHS closes a cycle after SHR opens");
  end
  always @(negedge shs) if (!own_read()) begin
    check(k_row >= 0 && sel === (8'h01 << k_row), "at SHS's fall exactly one SEL is high, the row's pixel");
    check($realtime - t_shs_rise == 3000, "SHS high 3 us");
    n_shs++;
    t_shs_fall = $realtime;
  end

  // VALID: 4 us from each SHS fall; the CDS output is read as it closes
  always @(posedge valid) begin
    t_val_rise = $realtime;
    #0.001;
    check(t_val_rise == t_shs_fall && k_row >= 0, "VALID opens as SHS falls, in a row");
  end
  always @(negedge valid) begin
    check($realtime - t_val_rise == 4000, "VALID open 4 us");
    if (k_row >= 0 && n_val < 2) v_read[n_val] = outp - outn;
    n_val++;
  end

  always @(posedge tstep) check(k_row >= 0 && rst[k_row] === 1'b0, "TSTEP rises in a row, its pixel out of reset");
  always @(negedge tstep)
    check(k_row >= 0 && rst[k_row] === 1'b1 && t_rst_rise[k_row] > t_row && t_rst_rise[k_row] < $realtime,
          "RST_k rises before TSTEP falls");

  // The model samples COL the instant SHS opens and has no settling, so the step read's margin is
  // checked in time: TSTEP high at least 2 us before the step read's SHS closes.
  realtime t_tstep_rise = -1e12;
  always @(posedge tstep) t_tstep_rise = $realtime;
  always @(posedge shs) if (!own_read() && k_row >= 0 && n_shs == 1) begin
    realtime t;
    t = $realtime;
    #0.001;
    if (tstep === 1'b1 && t_tstep_rise > t_row)
      check(t - t_tstep_rise >= 2000,
            $sformatf("pixel %0d: TSTEP rises >= 2 us before the step read's SHS closes, not %0.0f ns",
                      k_row, t - t_tstep_rise));
    else
      check(1'b0, $sformatf("pixel %0d: TSTEP still low as the step read's SHS closes", k_row));
  end

  // DONE: as pixel 7's row of a whole run ends; down only after TEST fell
  always @(posedge done) begin
    realtime t;
    t = $realtime;
    #0.001;
    check(run_rows == 8 && k_last == 7 && t == t_row_end, "DONE rises as pixel 7's row ends, its cycle 25");
  end
  always @(negedge done) if (rst_n) check(test === 1'b0, "DONE stays until TEST falls");

  // timing table: each output's level in cycle c of pixel k's row, c = 0..24
  function automatic logic [21:0] table_outs(input int k, input int c);
    logic [7:0] s;
    s = 8'h01 << k;
    return {s,
            ~s | ((c < 2 || c >= 23) ? s : 8'h00),          // RST_k low 2..22
            1'(c >= 3 && c <= 5),                           // SHR
            1'((c >= 7 && c <= 9) || (c >= 16 && c <= 18)), // SHS: zero read, step read
            1'(c >= 14 && c <= 23),                         // TSTEP
            1'(c >= 2 && c <= 22),                          // BHOLD
            1'b0,                                           // DONE
            1'((c >= 10 && c <= 13) || (c >= 19 && c <= 22))};  // VALID
  endfunction

  function automatic string out_name(input int i);
    if (i >= 14) return $sformatf("SEL_%0d", i - 14);
    if (i >= 6) return $sformatf("RST_%0d", i - 6);
    case (i)
      5: return "SHR";
      4: return "SHS";
      3: return "TSTEP";
      2: return "BHOLD";
      1: return "DONE";
      default: return "VALID";
    endcase
  endfunction

  function automatic string differences(input logic [21:0] got, input logic [21:0] want, input string what);
    string d;
    d = "";
    for (int i = 21; i >= 0; i--)
      if (got[i] !== want[i]) d = {d, $sformatf(" %s %b (%s %b)", out_name(i), got[i], what, want[i])};
    return d;
  endfunction

  // Every cycle of a sequencer row against the timing table, so every edge sits at its table cycle;
  // between rows the outputs are idle (DONE aside) or follow the pass-through inputs. Sampled
  // 0.25 ns after each rising CLK edge, an instant at which the stimulus never moves.
  always @(posedge clk) begin
    int c;
    #0.25;
    if (k_row >= 0) begin
      c = int'(($realtime - 0.25 - t_row) / 1000.0);
      if (c <= 24)
        check(outs === table_outs(k_row, c),
              $sformatf("pixel %0d cycle %0d:%s", k_row, c, differences(outs, table_outs(k_row, c), "table")));
      else
        check(1'b0, $sformatf("pixel %0d's row runs past cycle 24", k_row));
    end else begin
      check(follow_now || (outs & ~22'b10) === {8'h00, 8'hFF, 6'b0},
            $sformatf("between rows, outputs neither idle nor following the inputs:%s",
                      differences(outs & ~22'b10, {8'h00, 8'hFF, 6'b0}, "idle")));
    end
  end

  // procedures
  // a pass-through read of rows 2 and 5 by the pins, edges at phase o; the outputs must follow
  // each move; the CDS output must stay near 0 (a TSTEP step would add ~0.5 V)
  task automatic pass_read(input int o, input bit tail);
    at_phase(o);
    in_read = 1'b1;
    drive(PT_SEL, 8'hFF, 1'b0, 1'b0);        #1 check(follow_now, "pass-through: select");
    #1999 drive(PT_SEL, ~PT_SEL, 1'b0, 1'b0); #1 check(follow_now, "pass-through: release");
    #999 drive(PT_SEL, ~PT_SEL, 1'b1, 1'b0);  #1 check(follow_now, "pass-through: SHR up");
    #2999 drive(PT_SEL, ~PT_SEL, 1'b0, 1'b0); #1 check(follow_now, "pass-through: SHR down");
    #999 drive(PT_SEL, ~PT_SEL, 1'b0, 1'b1);  #1 check(follow_now, "pass-through: SHS up");
    #2999 drive(PT_SEL, ~PT_SEL, 1'b0, 1'b0); #1 check(follow_now, "pass-through: SHS down");
    #999 check(outp - outn < 0.01 && outp - outn > -0.01, "pass-through read near 0 V: no TSTEP step in it");
    drive(PT_SEL, 8'hFF, 1'b0, 1'b0);         #1 if (tail) check(follow_now, "pass-through: reset");
    #999 drive(8'h00, 8'hFF, 1'b0, 1'b0);     #1 if (tail) check(follow_now, "pass-through: deselect");
    in_read = 1'b0;
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // TEST high: DONE must come within the bound, hold, and fall after TEST falls at phase o
  task automatic expect_done(input int bound, input int o);
    int n;
    for (n = 0; n < bound && done !== 1'b1; n++) @(posedge clk);
    check(done === 1'b1, "DONE rises at the end of a whole run");
    cycles(10);
    check(done === 1'b1, "DONE holds while TEST is high");
    at_phase(o);
    set_test(1'b0);
    for (n = 0; n < 6 && done !== 1'b0; n++) @(posedge clk);
    check(done === 1'b0, "DONE falls within 5 cycles of TEST");
  endtask

  // TEST low: with idle inputs the logic is back in pass-through within two rows
  task automatic expect_pass(input int o);
    drive(8'h00, 8'hFF, 1'b0, 1'b0);
    cycles(55);
    check(k_row < 0 && done === 1'b0 && tstep === 1'b0, "back in pass-through, no row running");
    pass_read(o, 1'b1);
  endtask

  // pixel k's row started, then c cycles on
  task automatic into_row(input int k, input int c);
    int n;
    for (n = 0; n < 400 && k_row != k; n++) @(posedge clk);
    check(k_row == k, $sformatf("pixel %0d's row reached", k));
    cycles(c);
  endtask

  int offs[$] = '{0, 1, 2, 50, 100, 150, 200, 250, 300, 350, 400, 450, 498, 499,
                  500, 501, 502, 550, 600, 650, 700, 750, 800, 850, 900, 950, 998, 999};
  int seed = 7;
  localparam int RUN_BOUND = 2 * 8 * 25 + 200;

  initial begin
    int o, w;
    u_model.set_light(3, 2.0e-12);
    for (int i = 0; i < 22; i++) t_bit[i] = -1;
    // reset with CLK running, release between edges
    #2300 t_rstn = $realtime;
    rst_n = 1'b1;
    cycles(5);
    pass_read(370, 1'b1);

    // a whole test run: every pixel's gain, then DONE until TEST falls
    at_phase(370);
    set_test(1'b1);
    expect_done(RUN_BOUND, 620);
    expect_pass(130);

    // TEST and the pass-through pins at every phase of CLK (DR-11, LR-5)
    foreach (offs[i]) begin
      o = offs[i];
      // TEST falls in the middle of a row, any cycle of it: the row ends, then pass-through
      at_phase(o);
      set_test(1'b1);
      into_row(i % 3, (i * 7) % 25);
      at_phase(o);
      set_test(1'b0);
      expect_pass(o);

      // TEST low for 1..4 us in a row: a whole run, restarted or not
      at_phase(o);
      set_test(1'b1);
      into_row(1 + i % 6, (i * 11) % 25);
      at_phase(o);
      set_test(1'b0);
      #(1000 * (1 + i % 4));
      set_test(1'b1);
      expect_done(RUN_BOUND, o);
      expect_pass(o);

      // the pass-through pins move at random at phase o during a run: the run goes on unmoved
      at_phase(o);
      set_test(1'b1);
      into_row(0, 1 + i % 20);
      at_phase(o);
      repeat (30) begin
        drive($random(seed), $random(seed), $random(seed), $random(seed));
        #3000;
      end
      drive(8'h00, 8'hFF, 1'b0, 1'b0);
      expect_done(RUN_BOUND, o);
      expect_pass(o);

      // TEST rises during a pass-through read: the read runs out, then the sequencer
      fork
        pass_read(o, 1'b0);
        begin
          at_phase(o);
          #(2500 + 1000 * (i % 7));
          set_test(1'b1);
        end
      join
      expect_done(RUN_BOUND, o);
      expect_pass(o);

      // TEST falls in a row and a pass-through read starts at once: held off until it ends (DR-11)
      at_phase(o);
      set_test(1'b1);
      into_row(2 + i % 5, (i * 3) % 25);
      at_phase(o);
      set_test(1'b0);
      in_read = 1'b1;
      drive(PT_SEL, 8'hFF, 1'b0, 1'b0);
      #1000 drive(PT_SEL, ~PT_SEL, 1'b0, 1'b0);
      for (int n = 0; n < 56; n++) begin
        @(posedge clk);
        if (n == 20) drive(PT_SEL, ~PT_SEL, 1'b1, 1'b0);
        if (n == 23) drive(PT_SEL, ~PT_SEL, 1'b0, 1'b1);
        if (n == 26) drive(PT_SEL, ~PT_SEL, 1'b0, 1'b0);
        #1 check(sel !== PT_SEL, "no switch into a pass-through read under way");
      end
      drive(PT_SEL, 8'hFF, 1'b0, 1'b0);
      #1000 drive(8'h00, 8'hFF, 1'b0, 1'b0);
      in_read = 1'b0;
      expect_pass(o);

      // a TEST pulse of 1..3 us from pass-through: at most one row, then pass-through
      at_phase(o);
      set_test(1'b1);
      #(1000 * (1 + i % 3));
      set_test(1'b0);
      expect_pass(o);
    end

    $display("pixels = %0d", pixels);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #100ms;
    $display("seqbench: time-out");
    $fatal(1);
  end
endmodule

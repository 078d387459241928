// seqreset: kiecol_ctrl's outputs through resets, counted when unknown.
`timescale 1ns / 1ps

// One case. RSTN is high at time 0 and falls at a real edge (fall); from then on every output bit
// seen X or Z counts. scn: 0 no CLK edge from time 0 until the release; 1 the same with CLK running;
// 2, 3 RSTN pulled low again mid-run in test mode (TSTEP high), CLK running or stopped while it is
// low; 4, 5 the same in the middle of a pass-through read.
// tst and pat: TEST and the pass-through inputs held through the reset and after it.
module seqreset_case #(
    parameter int scn = 0,
    parameter int tst = 0,
    parameter int pat = 0,
    parameter int fall = 200,  // first fall of RSTN (ns)
    parameter int rel = 2300   // its release (ns)
) (
    output int unknown,        // output bits seen X or Z from the first fall on
    output bit missed,         // the mid-run case never reached TSTEP high
    output bit finished
);
  localparam int WINDOW = 40;  // CLK cycles watched after the last release

  logic       rst_n = 1'b1;
  bit         counting = 1'b0;
  logic       clk = 1'b0;
  logic       clk_on = 1'b0;
  logic       test = 1'b0;
  logic [7:0] sel_in = 8'h00, rst_in = 8'hFF;
  logic       shr_in = 1'b0, shs_in = 1'b0;
  logic [7:0] sel, rst;
  logic       shr, shs, tstep, bhold, done, valid;
  logic [21:0] outs, seen;

  kiecol_ctrl dut (.*);

  assign outs = {sel, rst, shr, shs, tstep, bhold, done, valid};

  // 1 MHz; rising edges at 500 ns + k us while clk_on
  always #500 clk = clk_on ? ~clk : 1'b0;

  task automatic apply(input int t, input int p);
    test = t[0];
    case (p)
      0: {sel_in, rst_in, shr_in, shs_in} = {8'h00, 8'hFF, 2'b00};  // idle
      1: {sel_in, rst_in, shr_in, shs_in} = {8'hFF, 8'h00, 2'b11};  // every row out of reset
      2: {sel_in, rst_in, shr_in, shs_in} = {8'h00, 8'h00, 2'b00};  // all zeros
      3: {sel_in, rst_in, shr_in, shs_in} = {8'hFF, 8'hFF, 2'b11};  // all ones
      4: {sel_in, rst_in, shr_in, shs_in} = {8'h55, 8'hAA, 2'b10};
      default: {sel_in, rst_in, shr_in, shs_in} = {8'hAA, 8'h55, 2'b01};
    endcase
  endtask

  function automatic logic [21:0] unknown_bits();
    for (int i = 0; i < 22; i++) unknown_bits[i] = (outs[i] !== 1'b0 && outs[i] !== 1'b1);
  endfunction

  // Counting starts 1 ps after the first fall, once that instant's assignments have settled, and
  // then takes every value the outputs go through.
  always @(outs) if (counting) seen |= unknown_bits();

  task automatic reset_low();
    rst_n = 1'b0;
    #0.001;
    counting = 1'b1;
    seen |= unknown_bits();
  endtask

  initial begin
    seen = '0;
    missed = 1'b0;
    finished = 1'b0;
    if (scn <= 1) begin
      apply(tst, pat);
      clk_on = (scn == 1);
      #(fall);
      reset_low();
      #(rel - fall - 0.001);
      rst_n = 1'b1;
      clk_on = 1'b1;
    end else begin
      // mid-run: test mode with idle inputs, or a pass-through read of row 0
      clk_on = 1'b1;
      if (scn <= 3) apply(0, 0);
      else {test, sel_in, rst_in, shr_in, shs_in} = {1'b0, 8'h01, 8'hFE, 2'b01};
      #(fall);
      reset_low();
      #(rel - fall - 0.001);
      rst_n = 1'b1;
      repeat (WINDOW) @(posedge clk);
      if (scn <= 3) begin
        test = 1'b1;
        missed = 1'b1;
        for (int k = 0; k < 120 && missed; k++) begin
          @(posedge clk);
          if (tstep === 1'b1) missed = 1'b0;
        end
      end
      @(posedge clk);
      #337;
      rst_n = 1'b0;
      apply(tst, pat);
      if (scn == 3 || scn == 5) clk_on = 1'b0;
      #3300;
      rst_n = 1'b1;
      clk_on = 1'b1;
    end
    repeat (WINDOW) @(posedge clk);
    #1;
    counting = 1'b0;
    unknown = $countones(seen);
    finished = 1'b1;
  end
endmodule

module seqreset;
  localparam int NC = 6 * 2 * 6;
  int unknown[NC];
  bit [NC-1:0] missed, finished;

  for (genvar c = 0; c < NC; c++) begin : g_case
    // falls spread over the first 1.4 us, releases over a clock period, 37 ns apart
    seqreset_case #(.scn(c / 12), .tst((c / 6) % 2), .pat(c % 6), .fall(100 + (c * 71) % 1400),
                    .rel(2000 + (c * 37) % 1000))
      u (.unknown(unknown[c]), .missed(missed[c]), .finished(finished[c]));
  end

  initial begin
    int n;
    fork
      wait (&finished);
      #1ms;
    join_any
    if (!(&finished)) $fatal(1, "seqreset: a case did not finish");
    n = 0;
    for (int c = 0; c < NC; c++) begin
      if (unknown[c] > 0)
        $display("case %0d (scn %0d, test %0d, pattern %0d): %0d outputs unknown",
                 c, c / 12, (c / 6) % 2, c % 6, unknown[c]);
      n += unknown[c];
    end
    $display("cases = %0d", NC);
    $display("mid_run_missed = %0d", $countones(missed));
    $display("unknown_outputs = %0d", n);
    $finish;
  end
endmodule

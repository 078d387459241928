// seqreset: kiecol_ctrl's outputs after each release of RSTN, counted when unknown.
`timescale 1ns / 1ps

// One case, from time 0. scn: 0 RSTN low from time 0 with no CLK edge until its release;
// 1 the same with CLK running; 2, 3 RSTN pulled low mid-run in test mode (TSTEP high), CLK running
// or stopped while it is low; 4, 5 the same in the middle of a pass-through read.
// tst and pat: TEST and the pass-through inputs held through the reset and after it.
module seqreset_case #(
    parameter int scn = 0,
    parameter int tst = 0,
    parameter int pat = 0,
    parameter int rel = 2300   // release of the first reset (ns)
) (
    output int unknown,        // output bits seen X or Z from the settling edge on
    output int early,          // output bits seen X or Z 10 ns after release, before that edge
    output bit missed,         // the mid-run case never reached TSTEP high
    output bit finished
);
  localparam int WINDOW = 40;  // falling CLK edges sampled after the settling edge

  logic       rst_n = 1'b0;    // low from time 0: a declaration, no falling edge
  bit         settled = 1'b0;
  logic       clk = 1'b0;
  logic       clk_on = 1'b0;
  logic       test = 1'b0;
  logic [7:0] sel_in = 8'h00, rst_in = 8'hFF;
  logic       shr_in = 1'b0, shs_in = 1'b0;
  logic [7:0] sel, rst;
  logic       shr, shs, tstep, bhold, done, valid;
  logic [21:0] outs, seen, seen_early;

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

  // Called at a release. The settling edge is the first rising CLK edge after it; outputs are
  // sampled 1 ns after it and at the WINDOW falling edges that follow. 10 ns after the release,
  // if the settling edge has not come, they are sampled apart (early).
  task automatic sample();
    fork
      begin
        #10;
        if (!settled) seen_early |= unknown_bits();
      end
    join_none
    settled = 1'b0;
    @(posedge clk);
    settled = 1'b1;
    #1;
    seen |= unknown_bits();
    repeat (WINDOW) begin
      @(negedge clk);
      seen |= unknown_bits();
    end
  endtask

  initial begin
    seen = '0;
    seen_early = '0;
    missed = 1'b0;
    finished = 1'b0;
    if (scn <= 1) begin
      apply(tst, pat);
      clk_on = (scn == 1);
      #(rel);
      rst_n = 1'b1;
      clk_on = 1'b1;
      sample();
    end else begin
      // mid-run: test mode with idle inputs, or a pass-through read of row 0
      clk_on = 1'b1;
      if (scn <= 3) apply(0, 0);
      else {test, sel_in, rst_in, shr_in, shs_in} = {1'b0, 8'h01, 8'hFE, 2'b01};
      #(rel);
      rst_n = 1'b1;
      sample();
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
      sample();
    end
    unknown = $countones(seen);
    early = $countones(seen_early);
    finished = 1'b1;
  end
endmodule

module seqreset;
  localparam int NC = 6 * 2 * 6;
  int unknown[NC], early[NC];
  bit [NC-1:0] missed, finished;

  for (genvar c = 0; c < NC; c++) begin : g_case
    // releases spread over the clock period, 37 ns apart
    seqreset_case #(.scn(c / 12), .tst((c / 6) % 2), .pat(c % 6), .rel(2000 + (c * 37) % 1000))
      u (.unknown(unknown[c]), .early(early[c]), .missed(missed[c]), .finished(finished[c]));
  end

  initial begin
    int n, ne;
    fork
      wait (&finished);
      #1ms;
    join_any
    if (!(&finished)) $fatal(1, "seqreset: a case did not finish");
    n = 0;
    ne = 0;
    for (int c = 0; c < NC; c++) begin
      if (unknown[c] > 0)
        $display("case %0d (scn %0d, test %0d, pattern %0d): %0d outputs unknown",
                 c, c / 12, (c / 6) % 2, c % 6, unknown[c]);
      n += unknown[c];
      ne += early[c];
    end
    $display("cases = %0d", NC);
    // not counted: an event simulator clears an asynchronous-reset flop on RSTN's falling edge,
    // silicon on its level, so with RSTN low from time 0 and no CLK edge the flops are unknown
    // from the release to the settling edge, in any RTL
    $display("unknown_before_settling = %0d", ne);
    $display("mid_run_missed = %0d", $countones(missed));
    $display("unknown_outputs = %0d", n);
    $finish;
  end
endmodule

// kiecol_ctrl: row and sample control of the kiecol column, pass-through or test sequencer.

`timescale 1ns / 1ns

module kiecol_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [7:0] sel_in,
    input  logic [7:0] rst_in,
    input  logic       shr_in,
    input  logic       shs_in,
    output logic [7:0] sel,
    output logic [7:0] rst,
    output logic       shr,
    output logic       shs,
    output logic       tstep,
    output logic       bhold,
    output logic       done,
    output logic       valid
);

  // cycles of a pixel, as the outputs show them
  localparam logic [4:0] C_REL    = 5'd2;   // rst_k falls
  localparam logic [4:0] C_SHR_A  = 5'd3;   // shr 3..5
  localparam logic [4:0] C_SHR_B  = 5'd5;
  // SHS closes one cycle after SHR opens: closed on the same edge, HS's charge moves the reset sample
  localparam logic [4:0] C_SHS0_A = 5'd7;   // zero read 7..9
  localparam logic [4:0] C_SHS0_B = 5'd9;
  localparam logic [4:0] C_VAL0_A = 5'd10;  // valid 10..13
  localparam logic [4:0] C_VAL0_B = 5'd13;
  localparam logic [4:0] C_STEP   = 5'd14;  // tstep 14..23
  localparam logic [4:0] C_SHS1_A = 5'd16;  // step read 16..18
  localparam logic [4:0] C_SHS1_B = 5'd18;
  localparam logic [4:0] C_VAL1_A = 5'd19;  // valid 19..22
  localparam logic [4:0] C_VAL1_B = 5'd22;
  localparam logic [4:0] C_RST    = 5'd23;  // rst_k up before tstep falls
  localparam logic [4:0] C_LAST   = 5'd24;  // tstep low; sel_k falls after it, 6 cycles after shs (DR-12)
  localparam logic [2:0] P_LAST   = 3'd7;

  // state {p, a, b}; p alone selects the pass-through. A decision on test_s or idle_s changes one
  // flop, so a late synchroniser gives the old state or the new one, never a third:
  //   PASS -> RUN     p falls on test_s & idle_s
  //   RUN  -> QUIT    b rises on !test_s at a pixel's end (pixels 0..6)
  //   RUN  -> END     at pixel 7's end b rises whatever the inputs; a falls on test_s (else QUIT)
  //   END  -> QUIT    a rises on !test_s
  //   QUIT -> BACK    p rises on idle_s once sel_q is idle (the mux never switches as it changes)
  //   BACK -> PASS    b falls, no decision
  // The counters read neither input: they run in RUN and are held at zero outside it.
  localparam logic [2:0] S_PASS = 3'b110;  // pass-through
  localparam logic [2:0] S_BACK = 3'b111;  // pass-through, one cycle on the way back
  localparam logic [2:0] S_RUN  = 3'b010;  // test sequence
  localparam logic [2:0] S_QUIT = 3'b011;  // TEST fell: rows idle until the pass-through inputs are idle
  localparam logic [2:0] S_END  = 3'b001;  // done until TEST falls

  // fsm_encoding none: a synthesis re-encoding would undo the one-flop rule
  (* fsm_encoding = "none" *) logic [2:0] state;
  logic [2:0] state_d;
  logic [2:0] pix, pix_d;
  logic [4:0] cyc, cyc_d;
  logic       rel_m, rel_s;
  logic       test_m, test_s, idle_m, idle_s;
  logic       test_m_d, test_s_d, idle_m_d, idle_s_d;
  logic [7:0] sel_q, rst_q, sel_d, rst_d;
  logic       shr_q, shs_q, tstep_q, bhold_q, done_q, valid_q;
  logic       shr_d, shs_d, tstep_d, bhold_d, done_d, valid_d;

  // pass-through inputs between rows: no row out of reset, no sample switch closed
  logic in_idle;
  assign in_idle = ~|(sel_in & ~rst_in) & ~shr_in & ~shs_in;

  // reset release synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rel_m <= 1'b0;
      rel_s <= 1'b0;
    end else begin
      rel_m <= 1'b1;
      rel_s <= rel_m;
    end
  end

  always_comb begin
    test_m_d = 1'b0;
    test_s_d = 1'b0;
    idle_m_d = 1'b0;
    idle_s_d = 1'b0;
    state_d  = S_PASS;
    pix_d    = 3'd0;
    cyc_d    = 5'd0;
    sel_d    = 8'h00;
    rst_d    = 8'hFF;
    shr_d    = 1'b0;
    shs_d    = 1'b0;
    tstep_d  = 1'b0;
    valid_d  = 1'b0;
    done_d   = 1'b0;
    // Held at the reset values until rel_s rises. An unknown rel_s holds them too: with RSTN low
    // from time 0 a simulator sees no falling edge, and the first CLK edge then clears the flops.
    if (rel_s) begin
      // two-flop synchronisers: TEST, and the idle condition of the pass-through inputs
      test_m_d = test;
      test_s_d = test_m;
      idle_m_d = in_idle;
      idle_s_d = idle_m;

      // mode
      state_d = state;
      case (state)
        S_PASS: state_d[2] = ~(test_s & idle_s);
        S_RUN:
          if (cyc == C_LAST) begin
            if (pix == P_LAST) begin
              state_d[0] = 1'b1;
              state_d[1] = ~test_s;
            end else begin
              state_d[0] = ~test_s;
            end
          end
        S_END:  state_d[1] = ~test_s;
        S_QUIT: state_d[2] = idle_s & ~|sel_q;
        S_BACK: state_d[0] = 1'b0;
        default: state_d = S_QUIT;
      endcase

      // pixel and cycle
      if (state == S_RUN) begin
        if (cyc == C_LAST) begin
          cyc_d = 5'd0;
          pix_d = pix + 3'd1;
        end else begin
          cyc_d = cyc + 5'd1;
          pix_d = pix;
        end
      end

      // outputs, registered: they show the present cycle one clock later
      if (state == S_RUN) begin
        sel_d[pix] = 1'b1;
        rst_d[pix] = (cyc < C_REL) || (cyc >= C_RST);
        shr_d      = (cyc >= C_SHR_A) && (cyc <= C_SHR_B);
        shs_d      = ((cyc >= C_SHS0_A) && (cyc <= C_SHS0_B)) ||
                     ((cyc >= C_SHS1_A) && (cyc <= C_SHS1_B));
        valid_d    = ((cyc >= C_VAL0_A) && (cyc <= C_VAL0_B)) ||
                     ((cyc >= C_VAL1_A) && (cyc <= C_VAL1_B));
        tstep_d    = (cyc >= C_STEP) && (cyc < C_LAST);
      end
      done_d = (state == S_END);
    end
    bhold_d = |(sel_d & ~rst_d);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_m  <= 1'b0;
      test_s  <= 1'b0;
      idle_m  <= 1'b0;
      idle_s  <= 1'b0;
      state   <= S_PASS;
      pix     <= 3'd0;
      cyc     <= 5'd0;
      sel_q   <= 8'h00;
      rst_q   <= 8'hFF;
      shr_q   <= 1'b0;
      shs_q   <= 1'b0;
      tstep_q <= 1'b0;
      bhold_q <= 1'b0;
      done_q  <= 1'b0;
      valid_q <= 1'b0;
    end else begin
      test_m  <= test_m_d;
      test_s  <= test_s_d;
      idle_m  <= idle_m_d;
      idle_s  <= idle_s_d;
      state   <= state_d;
      pix     <= pix_d;
      cyc     <= cyc_d;
      sel_q   <= sel_d;
      rst_q   <= rst_d;
      shr_q   <= shr_d;
      shs_q   <= shs_d;
      tstep_q <= tstep_d;
      bhold_q <= bhold_d;
      done_q  <= done_d;
      valid_q <= valid_d;
    end
  end

  // Every output is idle while RSTN is low, whatever the flops hold (a reset low from time 0
  // leaves them unknown until the first clock edge).
  logic pass;
  assign pass  = state[2];
  assign sel   = !rst_n ? 8'h00 : pass ? sel_in : sel_q;
  assign rst   = !rst_n ? 8'hFF : pass ? rst_in : rst_q;
  assign shr   = rst_n && (pass ? shr_in : shr_q);
  assign shs   = rst_n && (pass ? shs_in : shs_q);
  assign bhold = rst_n && (pass ? |(sel_in & ~rst_in) : bhold_q);
  assign tstep = rst_n && tstep_q;
  assign done  = rst_n && done_q;
  assign valid = rst_n && valid_q;

endmodule

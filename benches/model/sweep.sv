// model sweep: reads of pixel 0 as the cg bench's, output against charge.
`timescale 1ns / 1ps

module sweep;
  localparam real Q_E = 1.602176634e-19;
  localparam real TQ = 2.0e-6;  // light pulse, as the cg bench's
  logic [7:0] sel = 8'h01, rst = 8'hFF;
  logic shr = 0, shs = 0, tstep = 0, bhold = 0;
  real outp, outn, qmax, v_zero;
  integer n;

  kiecol_model u_model (.*);

  // one read, the light's charge q electrons: RST0 low from 2 us, SHR 3-6 us, SHS 6.3-9.3 us,
  // light 13-15 us, SHS 16-19 us, reads at 12.9 and 21.9 us
  task automatic read(input real q);
    #2000 rst[0] = 0; bhold = 1;
    #1000 shr = 1;
    #3000 shr = 0;
    #300 shs = 1;
    #3000 shs = 0;
    #3600 v_zero = outp - outn;
    #100 u_model.set_light(0, q * Q_E / TQ);
    #(TQ * 1e9) u_model.set_light(0, 0.0);
    #1000 shs = 1;
    #3000 shs = 0;
    #2900 $display("read %.3f %.9f", q, outp - outn - v_zero);
    rst[0] = 1; bhold = 0;
  endtask

  initial begin
    if (!$value$plusargs("n=%d", n)) $fatal(1, "sweep: no +n");
    if (!$value$plusargs("qmax=%f", qmax)) $fatal(1, "sweep: no +qmax");
    for (int i = 0; i <= n; i++) read(qmax * i / n);
    $finish;
  end
endmodule

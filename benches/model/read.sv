// model read: the cg bench's read of pixel 0 on the real-number model.
`timescale 1ns / 1ps

module read;
  localparam real Q_E = 1.602176634e-19;
  logic [7:0] sel = 8'h00, rst = 8'hFF;
  logic shr = 0, shs = 0, tstep = 0, bhold = 0;
  real outp, outn, iph, ton, tq, v_zero, v_signal;

  kiecol_model u_model (.*);

  // the cg bench's pins: SEL0 0.2-23.8 us, RST0 low 2-22 us, SHR 3-6 us, SHS 6.3-9.3 and 16-19 us
  initial begin
    if (!$value$plusargs("iph=%f", iph)) $fatal(1, "read: no +iph");
    if (!$value$plusargs("ton=%f", ton)) $fatal(1, "read: no +ton");
    if (!$value$plusargs("tq=%f", tq)) $fatal(1, "read: no +tq");
    #200 sel[0] = 1;
    #1800 rst[0] = 0; bhold = 1;
    #1000 shr = 1;
    #3000 shr = 0;
    #300 shs = 1;
    #3000 shs = 0;
    #3600 v_zero = outp - outn;
    #(ton * 1e9 - 12900) u_model.set_light(0, iph);
    #(tq * 1e9) u_model.set_light(0, 0.0);
    #(16000 - (ton + tq) * 1e9) shs = 1;
    #3000 shs = 0;
    #2900 v_signal = outp - outn;
    $display("v_zero = %.9f", v_zero);
    $display("v_signal = %.9f", v_signal);
    $display("cg_model_uv_per_e = %.6f", (v_signal - v_zero) / (iph * tq / Q_E) * 1e6);
    $finish;
  end
endmodule

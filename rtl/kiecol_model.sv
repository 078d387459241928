// kiecol_model: the column in real numbers, one pixel chain a pixel.
`timescale 1ns / 1ps

module kiecol_model (
    input  logic [7:0] sel,
    input  logic [7:0] rst,
    input  logic       shr,
    input  logic       shs,
    input  logic       tstep,
    input  logic       bhold,   // VBP's hold: its frozen noise is not modelled
    output real        outp,
    output real        outn
);
  localparam real Q_E = 1.602176634e-19;
  localparam int  NSF = 32;

  // parameters: tt's from make model by default; benches/model.py measures them at a corner into a file
  real cf_eff   = 10.85e-15;  // CTIA feedback as charge sees it: Cf and its wiring (F)
  real ct_eff   = 10.29e-15;  // test cap as the TREF step sees it (F)
  real ct_drawn = 10.0e-15;   // the kit model's value of the drawn Ct, the tester's (F)
  real a0       = 7540.0;     // CTIA open-loop gain
  real beta     = 0.046;      // Cf / (Cf + Ct + Cpd + the amplifier's input)
  real v_rst    = 1.029;      // CTIA output after release: reset level and reset pedestal (V)
  real v_top    = 3.1;        // CTIA output where its amplifier runs out of swing (V)
  real dv       = 0.6;        // TREF step, TREFH - TREFL (V)
  real col_idle = 0.0;        // COL with no row selected (V)
  real g_hold_s = 1.0002;     // signal hold: HS = g_hold_s COL + ped_s
  real ped_s    = -1.2e-3;
  real g_hold_r = 1.0002;     // reset hold: HR = g_hold_r COL + ped_r
  real ped_r    = -1.2e-3;
  real g_buf_p  = 1.0;        // OUTP's buffer: OUTP = g_buf_p HS + off_p
  real off_p    = 4.0e-5;
  real g_buf_n  = 1.0;        // OUTN's buffer: OUTN = g_buf_n HR + off_n
  real off_n    = 4.0e-5;
  real sigma_v  = 0.0;        // read noise of one CDS read at the output, V rms (noise bench)
  real off_pix[8];            // each pixel's offset at its CTIA output (V)
  real sf_in[NSF];            // follower with the column load: COL = sf(CTIA output), a table
  real sf_out[NSF];
  int  nsf = 2;
  int  seed = 1;

  // state of each pixel: charge since release (C), photocurrent (A), time of the last update (ns)
  real q[8], iph[8], t_q[8];
  real col, hr, hs;
  real v_hs, v_hr;

  // CTIA: charge over Cf with the loop's finite gain, clipped at the top of its swing
  function automatic real ctia_out(input int k);
    real v;
    if (rst[k]) return v_rst + off_pix[k];
    v = v_rst + off_pix[k] + q[k] / cf_eff * (1.0 - 1.0 / (a0 * beta));
    return (v > v_top) ? v_top : v;
  endfunction

  // follower: linear between the table's points, its end slopes beyond
  function automatic real sf(input real v);
    int i;
    i = 0;
    while (i < nsf - 2 && v > sf_in[i + 1]) i = i + 1;
    return sf_out[i] + (v - sf_in[i]) * (sf_out[i + 1] - sf_out[i]) / (sf_in[i + 1] - sf_in[i]);
  endfunction

  // one CDS sample's noise: half the read's variance in each of the two samples
  function automatic real noise();
    return (sigma_v / $sqrt(2.0)) * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // fold the photocurrent into the charge up to now; in reset the switch drains it
  function automatic void integrate(input int k);
    if (!rst[k]) q[k] = q[k] + iph[k] * ($realtime - t_q[k]) * 1.0e-9;
    t_q[k] = $realtime;
  endfunction

  task automatic set_light(input integer k, input real amps);
    integrate(k);
    iph[k] = amps;
  endtask

  task automatic read_params(input string file);
    integer fd, r, i;
    string name;
    real v;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "kiecol_model: cannot open %s", file);
    while (!$feof(fd)) begin
      r = $fscanf(fd, "%s", name);
      if (r != 1) break;
      if (name.substr(0, 0) == "#") r = $fgets(name, fd);
      else if (name == "sf") begin
        r = $fscanf(fd, "%f %f", sf_in[nsf], sf_out[nsf]);
        if (r != 2 || nsf == NSF) $fatal(1, "kiecol_model: bad follower point in %s", file);
        nsf = nsf + 1;
      end else if (name == "off_pix") begin
        r = $fscanf(fd, "%d %f", i, v);
        if (r != 2 || i < 0 || i > 7) $fatal(1, "kiecol_model: bad pixel offset in %s", file);
        off_pix[i] = v;
      end else begin
        r = $fscanf(fd, "%f", v);
        if (r != 1) $fatal(1, "kiecol_model: no value for %s in %s", name, file);
        // Icarus compares strings in if, not in case
        if (name == "cf_eff") cf_eff = v;
        else if (name == "ct_eff") ct_eff = v;
        else if (name == "ct_drawn") ct_drawn = v;
        else if (name == "a0") a0 = v;
        else if (name == "beta") beta = v;
        else if (name == "v_rst") v_rst = v;
        else if (name == "v_top") v_top = v;
        else if (name == "dv") dv = v;
        else if (name == "col_idle") col_idle = v;
        else if (name == "g_hold_s") g_hold_s = v;
        else if (name == "ped_s") ped_s = v;
        else if (name == "g_hold_r") g_hold_r = v;
        else if (name == "ped_r") ped_r = v;
        else if (name == "g_buf_p") g_buf_p = v;
        else if (name == "g_buf_n") g_buf_n = v;
        else if (name == "off_p") off_p = v;
        else if (name == "off_n") off_n = v;
        else if (name == "sigma_v") sigma_v = v;
        else $fatal(1, "kiecol_model: unknown parameter %s in %s", name, file);
      end
    end
    $fclose(fd);
  endtask

  initial begin
    string file;
    for (int k = 0; k < 8; k++) begin
      q[k] = 0.0;
      iph[k] = 0.0;
      t_q[k] = 0.0;
      off_pix[k] = 0.0;
    end
    // a straight follower by default, tt's between 1 and 2 V
    sf_in[0] = 0.0;  sf_out[0] = -0.528;
    sf_in[1] = 3.0;  sf_out[1] = 1.947;
    if ($value$plusargs("model_params=%s", file)) begin
      nsf = 0;
      read_params(file);
      if (nsf < 2) $fatal(1, "kiecol_model: fewer than two follower points in %s", file);
    end
    if ($value$plusargs("model_seed=%d", seed)) ;
    hr = g_hold_r * col_idle + ped_r;
    hs = g_hold_s * col_idle + ped_s;
  end

  // reset: the charge is drained while rst is high, and counts from the release
  for (genvar k = 0; k < 8; k++) begin : g_pix
    always @(rst[k]) begin
      q[k] = 0.0;
      t_q[k] = $realtime;
    end
  end

  // TREF steps down by dV: charge dV Ct into every pixel out of reset, the sign of photo charge
  always @(tstep) begin
    for (int k = 0; k < 8; k++) begin
      if (!rst[k]) q[k] = q[k] + (tstep ? 1.0 : -1.0) * dv * ct_eff;
    end
  end

  // column: the selected pixel's follower; with two selected, the higher one wins
  function automatic real column();
    real c, v;
    c = col_idle;
    for (int k = 0; k < 8; k++) begin
      if (sel[k]) begin
        integrate(k);
        v = sf(ctia_out(k));
        if (v > c) c = v;
      end
    end
    return c;
  endfunction

  // holds: each samples the column when its switch opens
  always @(negedge shr) hr = g_hold_r * column() + ped_r + noise();
  always @(negedge shs) hs = g_hold_s * column() + ped_s + noise();

  // buffers
  always @* begin
    outp = g_buf_p * hs + off_p;
    outn = g_buf_n * hr + off_n;
  end

endmodule

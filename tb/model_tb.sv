// ============================================================================
// model_tb.sv: Icarus testbench of the modulator model
// ============================================================================
`timescale 1ns / 1ps

module model_tb;
  localparam real PI         = 3.14159265358979;
  localparam real FULL_SCALE = 39.0e-15;
  localparam real HALF_CLOCK = 200.0;

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------
  real vdd, cref1, cint1, cx, cs2, ci2, cref2, cin2;
  real a1_gain_db, a1_ugf_hz, a2_gain_db, a2_ugf_hz;
  real retention1, vos1, vos_comp, qnoise, t_settle, ofs_step;
  real dcfs, dcfs_after, amplitude;
  int  seed, cycles, step, sine_bin, sine_count, record, ofs;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  real  dc    = 0.0;
  logic bs;
  real  x1, x2;
  int   out, k;
  string path;

  task automatic need_real(input string name, output real value);
    string format;
    format = {name, "=%f"};
    if (!$value$plusargs(format, value))
      $fatal(1, "missing parameter +%s", name);
  endtask

  task automatic need_int(input string name, output int value);
    string format;
    format = {name, "=%d"};
    if (!$value$plusargs(format, value))
      $fatal(1, "missing parameter +%s", name);
  endtask

  // ----------------------------------------------------------------------------
  // Model
  // ----------------------------------------------------------------------------
  enacel_model dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .dc         (dc),
    .ofs        (ofs),
    .ofs_step   (ofs_step),
    .vdd        (vdd),
    .cref1      (cref1),
    .cint1      (cint1),
    .cx         (cx),
    .cs2        (cs2),
    .ci2        (ci2),
    .cref2      (cref2),
    .cin2       (cin2),
    .a1_gain_db (a1_gain_db),
    .a1_ugf_hz  (a1_ugf_hz),
    .a2_gain_db (a2_gain_db),
    .a2_ugf_hz  (a2_ugf_hz),
    .retention1 (retention1),
    .vos1       (vos1),
    .vos_comp   (vos_comp),
    .qnoise     (qnoise),
    .t_settle   (t_settle),
    .seed       (seed),
    .bs         (bs),
    .x1         (x1),
    .x2         (x2)
  );

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  initial begin
    need_real("vdd",        vdd);
    need_real("cref1",      cref1);
    need_real("cint1",      cint1);
    need_real("cx",         cx);
    need_real("cs2",        cs2);
    need_real("ci2",        ci2);
    need_real("cref2",      cref2);
    need_real("cin2",       cin2);
    need_real("a1_gain_db", a1_gain_db);
    need_real("a1_ugf_hz",  a1_ugf_hz);
    need_real("a2_gain_db", a2_gain_db);
    need_real("a2_ugf_hz",  a2_ugf_hz);
    need_real("retention1", retention1);
    need_real("vos1",       vos1);
    need_real("vos_comp",   vos_comp);
    need_real("qnoise",     qnoise);
    need_real("t_settle",   t_settle);
    need_real("ofs_step",   ofs_step);
    need_real("dcfs",       dcfs);
    need_real("dcfs_after", dcfs_after);
    need_real("amplitude",  amplitude);
    need_int ("seed",       seed);
    need_int ("cycles",     cycles);
    need_int ("step",       step);
    need_int ("bin",        sine_bin);
    need_int ("count",      sine_count);
    need_int ("record",     record);
    need_int ("ofs",        ofs);
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "missing parameter +out");

    out = $fopen(path, "w");
    if (out == 0)
      $fatal(1, "cannot write %s", path);

    // reset
    // Released late in p2 like the transistor bench, so the next rising
    // edge starts cycle 0.
    #5  rst_n = 1'b0;
    #545 rst_n = 1'b1;

    // one line a cycle, taken at three quarters of the cycle
    for (k = 0; k < cycles; k++) begin
      @(posedge clk);
      dc = FULL_SCALE * ((k < step ? dcfs : dcfs_after)
                         + amplitude * $sin(2.0 * PI * sine_bin * k / sine_count));
      #(1.5 * HALF_CLOCK);
      if (record)
        $fwrite(out, "%0d %.17e %.17e\n", bs, x1, x2);
      else
        $fwrite(out, "%0d\n", bs);
    end

    $fclose(out);
    $finish;
  end

  // ----------------------------------------------------------------------------
  // Clock, p1 while high
  // ----------------------------------------------------------------------------
  always #(HALF_CLOCK) clk = ~clk;
endmodule

// ============================================================================
// enacel_model.sv: real-number model of the Enacel modulator
// ============================================================================
module enacel_model (
  input  logic clk,
  input  logic rst_n,
  input  real  dc,
  input  int   ofs,
  input  real  ofs_step,
  input  real  vdd,
  input  real  cref1,
  input  real  cint1,
  input  real  cx,
  input  real  cs2,
  input  real  ci2,
  input  real  cref2,
  input  real  cin2,
  input  real  a1_gain_db,
  input  real  a1_ugf_hz,
  input  real  a2_gain_db,
  input  real  a2_ugf_hz,
  input  real  retention1,
  input  real  vos1,
  input  real  vos_comp,
  input  real  qnoise,
  input  real  t_settle,
  input  int   seed,
  output logic bs,
  output real  x1,
  output real  x2
);
  logic v;

  integ1_model integ1 (
    .clk       (clk),
    .rst_n     (rst_n),
    .bs        (bs),
    .dc        (dc),
    .ofs       (ofs),
    .ofs_step  (ofs_step),
    .vexc      (vdd),
    .cref1     (cref1),
    .cint1     (cint1),
    .cx        (cx),
    .gain_db   (a1_gain_db),
    .ugf_hz    (a1_ugf_hz),
    .t_settle  (t_settle),
    .retention (retention1),
    .vos       (vos1),
    .qnoise    (qnoise),
    .seed      (seed),
    .x1        (x1)
  );

  integ2_model integ2 (
    .clk      (clk),
    .rst_n    (rst_n),
    .v        (v),
    .x1       (x1),
    .vexc     (vdd),
    .cs2      (cs2),
    .ci2      (ci2),
    .cref2    (cref2),
    .cin2     (cin2),
    .gain_db  (a2_gain_db),
    .ugf_hz   (a2_ugf_hz),
    .t_settle (t_settle),
    .x2       (x2)
  );

  comparator_model comparator (
    .clk   (clk),
    .rst_n (rst_n),
    .x2    (x2),
    .vos   (vos_comp),
    .v     (v)
  );

  bitreg_model bitreg (
    .clk   (clk),
    .rst_n (rst_n),
    .v     (v),
    .bs    (bs)
  );
endmodule

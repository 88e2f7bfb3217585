// ============================================================================
// integ1_model.sv: first integrator, CDS C/V stage
// ============================================================================
module integ1_model (
  input  logic clk,
  input  logic rst_n,
  input  logic bs,
  input  real  dc,
  input  int   ofs,
  input  real  ofs_step,
  input  real  vexc,
  input  real  cref1,
  input  real  cint1,
  input  real  cx,
  input  real  gain_db,
  input  real  ugf_hz,
  input  real  t_settle,
  input  real  retention,
  input  real  vos,
  input  real  qnoise,
  input  int   seed,
  output real  x1
);
  localparam real PI = 3.14159265358979;

  real beta;
  real gain;
  real transfer;
  real dac;
  real charge;
  int  state;

  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      x1    <= 0.0;
      state =  seed;
    end else begin
      // charge-transfer factor of the p2 loop
      beta     = cint1 / (cint1 + cx);
      gain     = $pow(10.0, gain_db / 20.0);
      transfer = (1.0 - $exp(-2.0 * PI * ugf_hz * beta * t_settle))
               / (1.0 + 1.0 / (gain * beta));

      // $dist_normal returns integers, so the unit deviate is drawn with a
      // deviation of 1e6 and scaled back.
      dac    = bs ? 1.0 : -1.0;
      charge = qnoise * $dist_normal(state, 0, 1000000) / 1.0e6;

      // p2 transfer, the offset DAC adding ofs steps to the sensor's dC
      x1 <= retention * x1
          + transfer * (vexc / cint1) * (dc + ofs * ofs_step - 2.0 * cref1 * dac)
          + (cx / cint1) * vos
          + charge / cint1;
    end
  end
endmodule

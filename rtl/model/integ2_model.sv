// ============================================================================
// integ2_model.sv: second integrator with DAC2
// ============================================================================
module integ2_model (
  input  logic clk,
  input  logic rst_n,
  input  logic v,
  input  real  x1,
  input  real  vexc,
  input  real  cs2,
  input  real  ci2,
  input  real  cref2,
  input  real  cin2,
  input  real  gain_db,
  input  real  ugf_hz,
  input  real  t_settle,
  output real  x2
);
  localparam real PI = 3.14159265358979;

  real beta;
  real gain;
  real residue;
  real static_gain;
  real retention;
  real transfer;
  real dac;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      x2 <= 0.0;
    else begin
      // finite-gain SC integrator
      // Only Ci2 and Cin2 hold the summing node while x1 is sampled, so the
      // retention is the ratio of the node's charge balances before and after
      // the transfer. A partial settle leaves the residue of the old output.
      beta        = ci2 / (ci2 + cs2 + cref2 + cin2);
      gain        = $pow(10.0, gain_db / 20.0);
      residue     = $exp(-2.0 * PI * ugf_hz * beta * t_settle);
      static_gain = 1.0 / (1.0 + 1.0 / (gain * beta));
      retention   = (1.0 + (1.0 + cin2 / ci2) / gain) * static_gain * (1.0 - residue) + residue;
      transfer    = static_gain * (1.0 - residue);

      // p1 integration of the p2 samples
      dac = v ? 1.0 : -1.0;
      x2 <= retention * x2
          + transfer * ((cs2 / ci2) * x1 - (2.0 * cref2 * vexc / ci2) * dac);
    end
  end
endmodule

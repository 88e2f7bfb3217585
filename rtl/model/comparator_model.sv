// ============================================================================
// comparator_model.sv: StrongARM comparator with SR latch
// ============================================================================
module comparator_model (
  input  logic clk,
  input  logic rst_n,
  input  real  x2,
  input  real  vos,
  output logic v
);
  // Decision at the end of p1
  // The transistor SR latch has no reset. The model clears it with the
  // loop to fix the first DAC2 charge after reset.
  always @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      v <= 1'b0;
    else
      v <= (x2 + vos >= 0.0);
  end
endmodule

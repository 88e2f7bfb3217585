// ============================================================================
// bitreg_model.sv: DAC1 bit register, cleared by reset
// ============================================================================
module bitreg_model (
  input  logic clk,
  input  logic rst_n,
  input  logic v,
  output logic bs
);
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      bs <= 1'b0;
    else
      bs <= v;
  end
endmodule

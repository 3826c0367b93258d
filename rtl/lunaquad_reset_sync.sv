// Reset that asserts at once and releases on the second edge of its own clock.
module lunaquad_reset_sync (
  input  logic clk,
  input  logic rst_n_in,
  output logic rst_n_out
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n_in)
    if (!rst_n_in) {rst_n_out, meta} <= 2'b00;
    else           {rst_n_out, meta} <= {meta, 1'b1};
endmodule

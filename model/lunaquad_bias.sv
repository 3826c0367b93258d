// Bias model: the tail currents and references come up a settling time after pd falls.
module lunaquad_bias (
  input  logic pd,
  output logic ready
);
  import lunaquad_model_pkg::*;

  real settle;
  int  generation = 0;

  initial begin
    settle = parameter_value("bias_settle_s");
    if (settle < 0.0) $fatal(1, "bias_settle_s is negative");
    ready = 0;
  end

  always @(pd) begin
    generation++;
    ready = 0;
    if (pd == 1'b0) begin
      fork
        wake(generation);
      join_none
    end
  end

  // The generation goes in as an argument, so that each wake-up keeps its own copy in Icarus too.
  task automatic wake(int mine);
    #(settle);
    if (mine == generation && pd == 1'b0) ready = 1;
  endtask
endmodule

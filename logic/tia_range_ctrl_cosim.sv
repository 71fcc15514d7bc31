// tia_range_ctrl with one input and one output vector for ngspice's d_cosim
`timescale 1ps/1ps

module tia_range_ctrl_cosim (
  input  logic [5:0] inputs,
  output logic [2:0] outputs
);

  tia_range_ctrl ctrl (
    .clk          (inputs[5]),
    .power_down   (inputs[4]),
    .auto_range   (inputs[3]),
    .range_low    (inputs[2]),
    .light        (inputs[1]),
    .over         (inputs[0]),
    .range_sel    (outputs[2]),
    .range_state  (outputs[1]),
    .detect_enable(outputs[0])
  );

endmodule

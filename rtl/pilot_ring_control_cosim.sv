// d_cosim view of pilot_ring_control, with one input and one output vector.

module pilot_ring_control_cosim (
    input  logic [8:0] inputs,
    output logic [8:0] outputs
);

  logic       clk;
  logic       reset_n;
  logic       power_down;
  logic [6:1] decision;
  logic       phase_sample;
  logic       phase_quantize;
  logic       phase_amplify;
  logic [2:0] code;
  logic       ready;
  logic       amplify_marker;
  logic       awake;

  // d_cosim hands the first node of each list to the most significant bit, so the
  // concatenations below follow the node order of the control_logic subcircuit.
  assign {clk, reset_n, power_down,
          decision[1], decision[2], decision[3],
          decision[4], decision[5], decision[6]} = inputs;

  assign outputs = {phase_sample, phase_quantize, phase_amplify,
                    code[0], code[1], code[2], ready, amplify_marker, awake};

  pilot_ring_control control (
      .clk,
      .reset_n,
      .power_down,
      .decision,
      .phase_sample,
      .phase_quantize,
      .phase_amplify,
      .code,
      .ready,
      .amplify_marker,
      .awake
  );

endmodule

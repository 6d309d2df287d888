// Switching activity of the routed pilot_ring_control over 28 conversions, for OpenSTA
`timescale 1ns / 1ps

module activity_tb;

  reg        clk = 1'b0;
  reg        reset_n = 1'bx;
  reg        power_down = 1'b0;
  reg  [6:1] decision = 6'd0;
  wire [2:0] code;
  wire       phase_sample;
  wire       phase_quantize;
  wire       phase_amplify;
  wire       ready;
  wire       amplify_marker;
  wire       awake;
  integer    conversion = 0;
  integer    first;

  pilot_ring_control dut (
      .clk(clk),
      .reset_n(reset_n),
      .power_down(power_down),
      .decision(decision),
      .phase_sample(phase_sample),
      .phase_quantize(phase_quantize),
      .phase_amplify(phase_amplify),
      .code(code),
      .ready(ready),
      .amplify_marker(amplify_marker),
      .awake(awake)
  );

  always #2.5 clk = ~clk;

  // The comparators read 0 in P1 and take their decisions in PQ, each conversion one more
  // than the last, so every code comes up.
  always @(posedge phase_sample) decision <= 6'd0;

  always @(posedge phase_quantize) begin
    decision <= 6'b111111 >> (6 - conversion % 7);
    conversion = conversion + 1;
  end

  initial begin
    #0.5 reset_n = 1'b0;
    #20 reset_n = 1'b1;
    wait (ready === 1'b1);
    $dumpfile("activity.vcd");
    $dumpvars(0, activity_tb.dut);
    first = conversion;
    #1120 $display("conversions = %0d", conversion - first);
    $finish;
  end

endmodule

// Reset and power-down of pilot_ring_control: counts output bits that are x or z.
`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       reset_n = 1'bx;
  logic       power_down = 1'b0;
  logic [6:1] decision = 6'b010110;
  logic [8:0] outputs;
  integer     unknown = 0;
  integer     checks = 0;

  pilot_ring_control control (
      .clk,
      .reset_n,
      .power_down,
      .decision,
      .phase_sample  (outputs[7]),
      .phase_quantize(outputs[6]),
      .phase_amplify (outputs[5]),
      .code          (outputs[4:2]),
      .ready         (outputs[1]),
      .amplify_marker(outputs[0]),
      .awake         (outputs[8])
  );

  always #2.5 clk = ~clk;

  task automatic check(input string where);
    checks += 1;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown += 1;
        $display("unknown output bit %0d %s at %0t", bit_index, where, $time);
      end
    end
  endtask

  initial begin
    // reset with the clock running
    // reset_n starts unknown, because a level held from time zero makes no edge for
    // the flops' asynchronous clear.
    #0.5 reset_n = 1'b0;
    #0.5 check("in reset");
    #20 check("in reset");
    reset_n = 1'b1;
    repeat (30) @(negedge clk) check("running");

    // power-down in mid-amplification, clock running
    wait (outputs[5]);
    #7 power_down = 1'b1;
    #0.1 check("at power-down");
    repeat (4) @(negedge clk) check("in power-down");

    // clock stopped during power-down
    wait (!clk);
    force clk = 1'b0;
    #100 check("clock stopped");
    power_down = 1'b0;
    #20 release clk;
    repeat (30) @(negedge clk) check("after wake");

    // reset with the clock stopped high
    wait (clk);
    force clk = 1'b1;
    reset_n = 1'b0;
    #0.1 check("reset, clock high");
    #20 reset_n = 1'b1;
    release clk;
    repeat (30) @(negedge clk) check("after reset");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

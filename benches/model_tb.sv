// Model testbench of python/pilot_ring/model.py: the whole-stage bench timing, one line a conversion.
`timescale 1ns / 1ps

// Icarus 13 cannot hand a string parameter on from another parameter, so the parameter file
// comes in as a macro and reaches the model as a literal.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "model.params"
`endif

module model_tb #(
    parameter int SEED = 1
);

  logic       clk = 1'b0;
  logic       reset_n = 1'b0;
  logic       power_down = 1'b1;
  real        vin = 0.0;
  real        residue;
  logic [6:1] decision;
  logic       phase_sample;
  logic       phase_quantize;
  logic       phase_amplify;
  logic [2:0] code;
  logic       ready;
  logic       amp;
  logic       awake;
  int         printed = 0;
  int         conversions = 0;
  string      points;

  pilot_ring_model #(.PARAMETERS(`MODEL_PARAMETERS), .SEED(SEED)) model (.*);

  initial begin
    if (!$value$plusargs("points=%s", points) || !$value$plusargs("conversions=%d", conversions)
        || conversions < 1)
      $fatal(1, "the run needs +points=FILE and +conversions=N");
  end

  always #2.5 clk = ~clk;

  // Release, and a second power-down when the run asks for one
  real sleep_from = 0.0;
  real sleep_until = 0.0;

  initial begin
    if ($value$plusargs("sleep_from=%f", sleep_from) != $value$plusargs("sleep_until=%f", sleep_until)
        || sleep_until < sleep_from || (sleep_from != 0.0 && sleep_from < 20.0))
      $fatal(1, "+sleep_from and +sleep_until must come together, in order, after the release");
    #10 power_down = 1'b0;
    #10 reset_n = 1'b1;
    if (sleep_until > sleep_from) begin
      #(sleep_from - $realtime) power_down = 1'b1;
      #(sleep_until - sleep_from) power_down = 1'b0;
    end
  end

  // Input points
  initial begin
    int  file;
    int  fields;
    int  line_number;
    real time_ns;
    real volts;

    #0;
    file = $fopen(points, "r");
    if (file == 0) $fatal(1, "cannot open %s", points);
    line_number = 0;
    forever begin
      fields = $fscanf(file, "%f %f\n", time_ns, volts);
      if (fields == -1) break;
      line_number++;
      if (fields != 2) $fatal(1, "%s line %0d is not a time and a value", points, line_number);
      if (time_ns < $realtime) $fatal(1, "%s line %0d goes back in time", points, line_number);
      #(time_ns - $realtime);
      vin = volts;
    end
    $fclose(file);
  end

  // One line a conversion, when its P2 ends and CODE is its own
  always @(negedge phase_amplify) begin
    if (reset_n && !power_down) begin
      $display("conversion %0d %.9f %0d %0d %.9f", printed, model.sampled_vin,
               $countones(decision) - 3, code, residue);
      printed++;
      if (printed == conversions) $finish;
    end
  end

  initial begin
    #1;
    #(80.0 + 40.0 * conversions + sleep_until - sleep_from);
    $fatal(1, "only %0d of %0d conversions after %.1f ns", printed, conversions, $realtime);
  end

endmodule

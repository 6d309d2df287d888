// Conversion and wake control of the pilot-ring stage.
// An 8-tick counter drives the sample (ticks 0-2), quantize (tick 3) and amplify
// (ticks 4-7) phase requests from flops, and the clock driver turns them into the
// non-overlapping switch phases. Reset and power-down clear every flop at once, and
// their release passes a two-flop synchronizer, so the first tick after wake is tick 0.
// AWAKE holds the analog in power-down until the release is through the synchronizer,
// one tick before tick 0. CODE is the count of ones among the frozen decisions, and
// READY rises with the third conversion after release.

`timescale 1ns / 1ps

module pilot_ring_control (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       power_down,
    input  logic [6:1] decision,
    output logic       phase_sample,
    output logic       phase_quantize,
    output logic       phase_amplify,
    output logic [2:0] code,
    output logic       ready,
    output logic       amplify_marker,
    output logic       awake
);

  localparam logic [2:0] LAST_SAMPLE_TICK = 3'd2;
  localparam logic [2:0] QUANTIZE_TICK    = 3'd3;
  localparam logic [2:0] CODE_TICK        = 3'd5;
  localparam logic [1:0] READY_CONVERSION = 2'd3;

  logic       clear_n;
  logic [1:0] release_sync;
  logic       running;
  logic [2:0] tick;
  logic [2:0] next_tick;
  logic [1:0] conversions;
  logic [2:0] ones;

  assign clear_n = reset_n & ~power_down;

  // Reset release
  // The synchronizer holds once the logic runs, so synthesis can stop its clock.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)      release_sync <= 2'b00;
    else if (!running) release_sync <= {release_sync[0], 1'b1};
  end

  // The analog leaves power-down a tick ahead of tick 0, which gives the bias a head start.
  assign awake = release_sync[1];

  // Tick counter and phase flops
  // Exactly one phase request is high in every tick, and none before the first, so
  // their OR serves as the run flag without a flop of its own.
  assign running   = phase_sample | phase_quantize | phase_amplify;
  assign next_tick = running ? tick + 3'd1 : 3'd0;

  // These flops load on every edge, so they get no enable. Before the release
  // NEXT_TICK is 0, and only the sample request needs the synchronizer to stay low.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      tick           <= 3'd0;
      phase_sample   <= 1'b0;
      phase_quantize <= 1'b0;
      phase_amplify  <= 1'b0;
      amplify_marker <= 1'b0;
    end else begin
      tick           <= next_tick;
      phase_sample   <= release_sync[1] && next_tick <= LAST_SAMPLE_TICK;
      phase_quantize <= next_tick == QUANTIZE_TICK;
      phase_amplify  <= next_tick > QUANTIZE_TICK;
      amplify_marker <= next_tick > QUANTIZE_TICK;
    end
  end

  // Decision code
  assign ones = 3'(decision[1]) + 3'(decision[2]) + 3'(decision[3])
              + 3'(decision[4]) + 3'(decision[5]) + 3'(decision[6]);

  // CODE changes on the edge that starts tick 5, one tick into amplification, when the
  // comparators have been frozen since the end of tick 3. It holds until the same edge
  // of the next conversion. READY rises on the edge that registers the third code.
  // The count and READY take no enable of their own, so all three share one clock gate.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      code        <= 3'd0;
      conversions <= 2'd0;
      ready       <= 1'b0;
    end else if (running && next_tick == CODE_TICK) begin
      code        <= ones;
      conversions <= conversions + 2'(conversions != READY_CONVERSION);
      ready       <= ready | (conversions == READY_CONVERSION - 2'd1);
    end
  end

endmodule

// Self-checking bench of the control logic, run inside the stage model
`timescale 1ns / 1ps

`ifndef LOGIC_PARAMETERS
`define LOGIC_PARAMETERS "ideal.params"
`endif

module logic_tb;

  localparam real HALF_PERIOD_NS  = 2.5;
  localparam int  TICKS           = 8;
  localparam int  SAMPLE_TICKS    = 3;
  localparam int  QUANTIZE_TICK   = 3;
  localparam int  CODE_TICK       = 5;
  localparam int  READY_CODES     = 3;
  localparam int  AWAKE_EDGE      = 2;
  localparam int  FIRST_TICK_EDGE = 3;
  localparam int  CODES           = 7;

  // One input level inside each decision segment of the ideal thresholds
  real levels [CODES] = '{-0.45, -0.30, -0.15, 0.0, 0.15, 0.30, 0.45};
  int  reset_ticks [2] = '{1, 6};

  // Stage
  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       reset_n = 1'bx;
  logic       power_down = 1'b0;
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

  pilot_ring_model #(
      .PARAMETERS(`LOGIC_PARAMETERS),
      .SEED      (1)
  ) model (
      .clk,
      .reset_n,
      .power_down,
      .vin,
      .residue,
      .decision,
      .phase_sample,
      .phase_quantize,
      .phase_amplify,
      .code,
      .ready,
      .amp,
      .awake
  );

  always #HALF_PERIOD_NS if (clock_running) clk = ~clk;

  // Checks
  typedef enum int {
    PHASE_OVERLAP, PHASE_ORDER, PHASE_STATE, CODE, CODE_COVERAGE, READY, AMP, AWAKE,
    CLEAR, WAKE, CLOCK_STOPPED, RESIDUE_CLEAR, GROUPS
  } group_t;

  string group_name [GROUPS] = '{
    "phase_overlap", "phase_order", "phase_state", "code", "code_coverage", "ready", "amp",
    "awake", "clear", "wake", "clock_stopped", "residue_clear"
  };

  int checks [GROUPS];
  int failures = 0;
  int total = 0;

  initial foreach (checks[group]) checks[group] = 0;

  task automatic check(input group_t group, input bit passed, input string what);
    checks[group]++;
    if (!passed) begin
      failures++;
      $display("failed %s: %s at %.3f ns", group_name[group], what, $realtime);
    end
  endtask

  function automatic logic [8:0] outputs();
    return {phase_sample, phase_quantize, phase_amplify, code, ready, amp, awake};
  endfunction

  typedef enum int {NONE, SAMPLE, QUANTIZE, AMPLIFY, MIXED} phase_t;

  // Expected state
  // RESET_N starts unknown, and an unknown level counts as reset.
  wire clear = reset_n !== 1'b1 || power_down === 1'b1;

  int         edges = 0;
  int         codes = 0;
  logic [2:0] expected_code = '0;
  bit         code_seen [CODES];
  phase_t     run_phase = NONE;
  int         run_length = 0;
  bit         watching = 0;
  int         awake_edge = 0;

  initial foreach (code_seen[value]) code_seen[value] = 0;

  function automatic bit running();
    return !clear && edges >= FIRST_TICK_EDGE;
  endfunction

  function automatic int tick();
    return running() ? (edges - FIRST_TICK_EDGE) % TICKS : -1;
  endfunction

  always @(clear) begin
    if (clear) begin
      edges = 0;
      codes = 0;
      expected_code = '0;
      run_phase = NONE;
      run_length = 0;
      watching = 0;
    end
  end

  // The decisions are read on the edge itself, before the logic's flops update.
  always @(posedge clk) begin
    if (!clear) begin
      edges++;
      if (tick() == CODE_TICK) begin
        check(CODE, !$isunknown(decision), $sformatf("decision %b on the edge of tick 5", decision));
        expected_code = 3'($countones(decision));
        if (expected_code < CODES) code_seen[expected_code] = 1;
        codes++;
      end
    end
    #1 compare("1 ns after the edge");
    follow_order();
    follow_wake();
    #3 compare("1 ns before the next edge");
  end

  task automatic compare(input string when);
    int now = tick();
    check(PHASE_STATE, phase_sample === (now >= 0 && now < SAMPLE_TICKS),
          $sformatf("phase_sample %b in tick %0d, %s", phase_sample, now, when));
    check(PHASE_STATE, phase_quantize === (now == QUANTIZE_TICK),
          $sformatf("phase_quantize %b in tick %0d, %s", phase_quantize, now, when));
    check(PHASE_STATE, phase_amplify === (now > QUANTIZE_TICK),
          $sformatf("phase_amplify %b in tick %0d, %s", phase_amplify, now, when));
    check(AMP, amp === (now > QUANTIZE_TICK), $sformatf("AMP %b in tick %0d, %s", amp, now, when));
    check(AWAKE, awake === (!clear && edges >= AWAKE_EDGE),
          $sformatf("AWAKE %b on edge %0d after the release, %s", awake, edges, when));
    check(CODE, code === expected_code, $sformatf("CODE %b where %b is due, %s", code, expected_code, when));
    check(READY, ready === (!clear && codes >= READY_CODES),
          $sformatf("READY %b after %0d codes, %s", ready, codes, when));
  endtask

  // Phase order
  // Each run of a phase must last its ticks and hand over to the next phase. A run that
  // power-down or reset cuts short is not judged.
  function automatic phase_t phase_now();
    case ({phase_sample, phase_quantize, phase_amplify})
      3'b000:  return NONE;
      3'b100:  return SAMPLE;
      3'b010:  return QUANTIZE;
      3'b001:  return AMPLIFY;
      default: return MIXED;
    endcase
  endfunction

  task automatic follow_order();
    phase_t now = phase_now();
    if (clear) return;
    if (now == run_phase) begin
      run_length++;
      return;
    end
    case (run_phase)
      SAMPLE:   check(PHASE_ORDER, now == QUANTIZE && run_length == SAMPLE_TICKS,
                      $sformatf("sample for %0d ticks, then %s", run_length, now.name()));
      QUANTIZE: check(PHASE_ORDER, now == AMPLIFY && run_length == 1,
                      $sformatf("quantize for %0d ticks, then %s", run_length, now.name()));
      AMPLIFY:  check(PHASE_ORDER, now == SAMPLE && run_length == TICKS - SAMPLE_TICKS - 1,
                      $sformatf("amplify for %0d ticks, then %s", run_length, now.name()));
      default:  check(PHASE_ORDER, now == SAMPLE, $sformatf("%s, then %s", run_phase.name(), now.name()));
    endcase
    run_phase = now;
    run_length = 1;
  endtask

  always @(phase_sample, phase_quantize, phase_amplify) begin
    #0.01 check(PHASE_OVERLAP, phase_now() != MIXED,
                $sformatf("phase requests %b together", {phase_sample, phase_quantize, phase_amplify}));
  end

  always @(amp, phase_amplify) begin
    #0.01 check(AMP, amp === phase_amplify, $sformatf("AMP %b beside phase_amplify %b", amp, phase_amplify));
  end

  // Wake
  // After a release AWAKE must rise on the second edge and tick 0 start on the third.
  task automatic follow_wake();
    if (!watching || clear) return;
    if (awake === 1'b1 && awake_edge == 0) awake_edge = edges;
    if (phase_sample === 1'b1 || edges > FIRST_TICK_EDGE) begin
      check(WAKE, phase_sample === 1'b1 && awake_edge == AWAKE_EDGE && edges == FIRST_TICK_EDGE,
            $sformatf("AWAKE on edge %0d and sample %b on edge %0d after the release",
                      awake_edge, phase_sample, edges));
      watching = 0;
    end
  endtask

  // Input
  // Each conversion takes the next level, so every code comes up once in seven conversions.
  int level_index = 0;

  always @(posedge phase_sample) begin
    vin = levels[level_index % CODES];
    level_index++;
  end

  // Stimulus
  task automatic cleared_now(input string what);
    #0.1 check(CLEAR, outputs() === '0, $sformatf("outputs %b after %s", outputs(), what));
  endtask

  task automatic release_now(input string what);
    check(RESIDUE_CLEAR, residue == 0.0, $sformatf("residue %g V before %s", residue, what));
    power_down = 1'b0;
    reset_n = 1'b1;
    watching = 1;
    awake_edge = 0;
    #0.1 check(WAKE, outputs() === '0, $sformatf("outputs %b at %s", outputs(), what));
  endtask

  // Returns 0.5 ns after the edge that starts the tick.
  task automatic wait_tick(input int wanted);
    do begin
      @(posedge clk);
      #0.5;
    end while (tick() != wanted);
  endtask

  task automatic run_conversions(input int count);
    repeat (count * TICKS) @(posedge clk);
  endtask

  initial begin
    // Reset with the clock running
    // RESET_N falls from unknown, since a level held from time zero makes no edge for the
    // flops' asynchronous clear.
    #0.5 reset_n = 1'b0;
    cleared_now("reset");
    #20;
    @(negedge clk) #1 release_now("the first release");
    run_conversions(10);

    // Power-down in every tick
    for (int wanted = 0; wanted < TICKS; wanted++) begin
      wait_tick(wanted);
      #1.5 power_down = 1'b1;
      cleared_now($sformatf("PD in tick %0d", wanted));
      repeat (2) @(posedge clk);
      @(negedge clk) #1 release_now($sformatf("the release of PD from tick %0d", wanted));
      run_conversions(4);
    end

    // PD pulse of 2 ns, between two edges
    wait_tick(4);
    #0.7 power_down = 1'b1;
    cleared_now("a short PD pulse");
    #1.9 release_now("the end of a short PD pulse");
    run_conversions(4);

    // Reset in mid-conversion
    foreach (reset_ticks[index]) begin
      wait_tick(reset_ticks[index]);
      #1.5 reset_n = 1'b0;
      cleared_now($sformatf("reset in tick %0d", reset_ticks[index]));
      repeat (2) @(posedge clk);
      @(negedge clk) #1 release_now("the release of a reset in mid-conversion");
      run_conversions(4);
    end

    // CLK stopped during power-down, and PD released before it runs again
    wait_tick(2);
    #1.5 power_down = 1'b1;
    cleared_now("PD before the clock stops");
    @(negedge clk) clock_running = 1'b0;
    #50 check(CLOCK_STOPPED, outputs() === '0, $sformatf("outputs %b in PD with CLK stopped", outputs()));
    release_now("the release of PD with CLK stopped");
    #50 check(CLOCK_STOPPED, outputs() === '0,
              $sformatf("outputs %b after the release with CLK still stopped", outputs()));
    clock_running = 1'b1;
    run_conversions(4);

    // Summary
    for (int value = 0; value < CODES; value++)
      check(CODE_COVERAGE, code_seen[value], $sformatf("CODE %0d never registered", value));
    foreach (checks[group]) begin
      total += checks[group];
      if (checks[group] == 0) begin
        failures++;
        $display("failed %s: no check of the group ran, at %.3f ns", group_name[group], $realtime);
      end
    end
    $display("checks = %0d", total);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20000 $fatal(1, "the logic bench ran past 20 us");
  end

endmodule

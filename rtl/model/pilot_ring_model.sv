// Real-number model of the pilot-ring stage, run around the stage's own control logic.
// Each conversion reads vin at the MDAC's effective sampling instant, adds input-referred
// noise and compares the sum with the six thresholds. The residue is the line of that
// decision segment plus the memory, acquisition, curvature, level-dependent delay, settling and
// wake terms, every figure taken from a parameter file of block simulations at one corner.

`timescale 1ns / 1ps

module pilot_ring_model #(
    parameter string PARAMETERS = "model.params",
    parameter int    SEED       = 1
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       power_down,
    input  real        vin,
    output real        residue,
    output logic [6:1] decision,
    output logic       phase_sample,
    output logic       phase_quantize,
    output logic       phase_amplify,
    output logic [2:0] code,
    output logic       ready,
    output logic       amp,
    output logic       awake
);

  localparam int    LEVELS       = 7;
  localparam int    THRESHOLDS   = 6;
  localparam int    MAX_POINTS   = 8;
  localparam int    WAKE_TERMS   = 4;
  localparam real   ACQUIRE_NS   = 10.0;
  localparam real   CURVE_NS     = 2.0;
  localparam int    HISTORY      = 65536;
  localparam real   GRID_NS      = 0.001;
  // Updates land on the 1 ps grid, so a lookup allows for rounding of the real instant only.
  localparam real   TIME_SLACK   = 1.0e-6;

  // Parameters
  real gain;
  real level [1:LEVELS];
  real memory;
  real sample_delay_ns;
  real acquisition_per_v;
  real curvature_ns2;
  real delay_square_ns_v2;
  real threshold [1:THRESHOLDS];
  int  settle_points;
  real settle_step [1:MAX_POINTS];
  real settle_error [1:MAX_POINTS];
  real noise_uv;
  real wake [1:WAKE_TERMS];

  // Parameter file
  localparam int NAMES = 1 + LEVELS + 5 + THRESHOLDS + 1 + 2 * MAX_POINTS + 1 + WAKE_TERMS;

  string name_list [0:NAMES-1];
  real   value_list [0:NAMES-1];
  int    seen [0:NAMES-1];
  int    table_point [0:NAMES-1];

  function automatic int name_index(input string name);
    for (int index = 0; index < NAMES; index++)
      if (name_list[index] == name) return index;
    return -1;
  endfunction

  function automatic real named(input string name);
    return value_list[name_index(name)];
  endfunction

  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  task automatic read_parameters;
    int    file;
    int    line_number;
    int    fields;
    int    index;
    string line;
    string name;
    string rest;
    real   value;
    real   swap;

    for (int k = 0; k < NAMES; k++) begin
      seen[k] = 0;
      table_point[k] = 0;
    end

    index = 0;
    name_list[index++] = "gain";
    for (int k = 1; k <= LEVELS; k++) name_list[index++] = $sformatf("level_%0d", k);
    name_list[index++] = "memory";
    name_list[index++] = "sample_delay_ns";
    name_list[index++] = "acquisition_per_v";
    name_list[index++] = "curvature_ns2";
    name_list[index++] = "delay_square_ns_v2";
    for (int k = 1; k <= THRESHOLDS; k++) name_list[index++] = $sformatf("threshold_%0d_v", k);
    name_list[index++] = "settle_points";
    for (int k = 1; k <= MAX_POINTS; k++) begin
      table_point[index] = k;
      name_list[index++] = $sformatf("settle_step_%0d_v", k);
      table_point[index] = k;
      name_list[index++] = $sformatf("settle_error_%0d_v", k);
    end
    name_list[index++] = "noise_uv";
    for (int k = 1; k <= WAKE_TERMS; k++) name_list[index++] = $sformatf("wake_%0d_v", k);

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", PARAMETERS);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      fields = $sscanf(line, "%s %s", name, rest);
      if (fields < 1 || name.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %g %s", name, value, rest);
      if (fields != 2 || !finite(value))
        $fatal(1, "%s line %0d: expected a name and one number: %s", PARAMETERS, line_number, line);
      index = name_index(name);
      if (index < 0) $fatal(1, "%s line %0d: unknown name %s", PARAMETERS, line_number, name);
      if (seen[index] != 0) $fatal(1, "%s line %0d: %s given twice", PARAMETERS, line_number, name);
      seen[index] = 1;
      value_list[index] = value;
    end
    $fclose(file);

    // settle_points decides which table names belong in the file
    if (seen[name_index("settle_points")] == 0) $fatal(1, "%s: settle_points is missing", PARAMETERS);
    settle_points = $rtoi(named("settle_points"));
    if (settle_points != named("settle_points") || settle_points < 3 || settle_points > MAX_POINTS)
      $fatal(1, "%s: settle_points must be a whole number from 3 to %0d", PARAMETERS, MAX_POINTS);
    for (int k = 0; k < NAMES; k++) begin
      if (table_point[k] > settle_points && seen[k] != 0)
        $fatal(1, "%s: %s lies beyond settle_points", PARAMETERS, name_list[k]);
      if (table_point[k] <= settle_points && seen[k] == 0)
        $fatal(1, "%s: %s is missing", PARAMETERS, name_list[k]);
    end

    gain = named("gain");
    for (int k = 1; k <= LEVELS; k++) level[k] = named($sformatf("level_%0d", k));
    memory = named("memory");
    sample_delay_ns = named("sample_delay_ns");
    acquisition_per_v = named("acquisition_per_v");
    curvature_ns2 = named("curvature_ns2");
    delay_square_ns_v2 = named("delay_square_ns_v2");
    for (int k = 1; k <= THRESHOLDS; k++) threshold[k] = named($sformatf("threshold_%0d_v", k));
    for (int k = 1; k <= settle_points; k++) begin
      settle_step[k] = named($sformatf("settle_step_%0d_v", k));
      settle_error[k] = named($sformatf("settle_error_%0d_v", k));
    end
    noise_uv = named("noise_uv");
    for (int k = 1; k <= WAKE_TERMS; k++) wake[k] = named($sformatf("wake_%0d_v", k));

    if (noise_uv < 0.0) $fatal(1, "%s: noise_uv is negative", PARAMETERS);

    // settling table in order of step
    for (int i = 2; i <= settle_points; i++)
      for (int j = i; j > 1 && settle_step[j] < settle_step[j-1]; j--) begin
        swap = settle_step[j]; settle_step[j] = settle_step[j-1]; settle_step[j-1] = swap;
        swap = settle_error[j]; settle_error[j] = settle_error[j-1]; settle_error[j-1] = swap;
      end
    for (int k = 2; k <= settle_points; k++)
      if (settle_step[k] == settle_step[k-1])
        $fatal(1, "%s: two settling points share the step %g V", PARAMETERS, settle_step[k]);
  endtask

  initial read_parameters();

  // Control logic
  logic clear_n;

  assign clear_n = reset_n & ~power_down;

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
      .amplify_marker(amp),
      .awake
  );

  // Input history
  // vin is a staircase: its value at an instant is the last one given at or before it.
  real update_time [0:HISTORY-1];
  real update_value [0:HISTORY-1];
  longint updates = 0;

  task automatic record_input;
    update_time[updates % HISTORY] = $realtime;
    update_value[updates % HISTORY] = vin;
    updates++;
  endtask

  always @(vin) record_input();

  // A value given at time 0 can come before the block above waits on vin.
  initial #0 record_input();

  function automatic real input_at(input real instant);
    longint oldest;
    oldest = updates > HISTORY ? updates - HISTORY : 0;
    for (longint index = updates - 1; index >= oldest; index--)
      if (update_time[index % HISTORY] <= instant + TIME_SLACK) return update_value[index % HISTORY];
    $fatal(1, "vin changed more than %0d times since %.3f ns, which the model must still read", HISTORY, instant);
    return 0.0;
  endfunction

  function automatic real settling_error(input real step);
    if (step <= settle_step[1]) return settle_error[1];
    for (int k = 1; k < settle_points; k++)
      if (step <= settle_step[k+1])
        return settle_error[k] + (settle_error[k+1] - settle_error[k])
               * (step - settle_step[k]) / (settle_step[k+1] - settle_step[k]);
    return settle_error[settle_points];
  endfunction

  // Conversion state
  int  seed = SEED;
  int  epoch = 0;
  int  since_release = 0;
  bit  pending = 0;
  real previous_sample = 0.0;
  real previous_settled = 0.0;
  real next_residue = 0.0;
  real sampled_vin = 0.0;
  int  segment = 0;

  initial begin
    residue = 0.0;
    decision = '0;
  end

  always @(negedge clear_n) begin
    epoch++;
    residue = 0.0;
    decision = '0;
    pending = 0;
    since_release = 0;
    previous_sample = 0.0;
    previous_settled = 0.0;
  end

  // Sampling and quantization
  // phase_sample falls on the CLK edge that ends tick 2. The input is read once every update
  // up to the sampling instant is in the history, one step of the time grid after it.
  always @(negedge phase_sample) begin
    real edge_time;
    real instant;
    real noise;
    real sample;
    real earlier;
    real earliest;
    real slope;
    real settled;
    int  start_epoch;
    int  below;

    if (clear_n === 1'b1) begin
      start_epoch = epoch;
      edge_time = $realtime;
      instant = edge_time - sample_delay_ns;
      #((instant > edge_time ? instant - edge_time : 0.0) + GRID_NS);

      if (epoch == start_epoch && clear_n === 1'b1) begin
        if (phase_amplify === 1'b1)
          $fatal(1, "sample_delay_ns of %g puts the sampling instant into P2", sample_delay_ns);

        // noise_uv is the input-referred estimate from .noise (sampling kT/C, auto-zero and
        // amplification), not a simulated noise, drawn here once a conversion.
        noise = $dist_normal(seed, 0, 1000000) * 1.0e-6 * noise_uv * 1.0e-6;
        sampled_vin = input_at(instant);
        sample = sampled_vin + noise;

        below = 0;
        for (int k = 1; k <= THRESHOLDS; k++) begin
          decision[k] = sample > threshold[k];
          below += decision[k];
        end
        segment = below - 3;
        since_release++;

        // The auto-zero loop lags a moving input. Its in-phase part grows as the square of
        // the frequency, so it is carried on the input's second difference before the instant.
        // The sampling switches' lag also grows with the input's level, which moves their
        // instant earlier by delay_square_ns_v2 vs^2. It is carried on the slope, so the
        // decisions, taken through the comparators' own switches, stay as they are.
        earlier = input_at(instant - CURVE_NS);
        earliest = input_at(instant - 2.0 * CURVE_NS);
        slope = (3.0 * sampled_vin - 4.0 * earlier + earliest) / (2.0 * CURVE_NS);
        settled = gain * sample + level[segment + 4] + memory * previous_sample
                + acquisition_per_v * (sample - input_at(instant - ACQUIRE_NS))
                + curvature_ns2 * (sampled_vin - 2.0 * earlier + earliest) / (CURVE_NS * CURVE_NS)
                - gain * delay_square_ns_v2 * sample * sample * slope;
        next_residue = settled + settling_error(settled - previous_settled);
        if (since_release <= WAKE_TERMS) next_residue += wake[since_release];

        previous_sample = sample;
        previous_settled = settled;
        pending = 1;
      end
    end
  end

  // Residue at the start of P2
  always @(posedge phase_amplify) begin
    if (clear_n === 1'b1 && pending) begin
      residue = next_residue;
      pending = 0;
    end
  end

endmodule

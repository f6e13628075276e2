// -----------------------------------------------------------------------------
// noriq_pair_model.sv  Real-number model of the VCO pair
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

package noriq_model_pkg;

  typedef real real_list[];

  localparam int  Units       = 128;
  localparam int  RingSteps   = 10;
  localparam real UnwrapRange = 4.5;      // steps a sample
  localparam int  NormalScale = 1000000;

  // ---------------------------------------------------------------------------
  // Ring equations
  // ---------------------------------------------------------------------------

  function automatic real ring_frequency(input real f0, input real sensitivity, input real gm_id,
                                         input real dvt, input real beta, input real offset);
    return f0 * (1.0 + sensitivity * (beta - gm_id * dvt) + offset);
  endfunction

  // Written out rather than looped over the boundaries, because vvp takes
  // about five times as long over the loop and the stream calls this twice
  // an interval.
  function automatic longint steps_taken(input real cycles, input real_list boundary);
    real whole;
    real fraction;

    whole    = $floor(cycles);
    fraction = cycles - whole;
    return RingSteps * longint'(whole)
         + (boundary[0] <= fraction) + (boundary[1] <= fraction)
         + (boundary[2] <= fraction) + (boundary[3] <= fraction)
         + (boundary[4] <= fraction) + (boundary[5] <= fraction)
         + (boundary[6] <= fraction) + (boundary[7] <= fraction)
         + (boundary[8] <= fraction) + (boundary[9] <= fraction);
  endfunction

  // Node i toggles on steps i + 1, i + 6, i + 11 and so on, so the code
  // repeats every ten steps.
  function automatic logic [4:0] node_code(input longint steps);
    logic [4:0] node;
    int         phase;
    int         toggles;

    node  = 5'b10101;
    phase = int'(((steps % RingSteps) + RingSteps) % RingSteps);
    for (int i = 0; i < 5; i++) begin
      toggles = (phase > i) ? (phase - 1 - i) / 5 + 1 : 0;
      node[i] = node[i] ^ toggles[0];
    end
    return node;
  endfunction

  function automatic logic [3:0] johnson(input real cycles);
    int state;

    state = int'(((longint'($floor(cycles)) % 8) + 8) % 8);
    return (state < 4) ? 4'((1 << state) - 1) : 4'(4'b1111 << (state - 4));
  endfunction

  function automatic int half_count(input real frequency_a, input real frequency_b,
                                    input real time_s, input real jitter_a, input real jitter_b,
                                    input real_list boundary_a, input real_list boundary_b);
    return int'(steps_taken(frequency_a * time_s + jitter_a, boundary_a)
              - steps_taken(frequency_b * time_s + jitter_b, boundary_b));
  endfunction

  function automatic real beat_per_sample(input real frequency_a, input real frequency_b,
                                          input real sample_period_s);
    return RingSteps * (frequency_a - frequency_b) * sample_period_s;
  endfunction

  // Straight feeds ring A from array A and ring B from array B, crossed the
  // reverse. Array B's beta offset follows its unit, ring A's offset its ring.
  task automatic pair_frequencies(input  real f0,
                                  input  real sensitivity,
                                  input  real gm_id,
                                  input  real ring_offset_scale,
                                  input  real ring_a_offset,
                                  input  real array_b_offset,
                                  input  real ring_offset_a,
                                  input  real ring_offset_b,
                                  input  real dvt_a,
                                  input  real beta_a,
                                  input  real dvt_b,
                                  input  real beta_b,
                                  input  bit  crossed,
                                  output real frequency_a,
                                  output real frequency_b);
    real offset_a;
    real offset_b;

    offset_a = ring_offset_a * ring_offset_scale + ring_a_offset;
    offset_b = ring_offset_b * ring_offset_scale;
    if (!crossed) begin
      frequency_a = ring_frequency(f0, sensitivity, gm_id, dvt_a, beta_a, offset_a);
      frequency_b = ring_frequency(f0, sensitivity, gm_id, dvt_b, beta_b + array_b_offset, offset_b);
    end else begin
      frequency_a = ring_frequency(f0, sensitivity, gm_id, dvt_b, beta_b + array_b_offset, offset_a);
      frequency_b = ring_frequency(f0, sensitivity, gm_id, dvt_a, beta_a, offset_b);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Gaussian draw
  // ---------------------------------------------------------------------------

  // $dist_normal returns an integer, so the draw is taken at NormalScale
  // times its size and scaled back.
  task automatic gaussian(inout int seed, output real draw);
    draw = real'($dist_normal(seed, 0, NormalScale)) / NormalScale;
  endtask

  // ---------------------------------------------------------------------------
  // Record reader
  // ---------------------------------------------------------------------------

  function automatic string plusarg_file(input string name);
    string file;

    if (!$value$plusargs({name, "=%s"}, file))
      $fatal(1, "noriq model: no +%s=FILE given", name);
    return file;
  endfunction

  function automatic int open_file(input string file);
    int fd;

    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "noriq model: cannot open %s", file);
    return fd;
  endfunction

  // Lines that start with # are skipped. The empty name means end of file.
  function automatic string next_name(input int fd);
    string name;
    string rest;

    forever begin
      if ($fscanf(fd, "%s", name) != 1)
        return "";
      if (name[0] != "#")
        return name;
      void'($fgets(rest, fd));
    end
  endfunction

  task automatic expect_name(input int fd, input string file, input string name);
    string found;

    found = next_name(fd);
    if (found == "")
      $fatal(1, "noriq model: %s: ends where %s was expected", file, name);
    if (found != name)
      $fatal(1, "noriq model: %s: read %s where %s was expected", file, found, name);
  endtask

  function automatic real read_real(input int fd, input string file, input string name);
    real value;

    if ($fscanf(fd, "%f", value) != 1)
      $fatal(1, "noriq model: %s: too few values in %s", file, name);
    return value;
  endfunction

  function automatic int read_int(input int fd, input string file, input string name);
    int value;

    if ($fscanf(fd, "%d", value) != 1)
      $fatal(1, "noriq model: %s: too few values in %s", file, name);
    return value;
  endfunction

  task automatic read_list(input int fd, input string file, input string name, input int count,
                           output real_list values);
    expect_name(fd, file, name);
    values = new[count];
    for (int i = 0; i < count; i++)
      values[i] = read_real(fd, file, name);
  endtask

  task automatic read_index(input int fd, input string file, input string name, input int index);
    int found;

    expect_name(fd, file, name);
    found = read_int(fd, file, name);
    if (found != index)
      $fatal(1, "noriq model: %s: %s %0d where %s %0d was expected", file, name, found, name, index);
  endtask

  task automatic read_steps(input int fd, input string file, input string name,
                            output real_list boundary);
    read_list(fd, file, name, RingSteps, boundary);
    for (int j = 0; j < RingSteps; j++)
      if (boundary[j] <= ((j == 0) ? 0.0 : boundary[j - 1]))
        $fatal(1, "noriq model: %s: %s does not rise at step %0d", file, name, j);
    if (boundary[RingSteps - 1] < 1.0 - 1.0e-9 || boundary[RingSteps - 1] > 1.0 + 1.0e-9)
      $fatal(1, "noriq model: %s: %s does not end at 1", file, name);
  endtask

  // ---------------------------------------------------------------------------
  // Weights and dies
  // ---------------------------------------------------------------------------

  task automatic read_weights_header(input  int  fd,
                                     input  string file,
                                     output int  samples_per_half,
                                     output real sample_period_s,
                                     output real first_sample_s,
                                     output int  points,
                                     output int  stream_point);
    expect_name(fd, file, "samples_per_half");
    samples_per_half = read_int(fd, file, "samples_per_half");
    expect_name(fd, file, "sample_period_s");
    sample_period_s = read_real(fd, file, "sample_period_s");
    expect_name(fd, file, "first_sample_s");
    first_sample_s = read_real(fd, file, "first_sample_s");
    expect_name(fd, file, "points");
    points = read_int(fd, file, "points");
    expect_name(fd, file, "stream_point");
    stream_point = read_int(fd, file, "stream_point");

    if (samples_per_half < 1 || sample_period_s <= 0.0 || first_sample_s < 0.0)
      $fatal(1, "noriq model: %s: sample timing out of range", file);
    if (points < 1 || stream_point < 0 || stream_point >= points)
      $fatal(1, "noriq model: %s: stream point %0d of %0d points", file, stream_point, points);
  endtask

  task automatic read_point(input  int       fd,
                            input  string    file,
                            input  int       index,
                            output real      vdd,
                            output real      temperature,
                            output real      f0,
                            output real      sensitivity,
                            output real      gm_id,
                            output real      ring_offset_scale,
                            output real      ring_a_offset,
                            output real      array_b_offset,
                            output real_list boundary_a,
                            output real_list boundary_b,
                            output real      jitter_ring);
    read_index(fd, file, "point", index);
    vdd         = read_real(fd, file, "point");
    temperature = read_real(fd, file, "point");
    expect_name(fd, file, "f0_hz");
    f0 = read_real(fd, file, "f0_hz");
    expect_name(fd, file, "sensitivity");
    sensitivity = read_real(fd, file, "sensitivity");
    expect_name(fd, file, "gm_id");
    gm_id = read_real(fd, file, "gm_id");
    expect_name(fd, file, "ring_offset_scale");
    ring_offset_scale = read_real(fd, file, "ring_offset_scale");
    expect_name(fd, file, "ring_a_offset");
    ring_a_offset = read_real(fd, file, "ring_a_offset");
    expect_name(fd, file, "array_b_offset");
    array_b_offset = read_real(fd, file, "array_b_offset");
    read_steps(fd, file, "boundary_a", boundary_a);
    read_steps(fd, file, "boundary_b", boundary_b);
    expect_name(fd, file, "jitter_ring");
    jitter_ring = read_real(fd, file, "jitter_ring");

    if (f0 <= 0.0 || jitter_ring < 0.0)
      $fatal(1, "noriq model: %s: point %0d has f0_hz %g and jitter_ring %g", file, index, f0, jitter_ring);
  endtask

  task automatic read_dies_header(input int fd, input string file, output int dies);
    expect_name(fd, file, "dies");
    dies = read_int(fd, file, "dies");
    if (dies < 1)
      $fatal(1, "noriq model: %s: %0d dies", file, dies);
  endtask

  task automatic read_die(input  int       fd,
                          input  string    file,
                          input  int       index,
                          output real      ring_offset_a,
                          output real      ring_offset_b,
                          output real_list dvt_a,
                          output real_list beta_a,
                          output real_list dvt_b,
                          output real_list beta_b);
    read_index(fd, file, "die", index);
    expect_name(fd, file, "ring_offset");
    ring_offset_a = read_real(fd, file, "ring_offset");
    ring_offset_b = read_real(fd, file, "ring_offset");
    read_list(fd, file, "dvt_a", Units, dvt_a);
    read_list(fd, file, "beta_a", Units, beta_a);
    read_list(fd, file, "dvt_b", Units, dvt_b);
    read_list(fd, file, "beta_b", Units, beta_b);
  endtask

endpackage

// -----------------------------------------------------------------------------
// Per-sample pair model
// -----------------------------------------------------------------------------

module noriq_pair_model (
  input  logic         clk,
  input  logic         run,
  input  logic         straight,
  input  logic         crossed,
  input  logic [127:0] sel,
  output logic   [4:0] qa,
  output logic   [4:0] qb,
  output logic   [3:0] ma,
  output logic   [3:0] mb
);

  import noriq_model_pkg::*;

  localparam real        Nanosecond = 1.0e-9;
  localparam logic [4:0] Stopped    = 5'b10101;

  // ---------------------------------------------------------------------------
  // Weights and die
  // ---------------------------------------------------------------------------

  int       samples_per_half;
  int       points;
  int       stream_point;
  int       dies;
  real      sample_period_s;
  real      first_sample_s;
  real      vdd;
  real      temperature;
  real      f0;
  real      sensitivity;
  real      gm_id;
  real      ring_offset_scale;
  real      ring_a_offset;
  real      array_b_offset;
  real      jitter_ring;
  real_list boundary_a;
  real_list boundary_b;
  real      ring_offset_a;
  real      ring_offset_b;
  real_list dvt_a;
  real_list beta_a;
  real_list dvt_b;
  real_list beta_b;

  int jitter_on = 0;
  int seed      = 1;

  initial begin
    string weights_file;
    string dies_file;
    int    fd;

    weights_file = plusarg_file("model_weights");
    fd = open_file(weights_file);
    read_weights_header(fd, weights_file, samples_per_half, sample_period_s, first_sample_s,
                        points, stream_point);
    read_point(fd, weights_file, 0, vdd, temperature, f0, sensitivity, gm_id, ring_offset_scale,
               ring_a_offset, array_b_offset, boundary_a, boundary_b, jitter_ring);
    $fclose(fd);

    dies_file = plusarg_file("model_dies");
    fd = open_file(dies_file);
    read_dies_header(fd, dies_file, dies);
    read_die(fd, dies_file, 0, ring_offset_a, ring_offset_b, dvt_a, beta_a, dvt_b, beta_b);
    $fclose(fd);

    void'($value$plusargs("model_jitter=%d", jitter_on));
    void'($value$plusargs("model_seed=%d", seed));
  end

  // ---------------------------------------------------------------------------
  // Feed
  // ---------------------------------------------------------------------------

  bit  fed;
  real frequency_a;
  real frequency_b;

  // Neither or both orientations, or a select that is not one-hot, leave the
  // rings without current. Each input is tested for X on its own because
  // Icarus misreads $isunknown of the wide concatenation.
  task automatic update_feed();
    int unit;

    fed         = 1'b0;
    frequency_a = 0.0;
    frequency_b = 0.0;
    if ($isunknown(straight) || $isunknown(crossed) || $isunknown(sel)
        || straight == crossed || $countones(sel) != 1)
      return;

    unit = 0;
    while (!sel[unit])
      unit++;
    fed = 1'b1;
    pair_frequencies(f0, sensitivity, gm_id, ring_offset_scale, ring_a_offset, array_b_offset,
                     ring_offset_a, ring_offset_b, dvt_a[unit], beta_a[unit], dvt_b[unit],
                     beta_b[unit], crossed, frequency_a, frequency_b);
  endtask

  // ---------------------------------------------------------------------------
  // Ring phases
  // ---------------------------------------------------------------------------

  bit  released      = 1'b0;
  real segment_start = 0.0;   // s, release or the last change of feed
  real last_decision = 0.0;   // s
  real base_a        = 0.0;   // cycles before segment_start
  real base_b        = 0.0;
  real jitter_a      = 0.0;   // cycles
  real jitter_b      = 0.0;
  real total_a       = 0.0;   // cycles of earlier releases
  real total_b       = 0.0;

  function automatic real now_s();
    return $realtime * Nanosecond;
  endfunction

  function automatic real cycles_a(input real at);
    return base_a + frequency_a * (at - segment_start) + jitter_a;
  endfunction

  function automatic real cycles_b(input real at);
    return base_b + frequency_b * (at - segment_start) + jitter_b;
  endfunction

  always @(posedge run)
    if (run === 1'b1) begin
      released      = 1'b1;
      segment_start = now_s();
      last_decision = segment_start;
      base_a        = 0.0;
      base_b        = 0.0;
      jitter_a      = 0.0;
      jitter_b      = 0.0;
      update_feed();
    end

  always @(negedge run)
    if (released) begin
      released = 1'b0;
      total_a += cycles_a(now_s());
      total_b += cycles_b(now_s());
    end

  // A change of feed while released starts a new segment at the new rates.
  always @(sel, straight, crossed)
    if (released) begin
      real now;

      now           = now_s();
      base_a       += frequency_a * (now - segment_start);
      base_b       += frequency_b * (now - segment_start);
      segment_start = now;
      update_feed();
    end

  // ---------------------------------------------------------------------------
  // SAFF decisions and ring monitors
  // ---------------------------------------------------------------------------

  initial begin
    qa = Stopped;
    qb = Stopped;
    ma = johnson(0.0);
    mb = johnson(0.0);
  end

  // The sample clock's pull on the rings is not modelled because the pull
  // record shows none.
  always @(posedge clk)
    if (released) begin
      real now;
      real draw;

      now = now_s();
      if (jitter_on != 0 && fed) begin
        gaussian(seed, draw);
        jitter_a += draw * $sqrt(jitter_ring * (now - last_decision)) / RingSteps;
        gaussian(seed, draw);
        jitter_b += draw * $sqrt(jitter_ring * (now - last_decision)) / RingSteps;
      end
      last_decision = now;

      qa <= node_code(steps_taken(cycles_a(now), boundary_a));
      qb <= node_code(steps_taken(cycles_b(now), boundary_b));
      ma <= johnson(total_a + cycles_a(now));
      mb <= johnson(total_b + cycles_b(now));
    end else begin
      qa <= Stopped;
      qb <= Stopped;
      ma <= johnson(total_a);
      mb <= johnson(total_b);
    end

endmodule

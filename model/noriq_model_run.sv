// -----------------------------------------------------------------------------
// noriq_model_run.sv  Keys and raw stream from the pair model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module noriq_model_run;

  import noriq_model_pkg::*;

  localparam int IntervalSamples = 16384;
  localparam int Decimations     = 4;

  // ---------------------------------------------------------------------------
  // Weights
  // ---------------------------------------------------------------------------

  int       samples_per_half;
  int       points;
  int       stream_point;
  real      sample_period_s;
  real      first_sample_s;
  real      f0[];
  real      sensitivity[];
  real      gm_id[];
  real      ring_offset_scale[];
  real      ring_a_offset[];
  real      array_b_offset[];
  real      jitter_ring[];
  real      steps_a[];              // ten boundaries a point
  real      steps_b[];

  task automatic read_weights(input string file);
    int       fd;
    real      point_vdd;
    real      point_temperature;
    real      point_f0;
    real      point_sensitivity;
    real      point_gm_id;
    real      point_ring_offset_scale;
    real      point_ring_a_offset;
    real      point_array_b_offset;
    real      point_jitter_ring;
    real_list boundary_a;
    real_list boundary_b;

    fd = open_file(file);
    read_weights_header(fd, file, samples_per_half, sample_period_s, first_sample_s,
                        points, stream_point);
    f0                = new[points];
    sensitivity       = new[points];
    gm_id             = new[points];
    ring_offset_scale = new[points];
    ring_a_offset     = new[points];
    array_b_offset    = new[points];
    jitter_ring       = new[points];
    steps_a           = new[points * RingSteps];
    steps_b           = new[points * RingSteps];

    // Icarus drops task outputs bound to dynamic array elements, so each
    // record is read into scalars first.
    for (int p = 0; p < points; p++) begin
      read_point(fd, file, p, point_vdd, point_temperature, point_f0, point_sensitivity,
                 point_gm_id, point_ring_offset_scale, point_ring_a_offset,
                 point_array_b_offset, boundary_a, boundary_b, point_jitter_ring);
      f0[p]                = point_f0;
      sensitivity[p]       = point_sensitivity;
      gm_id[p]             = point_gm_id;
      ring_offset_scale[p] = point_ring_offset_scale;
      ring_a_offset[p]     = point_ring_a_offset;
      array_b_offset[p]    = point_array_b_offset;
      jitter_ring[p]       = point_jitter_ring;
      for (int j = 0; j < RingSteps; j++) begin
        steps_a[p * RingSteps + j] = boundary_a[j];
        steps_b[p * RingSteps + j] = boundary_b[j];
      end
    end

    if (next_name(fd) != "")
      $fatal(1, "noriq model: %s: records after the last point", file);
    $fclose(fd);
  endtask

  // ---------------------------------------------------------------------------
  // Dies
  // ---------------------------------------------------------------------------

  int  dies;
  real ring_offset_a[];
  real ring_offset_b[];
  real dvt_a[];                     // 128 units a die
  real beta_a[];
  real dvt_b[];
  real beta_b[];

  task automatic read_dies(input string file);
    int       fd;
    real      die_ring_offset_a;
    real      die_ring_offset_b;
    real_list die_dvt_a;
    real_list die_beta_a;
    real_list die_dvt_b;
    real_list die_beta_b;

    fd = open_file(file);
    read_dies_header(fd, file, dies);
    ring_offset_a = new[dies];
    ring_offset_b = new[dies];
    dvt_a         = new[dies * Units];
    beta_a        = new[dies * Units];
    dvt_b         = new[dies * Units];
    beta_b        = new[dies * Units];

    for (int d = 0; d < dies; d++) begin
      read_die(fd, file, d, die_ring_offset_a, die_ring_offset_b,
               die_dvt_a, die_beta_a, die_dvt_b, die_beta_b);
      ring_offset_a[d] = die_ring_offset_a;
      ring_offset_b[d] = die_ring_offset_b;
      for (int k = 0; k < Units; k++) begin
        dvt_a[d * Units + k]  = die_dvt_a[k];
        beta_a[d * Units + k] = die_beta_a[k];
        dvt_b[d * Units + k]  = die_dvt_b[k];
        beta_b[d * Units + k] = die_beta_b[k];
      end
    end

    if (next_name(fd) != "")
      $fatal(1, "noriq model: %s: records after the last die", file);
    $fclose(fd);
  endtask

  // ---------------------------------------------------------------------------
  // Keys
  // ---------------------------------------------------------------------------

  // stream pair at the stream point
  int  stream_pair;
  int  stream_orientation;
  int  stream_half_count;
  real stream_frequency_a;
  real stream_frequency_b;
  real stream_cycles_a;             // at the end of the stream pair's half
  real stream_cycles_b;

  // The sequencer's unwrap follows the closed form only while the beat stays
  // within 4.5 steps a sample, so halves beyond that are counted.
  task automatic write_keys(input string file, input int stream_die, inout int seed,
                            output int beyond_range);
    int           fd;
    int           halves[2][Units];
    logic [127:0] key;
    real_list     boundary_a;
    real_list     boundary_b;
    real          t_last;
    real          half_jitter;
    real          frequency_a;
    real          frequency_b;
    real          jitter_a;
    real          jitter_b;
    real          draw;
    real          beat;
    int           count;

    fd = $fopen(file, "w");
    if (fd == 0)
      $fatal(1, "noriq model: cannot write %s", file);
    beyond_range = 0;
    stream_pair  = -1;
    boundary_a   = new[RingSteps];
    boundary_b   = new[RingSteps];
    t_last       = first_sample_s + (samples_per_half - 1) * sample_period_s;

    for (int p = 0; p < points; p++) begin
      for (int j = 0; j < RingSteps; j++) begin
        boundary_a[j] = steps_a[p * RingSteps + j];
        boundary_b[j] = steps_b[p * RingSteps + j];
      end
      half_jitter = $sqrt(jitter_ring[p] * t_last) / RingSteps;

      for (int d = 0; d < dies; d++) begin
        for (int k = 0; k < Units; k++) begin
          for (int orientation = 0; orientation < 2; orientation++) begin
            pair_frequencies(f0[p], sensitivity[p], gm_id[p], ring_offset_scale[p],
                             ring_a_offset[p], array_b_offset[p],
                             ring_offset_a[d], ring_offset_b[d],
                             dvt_a[d * Units + k], beta_a[d * Units + k],
                             dvt_b[d * Units + k], beta_b[d * Units + k],
                             orientation == 1, frequency_a, frequency_b);
            gaussian(seed, draw);
            jitter_a = draw * half_jitter;
            gaussian(seed, draw);
            jitter_b = draw * half_jitter;

            count = half_count(frequency_a, frequency_b, t_last, jitter_a, jitter_b,
                               boundary_a, boundary_b);
            if (orientation == 1)
              count = -count;
            halves[orientation][k] = count;
            beat = beat_per_sample(frequency_a, frequency_b, sample_period_s);
            if (beat > UnwrapRange || beat < -UnwrapRange)
              beyond_range++;

            if (p == stream_point && d == stream_die
                && (stream_pair < 0 || count * count > stream_half_count * stream_half_count)) begin
              stream_pair        = k;
              stream_orientation = orientation;
              stream_half_count  = count;
              stream_frequency_a = frequency_a;
              stream_frequency_b = frequency_b;
              stream_cycles_a    = frequency_a * t_last + jitter_a;
              stream_cycles_b    = frequency_b * t_last + jitter_b;
            end
          end
          key[k] = (halves[0][k] + halves[1][k] > 0);
        end

        $fwrite(fd, "key %0d %0d %032h\n", p, d, key);
        for (int k = 0; k < Units; k++)
          $fwrite(fd, "half %0d %0d %0d %0d %0d\n", p, d, k, halves[0][k], halves[1][k]);
      end
    end
    $fclose(fd);
  endtask

  // ---------------------------------------------------------------------------
  // Stream
  // ---------------------------------------------------------------------------

  function automatic real interval_s(input int decimation);
    return real'(IntervalSamples) * (1 << decimation) * sample_period_s;
  endfunction

  // Whole cycles are dropped from both phases to keep the fraction's
  // precision over a long stream. Each cycle holds ten steps, so the parity
  // of the count is unchanged.
  task automatic write_stream(input string file, input int bits, input int decimation,
                              inout int seed);
    int          fd;
    real_list    boundary_a;
    real_list    boundary_b;
    real         advance_a;
    real         advance_b;
    real         interval_jitter;
    real         cycles_a;
    real         cycles_b;
    real         draw;
    longint      count;
    logic [7:0]  stream_byte;

    fd = $fopen(file, "wb");
    if (fd == 0)
      $fatal(1, "noriq model: cannot write %s", file);
    boundary_a = new[RingSteps];
    boundary_b = new[RingSteps];
    for (int j = 0; j < RingSteps; j++) begin
      boundary_a[j] = steps_a[stream_point * RingSteps + j];
      boundary_b[j] = steps_b[stream_point * RingSteps + j];
    end

    advance_a       = stream_frequency_a * interval_s(decimation);
    advance_b       = stream_frequency_b * interval_s(decimation);
    advance_a      -= $floor(advance_a);
    advance_b      -= $floor(advance_b);
    interval_jitter = $sqrt(jitter_ring[stream_point] * interval_s(decimation)) / RingSteps;
    cycles_a        = stream_cycles_a - $floor(stream_cycles_a);
    cycles_b        = stream_cycles_b - $floor(stream_cycles_b);
    stream_byte     = '0;

    for (int i = 0; i < bits; i++) begin
      gaussian(seed, draw);
      cycles_a += advance_a + draw * interval_jitter;
      gaussian(seed, draw);
      cycles_b += advance_b + draw * interval_jitter;
      cycles_a -= $floor(cycles_a);
      cycles_b -= $floor(cycles_b);

      count       = steps_taken(cycles_a, boundary_a) - steps_taken(cycles_b, boundary_b);
      stream_byte = {stream_byte[6:0], 1'(((count % 2) + 2) % 2)};
      if (i % 8 == 7)
        $fwrite(fd, "%c", stream_byte);
    end
    $fclose(fd);
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    string keys_file;
    string stream_file;
    int    seed;
    int    stream_die;
    int    stream_bits;
    int    dec;
    int    beyond_range;

    read_weights(plusarg_file("weights"));
    read_dies(plusarg_file("dies"));
    keys_file   = plusarg_file("keys");
    stream_file = plusarg_file("stream");

    seed        = 1;
    stream_die  = 0;
    stream_bits = 1048576;
    dec         = 0;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("stream_die=%d", stream_die));
    void'($value$plusargs("stream_bits=%d", stream_bits));
    void'($value$plusargs("dec=%d", dec));
    if (stream_die < 0 || stream_die >= dies)
      $fatal(1, "noriq model: stream die %0d of %0d dies", stream_die, dies);
    if (stream_bits < 8 || stream_bits % 8 != 0)
      $fatal(1, "noriq model: stream_bits %0d is not a positive multiple of 8", stream_bits);
    if (dec < 0 || dec >= Decimations)
      $fatal(1, "noriq model: dec %0d is outside 0 to %0d", dec, Decimations - 1);

    write_keys(keys_file, stream_die, seed, beyond_range);
    $display("halves_beyond_range = %0d", beyond_range);
    $display("stream_pair = %0d", stream_pair);
    $display("stream_orientation = %0d", stream_orientation);
    $display("stream_half_count = %0d", stream_half_count);

    write_stream(stream_file, stream_bits, dec, seed);
    for (int n = 0; n < Decimations; n++)
      $display("jitter_dec%0d_steps = %.6g", n,
               $sqrt(2.0 * jitter_ring[stream_point] * interval_s(n)));
    $display("stream_rate_bps = %.6g", 1.0 / interval_s(dec));
    $finish(0);
  end

endmodule

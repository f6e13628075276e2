// -----------------------------------------------------------------------------
// tb_seq.sv  Self-checking testbench of the sequencer core
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_seq;

  localparam real Period        = 50.0;
  localparam real RingSteps     = 50.0;
  localparam int  SyncEdges     = 2;
  localparam int  WakeSamples   = 64;
  localparam int  SettleSamples = 12;
  localparam int  WindowSamples = 256;
  localparam int  Pairs         = 128;
  localparam int  FreeSamples   = 2000;

  logic                clk = 1'b0;
  logic                en  = 1'b0;
  logic         [4:0]  qa;
  logic         [4:0]  qb;
  wire        [127:0]  sel;
  wire                 run;
  wire  signed [15:0]  count;
  wire                 sample;
  wire                 straight;
  wire                 crossed;

  noriq_seq dut (.*);

  always #(Period / 2.0) clk = ~clk;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL %0t ns: %s", $time, message);
  endtask

  // ---------------------------------------------------------------------------
  // Ring codes
  // ---------------------------------------------------------------------------

  // Written n0 to n4, so bit 4 of each entry is node 0.
  function automatic logic [4:0] ring_code(input int phase);
    logic [4:0] written;
    case (((phase % 10) + 10) % 10)
      0: written = 5'b10101;
      1: written = 5'b00101;
      2: written = 5'b01101;
      3: written = 5'b01001;
      4: written = 5'b01011;
      5: written = 5'b01010;
      6: written = 5'b11010;
      7: written = 5'b10010;
      8: written = 5'b10110;
      9: written = 5'b10100;
    endcase
    return {written[0], written[1], written[2], written[3], written[4]};
  endfunction

  function automatic int distance(input logic [4:0] a, input logic [4:0] b);
    logic [4:0] x;
    x = a ^ b;
    return x[0] + x[1] + x[2] + x[3] + x[4];
  endfunction

  // ---------------------------------------------------------------------------
  // Behavioural ring pair
  // ---------------------------------------------------------------------------

  // Both rings stop at phase 0 while RUN is low and advance about 50 steps a
  // sample once released, ring A faster than ring B by rate steps a sample.
  real rate       = 0.0;
  real run_start  = 0.0;
  bit  bubbles    = 1'b0;
  bit  misreads   = 1'b0;
  int  expected   = 0;
  bit  bubbled    = 1'b0;
  bit  misread    = 1'b0;
  int  ring_index = 0;

  // the arrays feed their own rings, and only while a pair is selected
  always @(negedge clk)
    if (crossed !== 1'b0 || straight !== (sel != '0))
      fail($sformatf("straight %b crossed %b with sel %0s", straight, crossed, sel == '0 ? "off" : "on"));

  always @(posedge run) begin
    run_start  = $realtime;
    ring_index = 0;
  end

  always @(posedge clk) begin
    real elapsed;
    int  phase_a;
    int  phase_b;

    if (run === 1'b1) begin
      elapsed  = ($realtime - run_start) / Period;
      phase_a  = $rtoi((RingSteps + rate / 2.0) * elapsed);
      phase_b  = $rtoi((RingSteps - rate / 2.0) * elapsed);
      expected = phase_a - phase_b;
      qb      <= ring_code(phase_b);
      ring_index++;

      // A bubble reads the last node late and the next node early. A misread
      // sample reads ring A two steps late, as wrong decisions of the node
      // that is crossing and of the one before it would.
      // A misread and a bubble in adjacent samples add up to the edge of the
      // unwrap range, which no prediction can hold, so they are kept apart.
      misread = misreads && (ring_index % 11 == 5);
      bubbled = bubbles && (ring_index % 7 == 3) && !(misreads && (ring_index % 11 == 6));
      if (bubbled)
        qa <= ring_code(phase_a - 1) ^ ring_code(phase_a) ^ ring_code(phase_a + 1);
      else if (misread)
        qa <= ring_code(phase_a - 2);
      else
        qa <= ring_code(phase_a);
    end else begin
      expected = 0;
      bubbled  = 1'b0;
      misread  = 1'b0;
      qa      <= ring_code(0);
      qb      <= ring_code(0);
    end
  end

  // ---------------------------------------------------------------------------
  // Output monitor
  // ---------------------------------------------------------------------------

  int edges_since_enable = 0;

  always @(negedge clk) begin
    #1;
    if (en) edges_since_enable++;
    if (edges_since_enable > SyncEdges || !en) begin
      if ($isunknown({sel, run, count, sample}))
        fail("unknown output");
    end
    if (!$isunknown(sel) && $countones(sel) > 1)
      fail($sformatf("sel is many-hot (%0d bits)", $countones(sel)));
    if (!en && (sel !== '0 || run !== 1'b0 || count !== '0 || sample !== 1'b0))
      fail("outputs not cleared while EN is low");
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic falling_edge();
    @(negedge clk);
    #1;
  endtask

  task automatic check_count(input int pair, input int update);
    if (sample !== 1'b1)
      fail($sformatf("pair %0d update %0d: sample low", pair, update));
    if (bubbled) begin
      if (count - expected > 1 || expected - count > 1)
        fail($sformatf("pair %0d update %0d: count %0d after bubble, expected %0d",
                       pair, update, count, expected));
    end else if (misread) begin
      if (count - expected > 2 || expected - count > 2)
        fail($sformatf("pair %0d update %0d: count %0d after misread, expected %0d",
                       pair, update, count, expected));
    end else if (count != 16'(expected)) begin
      fail($sformatf("pair %0d update %0d: count %0d, expected %0d",
                     pair, update, count, expected));
    end
  endtask

  // Raises EN at an offset after a falling edge and checks the start-up timing
  // up to the edge that raises RUN for pair 0.
  task automatic start(input real offset);
    int select_edge;
    int run_edge;

    @(negedge clk);
    #(offset);
    en = 1'b1;
    edges_since_enable = 0;
    select_edge = SyncEdges + WakeSamples;
    run_edge    = select_edge + SettleSamples;

    for (int edge_index = 1; edge_index <= run_edge; edge_index++) begin
      falling_edge();
      if (edge_index < select_edge) begin
        if (sel !== '0 || run !== 1'b0)
          fail($sformatf("edge %0d: pair selected during bias wait", edge_index));
      end else if (edge_index < run_edge) begin
        if (sel !== 128'd1)
          fail($sformatf("edge %0d: sel is not pair 0", edge_index));
        if (run !== 1'b0)
          fail($sformatf("edge %0d: run high during settle", edge_index));
      end else begin
        if (sel !== 128'd1 || run !== 1'b1 || count !== '0)
          fail($sformatf("edge %0d: run not raised with pair 0 and a clear count", edge_index));
      end
    end
  endtask

  // Called just after the edge that raised RUN for this pair.
  task automatic window(input int pair, input real pair_rate, input bit with_bubbles);
    rate    = pair_rate;
    bubbles = with_bubbles;

    for (int update = 1; update <= WindowSamples; update++) begin
      falling_edge();
      check_count(pair, update);
      if (update < WindowSamples || pair == Pairs - 1) begin
        if (run !== 1'b1 || sel !== (128'd1 << pair))
          fail($sformatf("pair %0d update %0d: run or sel dropped", pair, update));
      end else begin
        if (run !== 1'b0)
          fail($sformatf("pair %0d: run still high after the window", pair));
        if (sel !== (128'd1 << (pair + 1)))
          fail($sformatf("pair %0d: sel did not step to the next pair", pair));
      end
    end

    if (pair == Pairs - 1)
      return;

    for (int settle = 1; settle <= SettleSamples; settle++) begin
      falling_edge();
      if (sel !== (128'd1 << (pair + 1)))
        fail($sformatf("pair %0d settle %0d: sel changed", pair + 1, settle));
      if (settle < SettleSamples && run !== 1'b0)
        fail($sformatf("pair %0d settle %0d: run high", pair + 1, settle));
      if (settle == SettleSamples && (run !== 1'b1 || count !== '0))
        fail($sformatf("pair %0d: run not raised with a clear count", pair + 1));
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  function automatic real pair_rate(input int pair);
    case (pair % 7)
      0: return 3.2;
      1: return -4.4;
      2: return 0.3;
      3: return 0.0;
      4: return -2.6;
      5: return 4.4;
      default: return 1.7;
    endcase
  endfunction

  initial begin
    qa = ring_code(0);
    qb = ring_code(0);

    // The expected timing below is built from this bench's own copy.
    if (dut.SettleSamples != SettleSamples)
      fail($sformatf("the sequencer settles %0d samples, this bench expects %0d",
                     dut.SettleSamples, SettleSamples));

    // decoder table
    for (int code = 0; code < 32; code++) begin
      int best;
      int phase;
      best = 5;
      for (int p = 0; p < 10; p++)
        if (distance(5'(code), ring_code(p)) < best)
          best = distance(5'(code), ring_code(p));
      phase = dut.ring_phase(5'(code));
      if (phase > 9 || distance(5'(code), ring_code(phase)) != best)
        fail($sformatf("code %b decodes to phase %0d, not a nearest phase", 5'(code), phase));
    end

    // reset from power-up
    repeat (4) falling_edge();
    if (sel !== '0 || run !== 1'b0 || count !== '0)
      fail("outputs not reset with EN low");

    // first windows, then EN dropped in mid-window
    start(5.0);
    window(0, 3.2, 1'b0);
    window(1, -4.4, 1'b0);
    window(2, 0.3, 1'b0);
    window(3, 0.0, 1'b0);
    misreads = 1'b1;                // on a slow beat, as on the whole-circuit dies
    window(4, 1.7, 1'b1);
    misreads = 1'b0;
    rate = -2.6;
    repeat (100) falling_edge();
    #10;
    en = 1'b0;
    #1;
    if (sel !== '0 || run !== 1'b0 || count !== '0 || sample !== 1'b0)
      fail("EN low did not clear the outputs at once");
    repeat (3) falling_edge();

    // whole key sequence, then free run on the last pair
    start(30.0);
    // Misreads on beats within 3.2 steps a sample: beside the edge of the
    // unwrap range (4.4) the two steps of a misread and the quantisation of
    // the step push it past the edge, as they would in the circuit.
    for (int pair = 0; pair < Pairs; pair++) begin
      misreads = (pair % 5 == 2) && (pair % 7 != 1) && (pair % 7 != 5);
      window(pair, pair_rate(pair), pair % 6 == 5);
    end
    misreads = 1'b0;
    bubbles = 1'b0;
    for (int update = WindowSamples + 1; update <= WindowSamples + FreeSamples; update++) begin
      falling_edge();
      check_count(Pairs - 1, update);
      if (run !== 1'b1 || sel !== (128'd1 << (Pairs - 1)))
        fail("run or sel dropped in free run");
    end

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "tb_seq failed");
    $finish;
  end

  initial begin
    #30ms;
    $display("failures = %0d", failures + 1);
    $fatal(1, "tb_seq timed out");
  end

endmodule

// -----------------------------------------------------------------------------
// noriq_seq.sv  Noriq sequencer core
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// WakeSamples waits for the bias after reset. The product keeps the default,
// set from the startup bench's slowest settling with margin; the whole-circuit
// bench, which starts from a settled operating point, sets a shorter wake.
module noriq_seq #(
  parameter int WakeSamples = 64
) (
  input  logic                clk,
  input  logic                en,
  input  logic         [4:0]  qa,
  input  logic         [4:0]  qb,
  output logic       [127:0]  sel,
  output logic                run,
  output logic                straight,
  output logic                crossed,
  output logic signed [15:0]  count,
  output logic                sample
);

  // SettleSamples is set from the settle bench's slowest corner with margin
  // (settle record); the load loops start each key from STR low.
  localparam int SettleSamples = 12;
  localparam int WindowSamples = 256;
  localparam int LastPair      = 127;

  // ---------------------------------------------------------------------------
  // EN synchroniser
  // ---------------------------------------------------------------------------

  logic [1:0] en_sync;
  logic       rst_n;

  always_ff @(negedge clk or negedge en)
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};

  assign rst_n = en_sync[1];

  // ---------------------------------------------------------------------------
  // Phase decode
  // ---------------------------------------------------------------------------

  function automatic logic [3:0] ring_phase(input logic [4:0] node);
    // Codes a clean ring never shows go to the nearest phase, ties to the lowest phase.
    case ({node[0], node[1], node[2], node[3], node[4]})
      5'b00000: ring_phase = 4'd1;
      5'b00001: ring_phase = 4'd1;
      5'b00010: ring_phase = 4'd5;
      5'b00011: ring_phase = 4'd4;
      5'b00100: ring_phase = 4'd1;
      5'b00101: ring_phase = 4'd1;
      5'b00110: ring_phase = 4'd8;
      5'b00111: ring_phase = 4'd1;
      5'b01000: ring_phase = 4'd3;
      5'b01001: ring_phase = 4'd3;
      5'b01010: ring_phase = 4'd5;
      5'b01011: ring_phase = 4'd4;
      5'b01100: ring_phase = 4'd2;
      5'b01101: ring_phase = 4'd2;
      5'b01110: ring_phase = 4'd5;
      5'b01111: ring_phase = 4'd2;
      5'b10000: ring_phase = 4'd7;
      5'b10001: ring_phase = 4'd0;
      5'b10010: ring_phase = 4'd7;
      5'b10011: ring_phase = 4'd7;
      5'b10100: ring_phase = 4'd9;
      5'b10101: ring_phase = 4'd0;
      5'b10110: ring_phase = 4'd8;
      5'b10111: ring_phase = 4'd0;
      5'b11000: ring_phase = 4'd6;
      5'b11001: ring_phase = 4'd3;
      5'b11010: ring_phase = 4'd6;
      5'b11011: ring_phase = 4'd4;
      5'b11100: ring_phase = 4'd9;
      5'b11101: ring_phase = 4'd0;
      5'b11110: ring_phase = 4'd6;
      default:  ring_phase = 4'd0;
    endcase
  endfunction

  logic [3:0] phase_a;
  logic [3:0] phase_b;
  logic [3:0] diff;

  assign phase_a = ring_phase(qa);
  assign phase_b = ring_phase(qb);
  assign diff    = (phase_a >= phase_b) ? phase_a - phase_b : phase_a + 4'd10 - phase_b;

  // ---------------------------------------------------------------------------
  // Step tracking
  // ---------------------------------------------------------------------------

  function automatic logic signed [6:0] wrap_step(input logic signed [6:0] x);
    if      (x >=  7'sd25) wrap_step = x - 7'sd30;
    else if (x >=  7'sd15) wrap_step = x - 7'sd20;
    else if (x >=  7'sd5)  wrap_step = x - 7'sd10;
    else if (x >= -7'sd5)  wrap_step = x;
    else if (x >= -7'sd15) wrap_step = x + 7'sd10;
    else                   wrap_step = x + 7'sd20;
  endfunction

  // Each sample's step is the change of the difference, unwrapped about a
  // predicted step: the mean of the run's steps, kept with three fractional
  // bits. The first step moves it all the way, the second by half its
  // difference from the mean, the third and fourth by a quarter and every
  // later step by an eighth, so that a beat of up to 4.5 steps a sample of
  // either sign is taken up in a few samples and one misread phase code (a
  // SAFF decision or a kickback glitch) then moves the prediction by a
  // fraction of a step. A prediction set to the last step takes each
  // misreading into the next unwrap and, from one step of misreading beside a
  // bubble, can lock onto the alias ten steps away for good.
  // The prediction holds -16 to 15 steps; a pair whose step per sample leaves
  // that is far outside the unambiguous range, so the wrap is harmless.
  localparam int Acquire = 4;

  logic        [3:0] d_prev;
  logic signed [7:0] s_mean;      // predicted step, three fractional bits
  logic        [2:0] acquired;    // steps taken into the mean, up to Acquire
  logic signed [4:0] s_predicted; // the predicted step, rounded to whole steps
  logic signed [6:0] step_error;
  logic signed [6:0] step;
  logic signed [9:0] s_moved;

  logic signed [9:0] s_wide;
  logic signed [9:0] s_step;

  assign s_wide     = {{2{s_mean[7]}}, s_mean};
  assign s_step     = {step, 3'b000};                          // step, three fractional bits
  assign s_predicted = 5'((s_wide + 10'sd4) >>> 3);             // rounded
  assign step_error = $signed({3'b000, diff}) - $signed({3'b000, d_prev}) - s_predicted;
  assign step       = s_predicted + wrap_step(step_error);
  assign s_moved    = (acquired == 3'd0) ? s_step :
                      (acquired == 3'd1) ? s_wide + ((s_step - s_wide) >>> 1) :
                      (acquired <  3'(Acquire)) ? s_wide + ((s_step - s_wide) >>> 2) :
                                           s_wide + ((s_step - s_wide) >>> 3);

  // ---------------------------------------------------------------------------
  // Pair stepping and count
  // ---------------------------------------------------------------------------

  logic [7:0] timer;
  logic [6:0] pair;
  logic       selected;
  logic       free_run;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      timer    <= '0;
      pair     <= '0;
      selected <= 1'b0;
      run      <= 1'b0;
      free_run <= 1'b0;
      count    <= '0;
      d_prev   <= '0;
      s_mean   <= '0;
      acquired <= '0;
      sample   <= 1'b0;
    end else begin
      sample <= run;

      if (!selected) begin
        timer <= timer + 8'd1;
        if (timer == 8'(WakeSamples - 1)) begin
          selected <= 1'b1;
          timer    <= '0;
        end

      end else if (!run) begin
        timer <= timer + 8'd1;
        if (timer == 8'(SettleSamples - 1)) begin
          run    <= 1'b1;
          timer  <= '0;
          count    <= '0;
          d_prev   <= '0;
          s_mean   <= '0;
          acquired <= '0;
        end

      end else begin
        count  <= count + 16'(step);
        d_prev <= diff;
        s_mean <= s_moved[7:0];
        if (acquired < 3'(Acquire))
          acquired <= acquired + 3'd1;

        if (!free_run) begin
          timer <= timer + 8'd1;
          if (timer == 8'(WindowSamples - 1)) begin
            timer <= '0;
            if (pair == 7'(LastPair)) begin
              free_run <= 1'b1;
            end else begin
              run  <= 1'b0;
              pair <= pair + 7'd1;
            end
          end
        end
      end
    end

  // ---------------------------------------------------------------------------
  // Select decode
  // ---------------------------------------------------------------------------

  assign sel = selected ? (128'd1 << pair) : '0;

  // Both arrays feed their own rings for now; the crossed half of each key
  // bit comes with the key register.
  assign straight = selected;
  assign crossed  = 1'b0;

endmodule

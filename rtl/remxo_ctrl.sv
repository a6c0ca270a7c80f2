// ---------------------------------------------------------------
// remxo_ctrl.sv  start-up kick and bias search for REMXO
// ---------------------------------------------------------------
`timescale 1ns / 1ps

// Counts are in cycles of the 1 MHz clock. An up-moving trial follows a
// kept bit, a down-moving one follows a reset bit or the kick.
module remxo_ctrl #(
    parameter int KICK_TIMEOUT = 3000,  // kick before it restarts
    parameter int EARLY_FLOOR  = 200,   // no early end before this
    parameter int VOTE         = 32,    // readings in one vote
    parameter int RISE_FLOOR   = 400,   // up-moving trial at the LSB
    parameter int RISE_STEP    = 175,   // up-moving, added per bit
    parameter int FALL_FLOOR   = 500,   // down-moving trial at the LSB
    parameter int FALL_STEP    = 60,    // down-moving, added per bit
    parameter int FINAL_SETTLE = 500,   // after the LSB trial
    parameter int LOAD_SETTLE  = 1537   // loaded code before READY
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       load,
    input  logic [9:0] code_in,
    input  logic       cmp,
    output logic [9:0] code,
    output logic       ready
);

  // ---------------------------------------------------------------
  // Counter width
  // ---------------------------------------------------------------
  function automatic int larger(input int first, input int second);
    return (first > second) ? first : second;
  endfunction

  localparam int RiseLongest = RISE_FLOOR + 9 * RISE_STEP + VOTE - 1;
  localparam int FallLongest = FALL_FLOOR + 9 * FALL_STEP + VOTE - 1;
  localparam int CountLimit  = larger(larger(larger(KICK_TIMEOUT, EARLY_FLOOR),
                                             larger(RiseLongest, FallLongest)),
                                      larger(FINAL_SETTLE, LOAD_SETTLE));
  localparam int CountBits   = $clog2(CountLimit + 1);

  typedef enum logic [2:0] {
    IDLE,
    KICK,
    TRIAL,
    FINAL,
    LOADED,
    DONE
  } state_t;

  state_t               state;
  logic [CountBits-1:0] count;
  logic [3:0]           bit_index;
  logic                 rising;
  logic                 beyond_last;
  logic                 load_mode;
  logic [9:0]           code_load;

  // ---------------------------------------------------------------
  // Reset and enable synchronisers
  // ---------------------------------------------------------------
  // Both chains run in parallel, so the first kick cycle comes on the
  // third rising edge after RST_N or EN rises. The whole-circuit runs
  // of the top bench are timed to that edge.
  logic [1:0] reset_sync;
  logic [1:0] enable_sync;
  logic       reset_n;
  logic       enabled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync  <= 2'b00;
      enable_sync <= 2'b00;
    end else begin
      reset_sync  <= {reset_sync[0], 1'b1};
      enable_sync <= {enable_sync[0], en};
    end
  end

  assign reset_n = reset_sync[1];
  assign enabled = enable_sync[1];

  // ---------------------------------------------------------------
  // Comparator sample
  // ---------------------------------------------------------------
  // The comparator decides on the rising edge and its latch settles
  // in the high phase, so cmp is taken on the falling edge and the
  // state machine stays on the rising edge for the flow's timing.
  logic above;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)      above <= 1'b0;
    else if (!enabled) above <= 1'b0;
    else               above <= cmp;
  end

  // ---------------------------------------------------------------
  // Votes, trial counts and early end
  // ---------------------------------------------------------------
  // The detector's ripple is about a LSB deep and its phase walks slowly
  // against CLK, so a trial decides on votes of VOTE readings, which span
  // the ripple, never on one reading. A trial ends at the first vote
  // after its count, or early on two votes in a row that lie beyond the
  // threshold in the direction its code step moved the envelope, the
  // second ending at or after the floor count. A trial waits up to
  // VOTE - 1 cycles past its count for the vote to end, which the
  // counter's width allows for.
  localparam int VoteBits = $clog2(VOTE + 1);

  logic [CountBits-1:0] rise_last;
  logic [CountBits-1:0] fall_last;
  logic [CountBits-1:0] trial_last;
  logic [CountBits-1:0] kick_last;
  logic [CountBits-1:0] final_last;
  logic [CountBits-1:0] load_last;
  logic [VoteBits-1:0]  phase;
  logic [VoteBits-1:0]  votes;
  logic [VoteBits:0]    tally;
  logic                 vote_end;
  logic                 vote_above;
  logic                 beyond;
  logic                 early;
  logic                 decide;

  assign rise_last  = CountBits'(RISE_FLOOR - 1) + CountBits'(bit_index) * CountBits'(RISE_STEP);
  assign fall_last  = CountBits'(FALL_FLOOR - 1) + CountBits'(bit_index) * CountBits'(FALL_STEP);
  assign trial_last = rising ? rise_last : fall_last;
  assign kick_last  = CountBits'(KICK_TIMEOUT - 1);
  assign final_last = CountBits'(FINAL_SETTLE - 1);
  assign load_last  = CountBits'(LOAD_SETTLE - 1);

  assign tally      = {1'b0, votes} + (VoteBits + 1)'(above);
  assign vote_end   = (phase == VoteBits'(VOTE - 1));
  assign vote_above = (2 * tally > (VoteBits + 2)'(VOTE));
  assign beyond     = (vote_above == rising);
  assign early      = beyond && beyond_last && (count >= CountBits'(EARLY_FLOOR));
  assign decide     = vote_end && (early || count >= trial_last);

  // ---------------------------------------------------------------
  // Kick, search and load
  // ---------------------------------------------------------------
  // EN low holds every register at its reset value. LOAD and CODE_IN
  // are taken once, on the edge that enters the kick.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state       <= IDLE;
      count       <= '0;
      bit_index   <= 4'd9;
      rising      <= 1'b0;
      beyond_last <= 1'b0;
      phase       <= '0;
      votes       <= '0;
      load_mode   <= 1'b0;
      code_load   <= '0;
      code        <= '0;
      ready       <= 1'b0;
    end else if (!enabled) begin
      state       <= IDLE;
      count       <= '0;
      bit_index   <= 4'd9;
      rising      <= 1'b0;
      beyond_last <= 1'b0;
      phase       <= '0;
      votes       <= '0;
      load_mode   <= 1'b0;
      code_load   <= '0;
      code        <= '0;
      ready       <= 1'b0;
    end else begin
      count <= count + 1'b1;

      case (state)
        IDLE: begin
          state     <= KICK;
          count     <= '0;
          load_mode <= load;
          code_load <= code_in;
          code      <= '1;
        end

        // Every bit is driven on every kick cycle, so the kick cannot
        // run at a lower code whatever the code was on entry.
        KICK: begin
          code <= '1;
          if (above) begin
            count <= '0;
            if (load_mode) begin
              state <= LOADED;
              code  <= code_load;
            end else begin
              state       <= TRIAL;
              bit_index   <= 4'd9;
              rising      <= 1'b0;
              beyond_last <= 1'b0;
              phase       <= '0;
              votes       <= '0;
              code        <= 10'b10_0000_0000;
            end
          end else if (count == kick_last) begin
            count <= '0;
          end
        end

        // An early end and the count decide alike: the bit is reset
        // when the last vote lay above target.
        TRIAL: begin
          phase <= vote_end ? '0 : phase + 1'b1;
          votes <= vote_end ? '0 : tally[VoteBits-1:0];
          if (vote_end) beyond_last <= beyond;
          if (decide) begin
            count       <= '0;
            beyond_last <= 1'b0;
            rising      <= !vote_above;
            if (vote_above) code[bit_index] <= 1'b0;
            if (bit_index == 4'd0) begin
              state <= FINAL;
            end else begin
              bit_index           <= bit_index - 1'b1;
              code[bit_index - 1] <= 1'b1;
            end
          end
        end

        FINAL: begin
          if (count == final_last) begin
            state <= DONE;
            ready <= 1'b1;
          end
        end

        LOADED: begin
          if (count == load_last) begin
            state <= DONE;
            ready <= 1'b1;
          end
        end

        DONE: begin
          count <= count;
        end

        default: begin
          state <= IDLE;
          code  <= '0;
          ready <= 1'b0;
        end
      endcase
    end
  end

endmodule

// ---------------------------------------------------------------
// remxo_ctrl.sv  start-up kick and bias search for REMXO
// ---------------------------------------------------------------
`timescale 1ns / 1ps

// Counts are in cycles of the 1 MHz clock and follow the envelope time
// constant tau_env = 2 L_m / ESR = 0.25 ms. Rescale the three settle
// counts together when the model measures a different tau_env.
module remxo_ctrl #(
    parameter int KICK_TIMEOUT = 3000,  // twice the 1.5 ms kick budget, so a slow start is not cut short
    parameter int SETTLE_FLOOR = 250,   // tau_env, the longest floor that keeps start-up 1 ms inside 12 ms
    parameter int SETTLE_STEP  = 143,   // tau_env ln(1.77), so an error left by bit k decays to bit k-1's weight
    parameter int FINAL_SETTLE = 500    // 2 tau_env, the last trial's step settled to 14 % before ready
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
  localparam int MsbSettle  = SETTLE_FLOOR + 9 * SETTLE_STEP;
  localparam int CountLimit = (KICK_TIMEOUT > MsbSettle)
                              ? ((KICK_TIMEOUT > FINAL_SETTLE) ? KICK_TIMEOUT : FINAL_SETTLE)
                              : ((MsbSettle > FINAL_SETTLE) ? MsbSettle : FINAL_SETTLE);
  localparam int CountBits  = $clog2(CountLimit + 1);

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
  // Settle counts
  // ---------------------------------------------------------------
  logic [CountBits-1:0] trial_last;
  logic [CountBits-1:0] kick_last;
  logic [CountBits-1:0] final_last;
  logic [CountBits-1:0] msb_last;

  assign trial_last = CountBits'(SETTLE_FLOOR - 1) + CountBits'(bit_index) * CountBits'(SETTLE_STEP);
  assign kick_last  = CountBits'(KICK_TIMEOUT - 1);
  assign final_last = CountBits'(FINAL_SETTLE - 1);
  assign msb_last   = CountBits'(MsbSettle - 1);

  // ---------------------------------------------------------------
  // Kick, search and load
  // ---------------------------------------------------------------
  // EN low holds every register at its reset value. LOAD and CODE_IN
  // are taken once, on the edge that enters the kick.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= 4'd9;
      load_mode <= 1'b0;
      code_load <= '0;
      code      <= '0;
      ready     <= 1'b0;
    end else if (!enabled) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= 4'd9;
      load_mode <= 1'b0;
      code_load <= '0;
      code      <= '0;
      ready     <= 1'b0;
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
              state     <= TRIAL;
              bit_index <= 4'd9;
              code      <= 10'b10_0000_0000;
            end
          end else if (count == kick_last) begin
            count <= '0;
          end
        end

        TRIAL: begin
          if (count == trial_last) begin
            count <= '0;
            if (above) code[bit_index] <= 1'b0;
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
          if (count == msb_last) begin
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

// ---------------------------------------------------------------
// remxo_ctrl.sv  start-up kick and bias search for REMXO
// ---------------------------------------------------------------
`timescale 1ns / 1ps

module remxo_ctrl #(
    parameter int KICK_TIMEOUT = 3000,  // clk cycles of kick before it restarts
    parameter int SETTLE_FLOOR = 100,   // clk cycles every trial waits at least
    parameter int SETTLE_STEP  = 143,   // tau_env ln(1.77) in clk cycles, added per bit above the LSB
    parameter int FINAL_SETTLE = 500    // clk cycles after the LSB before ready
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

  // ---------------------------------------------------------------
  // Reset release synchroniser
  // ---------------------------------------------------------------
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // ---------------------------------------------------------------
  // Comparator sample
  // ---------------------------------------------------------------
  // The comparator decides on the rising edge and its latch settles
  // in the high phase, so cmp is taken on the falling edge and the
  // state machine stays on the rising edge for the flow's timing.
  logic above;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) above <= 1'b0;
    else          above <= cmp;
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
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= 4'd9;
      load_mode <= 1'b0;
      code      <= '0;
      ready     <= 1'b0;
    end else if (!en) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= 4'd9;
      code      <= '0;
      ready     <= 1'b0;
    end else begin
      count <= count + 1'b1;

      case (state)
        IDLE: begin
          state     <= KICK;
          count     <= '0;
          load_mode <= load;
          code      <= '1;
        end

        KICK: begin
          if (above) begin
            count <= '0;
            if (load_mode) begin
              state <= LOADED;
              code  <= code_in;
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

        default: state <= IDLE;
      endcase
    end
  end

endmodule

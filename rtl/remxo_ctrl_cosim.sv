// ---------------------------------------------------------------
// remxo_ctrl_cosim.sv  remxo_ctrl with vector ports for d_cosim
// ---------------------------------------------------------------
`timescale 1ns / 1ps

// The ivlng bridge can reorder scalar ports, so every input shares one
// vector and every output another, in the bit order listed below.
module remxo_ctrl_cosim #(
    parameter int KICK_TIMEOUT = 3000,
    parameter int EARLY_FLOOR  = 200,
    parameter int VOTE         = 32,
    parameter int RISE_FLOOR   = 400,
    parameter int RISE_STEP    = 175,
    parameter int FALL_FLOOR   = 500,
    parameter int FALL_STEP    = 60,
    parameter int FINAL_SETTLE = 500,
    parameter int LOAD_SETTLE  = 1537
) (
    input  logic [14:0] pins_in,   // clk rst_n en load cmp code_in[9:0]
    output logic [10:0] pins_out   // code[9:0] ready
);

  logic [9:0] code;
  logic       ready;

  remxo_ctrl #(
      .KICK_TIMEOUT(KICK_TIMEOUT),
      .EARLY_FLOOR (EARLY_FLOOR),
      .VOTE        (VOTE),
      .RISE_FLOOR  (RISE_FLOOR),
      .RISE_STEP   (RISE_STEP),
      .FALL_FLOOR  (FALL_FLOOR),
      .FALL_STEP   (FALL_STEP),
      .FINAL_SETTLE(FINAL_SETTLE),
      .LOAD_SETTLE (LOAD_SETTLE)
  ) ctrl (
      .clk    (pins_in[14]),
      .rst_n  (pins_in[13]),
      .en     (pins_in[12]),
      .load   (pins_in[11]),
      .cmp    (pins_in[10]),
      .code_in(pins_in[9:0]),
      .code   (code),
      .ready  (ready)
  );

  assign pins_out = {code, ready};

endmodule

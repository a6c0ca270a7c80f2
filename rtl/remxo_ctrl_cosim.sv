// ---------------------------------------------------------------
// remxo_ctrl_cosim.sv  remxo_ctrl with vector ports for d_cosim
// ---------------------------------------------------------------
`timescale 1ns / 1ps

// The ivlng bridge can reorder scalar ports, so every input shares one
// vector and every output another, in the bit order listed below.
module remxo_ctrl_cosim #(
    parameter int KICK_TIMEOUT = 3000,
    parameter int SETTLE_FLOOR = 250,
    parameter int SETTLE_STEP  = 143,
    parameter int FINAL_SETTLE = 500
) (
    input  logic [14:0] pins_in,   // clk rst_n en load cmp code_in[9:0]
    output logic [10:0] pins_out   // code[9:0] ready
);

  logic [9:0] code;
  logic       ready;

  remxo_ctrl #(
      .KICK_TIMEOUT(KICK_TIMEOUT),
      .SETTLE_FLOOR(SETTLE_FLOOR),
      .SETTLE_STEP (SETTLE_STEP),
      .FINAL_SETTLE(FINAL_SETTLE)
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

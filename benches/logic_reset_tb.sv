// ---------------------------------------------------------------
// logic_reset_tb.sv  unknown outputs of remxo_ctrl after reset
// ---------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real        PeriodNs = 1000.0;
  localparam logic [9:0] TripCode = 10'd300;  // comparator reads above beyond this code
  localparam logic [9:0] LoadCode = 10'h2a5;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       load;
  logic [9:0] code_in;
  logic       cmp;
  logic [9:0] code;
  logic       ready;

  int x_outputs   = 0;
  int checks      = 0;
  int ready_rises = 0;
  bit counting    = 1'b0;
  bit clock_on    = 1'b0;

  remxo_ctrl dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .load   (load),
      .code_in(code_in),
      .cmp    (cmp),
      .code   (code),
      .ready  (ready)
  );

  // The clock starts only once RST_N is low, because Icarus takes an
  // unknown RST_N through if (!rst_n) as high and would clear a flop
  // that has no reset through its other branches.
  always #(PeriodNs / 2.0) if (clock_on) clk = ~clk;

  // ---------------------------------------------------------------
  // Comparator stand-in
  // ---------------------------------------------------------------
  // Reads above when the code passes a fixed trip code, so the search
  // ends and READY rises. It is unknown until the bench drives it after
  // RST_N is asserted.
  always @(posedge clk) if (en === 1'b1) cmp <= #50 (code > TripCode);

  // ---------------------------------------------------------------
  // Output check on both clock edges
  // ---------------------------------------------------------------
  task automatic count_unknown();
    checks++;
    for (int b = 0; b < 10; b++) if ($isunknown(code[b])) x_outputs++;
    if ($isunknown(ready)) x_outputs++;
  endtask

  always @(clk) if (counting) begin
    #1;
    count_unknown();
  end

  always @(posedge ready) ready_rises++;

  // ---------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------
  initial begin
    // every input unknown
    rst_n   = 1'bx;
    en      = 1'bx;
    load    = 1'bx;
    code_in = 'x;
    cmp     = 1'bx;
    #(3.0 * PeriodNs);

    // RST_N asserted while the other inputs are still unknown
    rst_n = 1'b0;
    #1;
    count_unknown();
    counting = 1'b1;
    clock_on = 1'b1;
    repeat (4) @(posedge clk);

    // EN low through the release; CODE_IN stays unknown while LOAD is low
    en   = 1'b0;
    load = 1'b0;
    cmp  = 1'b0;
    repeat (2) @(posedge clk);
    #(PeriodNs / 4.0);
    rst_n = 1'b1;
    repeat (8) @(posedge clk);

    // Search to READY
    #(PeriodNs / 3.0);
    en = 1'b1;
    wait (ready === 1'b1);
    repeat (50) @(posedge clk);

    // EN cycled, then a loaded start to READY
    #(PeriodNs / 3.0);
    en = 1'b0;
    repeat (8) @(posedge clk);
    load    = 1'b1;
    code_in = LoadCode;
    #(PeriodNs / 3.0);
    en = 1'b1;
    wait (ready === 1'b1);
    repeat (50) @(posedge clk);

    // RST_N in the middle of a search
    load = 1'b0;
    en   = 1'b0;
    repeat (4) @(posedge clk);
    en = 1'b1;
    repeat (3 * dut.FALL_FLOOR) @(posedge clk);
    #(PeriodNs * 0.7);
    rst_n = 1'b0;
    #1;
    count_unknown();
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    counting = 1'b0;

    // Both starts must reach READY, or the run did not cover them
    if (ready_rises != 2) begin
      $display("reset test incomplete: READY rose %0d times, not 2", ready_rises);
      $fatal(1);
    end
    $display("output checks = %0d", checks);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

  // Every wait above ends within two starts; this bound stops a run that
  // hangs, without an x_outputs line
  initial begin
    repeat (4 * (dut.KICK_TIMEOUT + 10 * (dut.RISE_FLOOR + dut.FALL_FLOOR + dut.VOTE)
                 + 45 * (dut.RISE_STEP + dut.FALL_STEP) + dut.FINAL_SETTLE + dut.LOAD_SETTLE)) @(posedge clk);
    $display("reset test stopped: READY never rose");
    $fatal(1);
  end

endmodule

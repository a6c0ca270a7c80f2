// ---------------------------------------------------------------
// logic_tb.sv  self-checking bench of remxo_ctrl on an envelope model
// ---------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

  // ---------------------------------------------------------------
  // Oscillator and detector model
  // ---------------------------------------------------------------
  localparam real PeriodNs    = 1000.0;  // 1 MHz logic clock
  localparam real TauEnvUs    = 250.0;   // 2 L_m / ESR, 9.9 mH and 80 ohm
  localparam real ThresholdMv = 400.0;   // detector threshold at the gate
  localparam real INomUa      = 60.0;    // nominal mirror at XO
  localparam real MirrorK     = 4.0;     // ladder current to XO
  localparam real CritRatio   = 6.0;     // target over critical current, A/nUT about 12 at 400 mV
  localparam real AmpMaxMv    = 800.0;   // the gate swing clips near the supply
  localparam real ChatterMv   = 0.3;     // comparator reads at random this close to the threshold

  // Ladder weights into PSUM, LSB first, ladder bench at tt on the extracted ladder
  real weight_ua [10] = '{0.1440, 0.2320, 0.4017, 0.7133, 1.2765,
                          2.2872, 4.0922, 7.3009, 12.9827, 23.0231};

  // ---------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       load = 1'b0;
  logic [9:0] code_in = '0;
  logic       cmp = 1'b0;
  logic [9:0] code;
  logic       ready;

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

  always #(PeriodNs / 2.0) clk = ~clk;

  // ---------------------------------------------------------------
  // Bench state
  // ---------------------------------------------------------------
  int     failures     = 0;
  int     cases        = 0;
  int     edges        = 0;
  int     chatter_hits = 0;
  int     seed         = 20261221;
  real    alpha;
  real    amp_mv       = 0.0;
  real    target_ua    = 150.0;
  bit     crystal      = 1'b1;
  bit     chatter      = 1'b0;
  bit     last_cmp     = 1'b0;
  bit     seen_above   = 1'b0;
  real    released_at  = 0.0;
  real    ready_at     = 0.0;
  string  label        = "";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s at %0.1f us", label, what, $realtime / 1000.0);
  endtask

  // ---------------------------------------------------------------
  // Core current and balance amplitude
  // ---------------------------------------------------------------
  function automatic real current_ua(input logic [9:0] value);
    real total = INomUa;
    for (int b = 0; b < 10; b++) if (value[b]) total += MirrorK * weight_ua[b];
    return total;
  endfunction

  // Large-signal weak-inversion Pierce core (Vittoz): A = nUT (2 I/I_crit - 1/2)
  // above the critical current, no oscillation below it
  function automatic real balance_mv(input logic [9:0] value);
    real ratio = CritRatio * current_ua(value) / target_ua;
    real level;
    if (!crystal || !en || ratio < 1.0) return 0.0;
    level = ThresholdMv * (2.0 * ratio - 0.5) / (2.0 * CritRatio - 0.5);
    return (level > AmpMaxMv) ? AmpMaxMv : level;
  endfunction

  function automatic logic [9:0] best_code();
    logic [9:0] value = '0;
    for (int b = 9; b >= 0; b--) begin
      value[b] = 1'b1;
      if (current_ua(value) > target_ua) value[b] = 1'b0;
    end
    return value;
  endfunction

  // ---------------------------------------------------------------
  // Envelope and comparator
  // ---------------------------------------------------------------
  // The comparator decides on the amplitude at the rising edge and its
  // latch settles in the high phase. The envelope then integrates one
  // cycle at the code that the logic held through the cycle just ended.
  always @(posedge clk) begin
    bit decision;
    edges++;
    decision = amp_mv > ThresholdMv;
    if (chatter && (amp_mv - ThresholdMv < ChatterMv) && (ThresholdMv - amp_mv < ChatterMv)) begin
      decision = $random(seed) & 1;
      chatter_hits++;
    end
    if (!en) decision = 1'b0;
    amp_mv = amp_mv + (balance_mv(code) - amp_mv) * alpha;
    cmp <= #50 decision;
  end

  // What the logic reads, and whether any reading was above since the
  // last reset or EN low
  always @(negedge clk) begin
    last_cmp = cmp;
    if (!rst_n || !en) seen_above = 1'b0;
    else if (cmp)      seen_above = 1'b1;
  end

  always @(posedge ready) if (!seen_above) fail("READY before any reading above target");

  // ---------------------------------------------------------------
  // Expected sequence
  // ---------------------------------------------------------------
  // bit_index counts from 0 at the LSB
  function automatic int settle_cycles(input int bit_index);
    return dut.SETTLE_FLOOR + bit_index * dut.SETTLE_STEP;
  endfunction

  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  // Waits for the edge that enters the kick, exactly three rising edges
  // after the release of RST_N or EN when `exact` is set.
  task automatic expect_kick_entry(input bit exact, output bit entered);
    entered = 1'b0;
    if (exact) begin
      for (int n = 1; n <= 3; n++) begin
        next_edge();
        if (n < 3 && (code !== 10'd0 || ready !== 1'b0)) fail($sformatf("code %0d before the kick", code));
      end
      if (code !== 10'h3ff) fail($sformatf("code %0d on the third edge, not all ones", code));
      else                  entered = 1'b1;
    end else begin
      for (int n = 0; n < 8 && !entered; n++) begin
        next_edge();
        entered = (code === 10'h3ff);
      end
      if (!entered) fail("no kick within eight edges");
    end
  endtask

  // Follows the kick cycle by cycle. It must hold all ones until a
  // reading above, and then leave for the MSB trial or the loaded code.
  task automatic expect_kick(input int limit, input bit must_leave, input bit load_mode,
                             input logic [9:0] loaded, output bit left);
    bit reading;
    int failures_before = failures;
    left = 1'b0;
    for (int n = 0; n < limit && !left; n++) begin
      @(posedge clk);
      reading = last_cmp;
      #1;
      if (ready !== 1'b0 || (!reading && code !== 10'h3ff)) begin
        fail($sformatf("kick at code %0d, READY %b", code, ready));
        return;
      end
      if (reading) begin
        left = 1'b1;
        if (load_mode && code !== loaded) fail($sformatf("loaded %0d, CODE_IN at kick entry %0d", code, loaded));
        if (!load_mode && code !== 10'h200) fail($sformatf("first trial %0d, not 512", code));
      end
    end
    if (failures != failures_before) left = 1'b0;
    else if (must_leave && !left) fail($sformatf("kick never read above in %0d cycles", limit));
  endtask

  // Each trial holds for its settle count, then drops its bit on a
  // reading above and sets the next bit.
  task automatic expect_search(output logic [9:0] final_code);
    logic [9:0] expected = 10'h200;
    bit         reading;
    for (int b = 9; b >= 0; b--) begin
      for (int n = 1; n < settle_cycles(b); n++) begin
        next_edge();
        if (code !== expected || ready !== 1'b0) begin
          fail($sformatf("bit %0d trial changed to %0d after %0d of %0d cycles", b + 1, code, n, settle_cycles(b)));
          final_code = code;
          return;
        end
      end
      @(posedge clk);
      reading = last_cmp;
      #1;
      if (reading) expected[b] = 1'b0;
      if (b > 0) expected[b-1] = 1'b1;
      if (code !== expected) begin
        fail($sformatf("bit %0d decided %0d, expected %0d", b + 1, code, expected));
        final_code = code;
        return;
      end
    end
    final_code = expected;
    for (int n = 1; n <= dut.FINAL_SETTLE; n++) begin
      next_edge();
      if (code !== final_code) begin
        fail("code moved in the final settle");
        return;
      end
      if (n < dut.FINAL_SETTLE && ready !== 1'b0) begin
        fail($sformatf("READY after %0d of %0d final settle cycles", n, dut.FINAL_SETTLE));
        return;
      end
    end
    if (ready !== 1'b1) fail("no READY after the final settle");
    ready_at = $realtime;
  endtask

  task automatic expect_loaded(input logic [9:0] loaded);
    for (int n = 1; n <= settle_cycles(9); n++) begin
      next_edge();
      if (code !== loaded) begin
        fail("loaded code moved");
        return;
      end
      if (n < settle_cycles(9) && ready !== 1'b0) begin
        fail($sformatf("READY after %0d of %0d MSB settle cycles", n, settle_cycles(9)));
        return;
      end
    end
    if (ready !== 1'b1) fail("no READY after the MSB settle count");
    ready_at = $realtime;
  endtask

  task automatic expect_held(input logic [9:0] value, input int cycles);
    for (int n = 0; n < cycles; n++) begin
      next_edge();
      if (code !== value || ready !== 1'b1) begin
        fail($sformatf("code %0d, READY %b after READY", code, ready));
        return;
      end
    end
  endtask

  // A searched code whose current lies more than one LSB from the best
  // code's is a failure. It is judged after READY, and expect_start then
  // checks that the code holds.
  task automatic expect_near_best(input logic [9:0] value);
    logic [9:0] best  = best_code();
    real        error = (current_ua(value) - current_ua(best)) / (MirrorK * weight_ua[0]);
    if (error > 1.0 + 1.0e-6 || error < -1.0 - 1.0e-6)
      fail($sformatf("code %0d, best %0d, %0.2f LSB off at target %0.2f uA", value, best, error, target_ua));
  endtask

  // One start from the kick to READY, checked cycle by cycle.
  task automatic expect_start(input bit exact, input bit load_mode, input logic [9:0] loaded,
                              output logic [9:0] final_code);
    bit entered;
    bit left;
    int failures_before = failures;
    final_code = code;
    expect_kick_entry(exact, entered);
    if (!entered) return;
    expect_kick(4 * dut.KICK_TIMEOUT, 1'b1, load_mode, loaded, left);
    if (!left) return;
    if (load_mode) begin
      expect_loaded(loaded);
      final_code = loaded;
    end else begin
      expect_search(final_code);
    end
    if (failures == failures_before) expect_held(final_code, 20);
  endtask

  // ---------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------
  task automatic begin_case(input string name, input real target, input bit with_crystal);
    cases++;
    label     = name;
    target_ua = target;
    crystal   = with_crystal;
    chatter   = 1'b0;
  endtask

  // Resets the logic with the crystal at rest and releases RST_N a
  // quarter cycle after a rising edge.
  task automatic reset_at_rest(input bit load_value, input logic [9:0] code_value);
    rst_n = 1'b0;
    en    = 1'b1;
    repeat (3) @(posedge clk);
    amp_mv  = 0.0;
    load    = load_value;
    code_in = code_value;
    #(PeriodNs / 4.0);
    if (code !== 10'd0 || ready !== 1'b0) fail("outputs not cleared by RST_N");
    rst_n       = 1'b1;
    released_at = $realtime;
  endtask

  function automatic real search_target(input int index, input int count);
    real low  = INomUa + MirrorK * weight_ua[0];
    real high = current_ua(10'h3ff) - MirrorK * weight_ua[0];
    real step = (high - low) / count;
    // a fixed, irregular offset inside each step keeps targets off code edges
    return low + step * (index + 0.5 + 0.4 * $sin(index * 2.399));
  endfunction

  // ---------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------
  // The whole run is about 0.92 million clock cycles with 64 searches.
  initial begin
    logic [9:0] result;
    int         targets;
    real        longest;
    logic [9:0] stored;
    bit         load_value;
    real        offset;
    real        target_typical;
    bit         entered;
    bit         left;
    bit         restarted;

    alpha        = 1.0 - $exp(-PeriodNs / 1000.0 / TauEnvUs);
    targets      = 64;
    longest      = 0.0;
    void'($value$plusargs("targets=%d", targets));

    // Every wait above is bounded, and this bound catches a bench that
    // still runs away: it ends without a failures line.
    fork
      begin
        repeat ((targets + 60) * 15000) @(posedge clk);
        $display("logic bench stopped after %0d cycles", (targets + 60) * 15000);
        $fatal(1);
      end
    join_none

    // Typical start, target between codes 358 and 359 as at tt
    target_typical = 0.5 * (current_ua(10'd358) + current_ua(10'd359));
    begin_case("typical", target_typical, 1'b1);
    reset_at_rest(1'b0, 10'd0);
    expect_start(1'b1, 1'b0, 10'd0, result);
    expect_near_best(result);
    $display("typical start-up %0.3f ms from RST_N release to READY, code %0d, best code %0d",
             (ready_at - released_at) / 1.0e6, result, best_code());

    // Searches over the code range
    for (int index = 0; index < targets; index++) begin
      begin_case($sformatf("search %0d", index), search_target(index, targets), 1'b1);
      reset_at_rest(1'b0, 10'd0);
      expect_start(1'b1, 1'b0, 10'd0, result);
      expect_near_best(result);
      if (ready_at - released_at > longest) longest = ready_at - released_at;
    end
    $display("searches %0d, longest start-up %0.3f ms", targets, longest / 1.0e6);

    // LOAD, with CODE_IN and LOAD changed once the kick has started
    for (int index = 0; index < 10; index++) begin
      stored = 10'(index * 97 + 5);
      begin_case($sformatf("load %0d", stored), search_target(index, 10), 1'b1);
      reset_at_rest(1'b1, stored);
      expect_kick_entry(1'b1, entered);
      code_in = ~stored;
      load    = 1'b0;
      expect_kick(4 * dut.KICK_TIMEOUT, 1'b1, 1'b1, stored, left);
      if (left) begin
        expect_loaded(stored);
        expect_held(stored, 20);
      end
    end

    // No crystal, with and without LOAD: the kick repeats at all ones
    for (int mode = 0; mode < 2; mode++) begin
      if (mode) begin_case("no crystal, load", 150.0, 1'b0);
      else      begin_case("no crystal", 150.0, 1'b0);
      reset_at_rest(mode[0], 10'd77);
      expect_kick_entry(1'b1, entered);
      expect_kick(3 * dut.KICK_TIMEOUT + 100, 1'b0, mode[0], 10'd77, left);
      if (left) fail("kick left without a crystal");
    end

    // EN cycled with RST_N high, after READY and in the kick
    begin_case("enable cycle", 120.0, 1'b1);
    reset_at_rest(1'b0, 10'd0);
    expect_start(1'b1, 1'b0, 10'd0, result);
    expect_near_best(result);
    for (int pass = 0; pass < 4; pass++) begin
      load_value = (pass % 2 == 0);
      stored     = 10'(301 + 211 * pass);
      #(PeriodNs * (0.2 + 0.15 * pass));
      en = 1'b0;
      for (int n = 1; n <= 3; n++) next_edge();
      if (ready !== 1'b0 || code !== 10'd0) fail($sformatf("EN low left code %0d, READY %b", code, ready));
      repeat (40) @(posedge clk);
      load    = load_value;
      code_in = stored;
      #(PeriodNs / 3.0);
      en = 1'b1;
      expect_kick_entry(1'b1, entered);
      load    = ~load_value;
      code_in = ~stored;
      if (pass == 2) begin
        // EN low again in the kick
        repeat (20) @(posedge clk);
        #(PeriodNs * 0.6);
        en = 1'b0;
        repeat (6) @(posedge clk);
        load    = load_value;
        code_in = stored;
        #(PeriodNs * 0.1);
        en = 1'b1;
        expect_kick_entry(1'b1, entered);
      end
      expect_kick(4 * dut.KICK_TIMEOUT, 1'b1, load_value, stored, left);
      if (left && load_value) begin
        expect_loaded(stored);
        expect_held(stored, 20);
      end else if (left) begin
        expect_search(result);
        expect_near_best(result);
      end
    end

    // EN low in the middle of a search, then a new search
    begin_case("enable low in search", 210.0, 1'b1);
    reset_at_rest(1'b0, 10'd0);
    expect_kick_entry(1'b1, entered);
    expect_kick(4 * dut.KICK_TIMEOUT, 1'b1, 1'b0, 10'd0, left);
    repeat (settle_cycles(9) + settle_cycles(8) + 50) @(posedge clk);
    #(PeriodNs * 0.7);
    en = 1'b0;
    for (int n = 1; n <= 3; n++) next_edge();
    if (ready !== 1'b0 || code !== 10'd0) fail($sformatf("EN low left code %0d, READY %b", code, ready));
    repeat (10) @(posedge clk);
    #(PeriodNs * 0.45);
    en = 1'b1;
    expect_start(1'b1, 1'b0, 10'd0, result);
    expect_near_best(result);

    // Short EN pulses at awkward phases during the kick
    for (int pass = 0; pass < 4; pass++) begin
      // falls just before an edge, rises just before one, rises just
      // after one, or spans a falling edge
      offset = (pass == 0) ? -1.0 : (pass == 1) ? -0.3 * PeriodNs - 1.0
             : (pass == 2) ? -0.3 * PeriodNs + 1.0 : 0.45 * PeriodNs;
      begin_case($sformatf("enable pulse %0d", pass), 90.0 + 40.0 * pass, 1'b1);
      reset_at_rest(1'b0, 10'd0);
      expect_kick_entry(1'b1, entered);
      repeat (10) @(posedge clk);
      #(PeriodNs + offset);
      en = 1'b0;
      #(PeriodNs * 0.3);
      en = 1'b1;
      restarted = 1'b0;
      for (int n = 0; n < 6; n++) begin
        next_edge();
        if (code !== 10'h3ff && code !== 10'd0) fail($sformatf("code %0d after an EN pulse", code));
        if (code === 10'd0) restarted = 1'b1;
      end
      // only a pulse that is low at a rising edge restarts the kick
      if (restarted != (pass == 0 || pass == 2)) fail($sformatf("EN pulse restart %b", restarted));
      expect_start(1'b0, 1'b0, 10'd0, result);
      expect_near_best(result);
    end

    // RST_N in the middle of a search, then a new search
    for (int pass = 0; pass < 3; pass++) begin
      begin_case($sformatf("reset in search %0d", pass), 100.0 + 60.0 * pass, 1'b1);
      reset_at_rest(1'b0, 10'd0);
      expect_kick_entry(1'b1, entered);
      expect_kick(4 * dut.KICK_TIMEOUT, 1'b1, 1'b0, 10'd0, left);
      repeat (settle_cycles(9) + 400 * pass + 33) @(posedge clk);
      #(PeriodNs * (0.1 + 0.3 * pass));
      rst_n = 1'b0;
      #1;
      if (ready !== 1'b0 || code !== 10'd0) fail($sformatf("RST_N left code %0d, READY %b", code, ready));
      repeat (3) @(posedge clk);
      #(PeriodNs * 0.6);
      rst_n = 1'b1;
      expect_start(1'b1, 1'b0, 10'd0, result);
      expect_near_best(result);
    end

    // A kick that finds code 0, as after a skewed EN rise
    for (int pass = 0; pass < 2; pass++) begin
      if (pass) begin_case("kick from code 0, load", 180.0, 1'b1);
      else      begin_case("kick from code 0, search", 180.0, 1'b1);
      reset_at_rest(pass[0], 10'd400);
      #(PeriodNs * 2.6);
      force dut.code = 10'd0;
      @(posedge clk);
      #(PeriodNs * 0.4);
      release dut.code;
      if (code !== 10'd0) fail("force did not take");
      expect_kick(4 * dut.KICK_TIMEOUT, 1'b1, pass[0], 10'd400, left);
      if (left && pass) begin
        expect_loaded(10'd400);
      end else if (left) begin
        expect_search(result);
        expect_near_best(result);
      end
    end

    // A comparator that chatters near the threshold
    chatter_hits = 0;
    for (int index = 0; index < 12; index++) begin
      begin_case($sformatf("chatter %0d", index), search_target(index, 12), 1'b1);
      chatter = 1'b1;
      reset_at_rest(1'b0, 10'd0);
      expect_start(1'b1, 1'b0, 10'd0, result);
      expect_near_best(result);
    end
    chatter = 1'b0;
    label = "chatter";
    if (chatter_hits == 0) fail("the comparator never read inside the chatter band");
    $display("chatter readings %0d", chatter_hits);

    $display("cases %0d, clock cycles %0d", cases, edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

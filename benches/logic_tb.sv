// ---------------------------------------------------------------
// logic_tb.sv  self-checking bench of remxo_ctrl on an envelope model
// ---------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

  // ---------------------------------------------------------------
  // Oscillator and detector model
  // ---------------------------------------------------------------
  localparam real PeriodNs    = 1003.0;  // CLK 0.3 % slow against a sixteenth of the crystal
  localparam real CrystalMhz  = 16.0;    // detector ripple frequency
  localparam real TauEnvUs    = 265.0;   // model at tt, 1 ns trap, clock without breakpoints
  localparam real ThresholdMv = 400.0;   // detector threshold at the gate
  localparam real INomUa      = 60.0;    // nominal mirror at XO
  localparam real MirrorK     = 4.0;     // ladder current to XO
  localparam real CritRatio   = 6.0;     // target over critical current, A/nUT about 12 at 400 mV
  localparam real AmpMaxMv    = 800.0;   // the gate swing clips near the supply
  localparam real RippleMv    = 2.0;     // peak detector droop between crystal peaks
  localparam real NoiseMv     = 0.3;     // comparator noise, one sigma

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
  int     failures      = 0;
  int     cases         = 0;
  int     edges         = 0;
  int     ripple_flips  = 0;
  int     seed          = 20261221;
  real    alpha;
  real    amp_mv        = 0.0;
  real    target_ua     = 150.0;
  bit     crystal       = 1'b1;
  bit     detector      = 1'b0;
  int     flips         = 0;
  bit     last_cmp      = 1'b0;
  bit     seen_above    = 1'b0;
  real    released_at   = 0.0;
  real    kick_left_at  = 0.0;
  real    ready_at      = 0.0;
  string  label         = "";

  // planted readings: in the trial of bit stray_bit, the readings
  // numbered in stray_at, from 1 at its start, read the other way
  int     stray_bit     = -1;
  int     stray_at [$];
  int     stray_planted = 0;

  // the last search, trial by trial, bit index from 0 at the LSB
  int     trial_cycles [10];
  bit     trial_early  [10];
  bit     trial_rising [10];

  function automatic bit planted(input int reading);
    for (int n = 0; n < stray_at.size(); n++) if (stray_at[n] == reading) return 1'b1;
    return 1'b0;
  endfunction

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

  function automatic logic [9:0] best_code(input real target);
    logic [9:0] value = '0;
    for (int b = 9; b >= 0; b--) begin
      value[b] = 1'b1;
      if (current_ua(value) > target) value[b] = 1'b0;
    end
    return value;
  endfunction

  // ---------------------------------------------------------------
  // Envelope and comparator
  // ---------------------------------------------------------------
  // The comparator decides on the amplitude at the rising edge and its
  // latch settles in the high phase. The envelope then integrates one
  // cycle at the code that the logic held through the cycle just ended.
  // With the detector model on, the held peak droops by RippleMv over
  // each crystal period, centred on the amplitude, and the comparator
  // adds fixed-seed gaussian noise.
  always @(posedge clk) begin
    bit  decision;
    real phase;
    edges++;
    decision = amp_mv > ThresholdMv;
    if (detector) begin
      phase    = $realtime * CrystalMhz / 1000.0;
      phase    = phase - $floor(phase);
      if ((amp_mv + RippleMv * (0.5 - phase) + NoiseMv * $dist_normal(seed, 0, 1000) / 1000.0
           > ThresholdMv) != decision) begin
        decision = !decision;
        ripple_flips++;
      end
    end
    if (flips > 0) begin
      decision = !decision;
      flips--;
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
  function automatic int settle_cycles(input int bit_index, input bit rising);
    if (rising) return dut.RISE_FLOOR + bit_index * dut.RISE_STEP;
    return dut.FALL_FLOOR + bit_index * dut.FALL_STEP;
  endfunction

  // first vote end at or after a count of cycles
  function automatic int vote_end_from(input int cycles);
    return ((cycles + dut.VOTE - 1) / dut.VOTE) * dut.VOTE;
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
        left         = 1'b1;
        kick_left_at = $realtime;
        if (load_mode && code !== loaded) fail($sformatf("loaded %0d, CODE_IN at kick entry %0d", code, loaded));
        if (!load_mode && code !== 10'h200) fail($sformatf("first trial %0d, not 512", code));
      end
    end
    if (failures != failures_before) left = 1'b0;
    else if (must_leave && !left) fail($sformatf("kick never read above in %0d cycles", limit));
  endtask

  // Reference of the search, cycle by cycle. The first trial and every
  // trial after a reset bit move the envelope down, and every trial
  // after a kept bit moves it up. A trial groups its readings into votes
  // of VOTE from its start, and a vote is above when more than half of
  // its readings are. The trial ends at the first vote end at or after
  // its count, or earlier at the end of the second of two votes in a row
  // beyond the threshold in its own direction, when EARLY_FLOOR cycles
  // have passed. Either way the bit is reset on a last vote above.
  task automatic expect_search(output logic [9:0] final_code);
    logic [9:0] expected = 10'h200;
    bit         rising   = 1'b0;
    bit         reading;
    bit         vote;
    bit         beyond;
    bit         beyond_before;
    bit         early;
    bit         decided;
    int         above_count;
    int         last;
    int         n;
    for (int b = 0; b < 10; b++) begin
      trial_cycles[b] = 0;
      trial_early[b]  = 1'b0;
      trial_rising[b] = 1'b0;
    end
    for (int b = 9; b >= 0; b--) begin
      last          = settle_cycles(b, rising);
      beyond_before = 1'b0;
      above_count   = 0;
      vote          = 1'b0;
      early         = 1'b0;
      decided       = 1'b0;
      n             = 0;
      while (!decided) begin
        // a flip set now changes the reading two edges on
        if (b == stray_bit && planted(n + 2)) begin
          flips = 1;
          stray_planted++;
        end
        @(posedge clk);
        reading = last_cmp;
        #1;
        n++;
        if (reading) above_count++;
        if (n % dut.VOTE == 0) begin
          vote          = (2 * above_count > dut.VOTE);
          beyond        = (vote == rising);
          early         = beyond && beyond_before && (n > dut.EARLY_FLOOR);
          decided       = early || n >= last;
          beyond_before = beyond;
          above_count   = 0;
        end
        if (!decided && (code !== expected || ready !== 1'b0)) begin
          fail($sformatf("bit %0d trial changed to %0d after %0d cycles, count %0d", b + 1, code, n, last));
          final_code = code;
          return;
        end
      end
      trial_cycles[b] = n;
      trial_early[b]  = early && n < last;
      trial_rising[b] = rising;
      if (vote) expected[b] = 1'b0;
      if (b > 0) expected[b-1] = 1'b1;
      if (code !== expected || ready !== 1'b0) begin
        fail($sformatf("bit %0d decided %0d after %0d cycles, expected %0d", b + 1, code, n, expected));
        final_code = code;
        return;
      end
      rising = !vote;
    end
    final_code = expected;
    for (n = 1; n <= dut.FINAL_SETTLE; n++) begin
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
    for (int n = 1; n <= dut.LOAD_SETTLE; n++) begin
      next_edge();
      if (code !== loaded) begin
        fail("loaded code moved");
        return;
      end
      if (n < dut.LOAD_SETTLE && ready !== 1'b0) begin
        fail($sformatf("READY after %0d of %0d load settle cycles", n, dut.LOAD_SETTLE));
        return;
      end
    end
    if (ready !== 1'b1) fail("no READY after the load settle count");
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

  // Distance of a code's current from the best code's, in LSB
  function automatic real distance_lsb(input logic [9:0] value);
    return (current_ua(value) - current_ua(best_code(target_ua))) / (MirrorK * weight_ua[0]);
  endfunction

  function automatic bit near_best(input logic [9:0] value);
    real error = distance_lsb(value);
    return error <= 1.0 + 1.0e-6 && error >= -1.0 - 1.0e-6;
  endfunction

  // A searched code whose current lies more than one LSB from the best
  // code's is a failure. It is judged after READY, and expect_start then
  // checks that the code holds.
  task automatic expect_near_best(input logic [9:0] value);
    if (!near_best(value))
      fail($sformatf("code %0d, best %0d, %0.2f LSB off at target %0.2f uA",
                     value, best_code(target_ua), distance_lsb(value), target_ua));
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
    detector  = 1'b0;
    stray_bit = -1;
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

  // Searches over the code range, each judged against the best code of
  // the mean threshold, with and without the detector model. With
  // `quiet` set a code outside one LSB is counted as a failure without
  // its own FAIL line.
  task automatic replay(input int targets, input bit with_detector, input bit quiet);
    logic [9:0] result;
    int         outside_lsb  = 0;
    int         broken       = 0;
    int         failures_before;
    real        start_up;
    real        longest      = 0.0;
    real        total        = 0.0;
    real        longest_kick = 0.0;
    real        worst_error  = 0.0;
    string      name         = with_detector ? "ripple and noise" : "ideal comparator";
    ripple_flips = 0;
    for (int index = 0; index < targets; index++) begin
      begin_case($sformatf("%s %0d", name, index), search_target(index, targets), 1'b1);
      detector = with_detector;
      reset_at_rest(1'b0, 10'd0);
      failures_before = failures;
      expect_start(1'b1, 1'b0, 10'd0, result);
      if (failures != failures_before) begin
        broken++;
        continue;
      end
      if (!near_best(result)) begin
        outside_lsb++;
        if (quiet) failures++;
        else       expect_near_best(result);
      end
      if ($abs(distance_lsb(result)) > $abs(worst_error)) worst_error = distance_lsb(result);
      start_up = ready_at - released_at;
      total   += start_up;
      if (start_up > longest) longest = start_up;
      if (kick_left_at - released_at > longest_kick) longest_kick = kick_left_at - released_at;
    end
    label = name;
    if (with_detector && ripple_flips == 0) fail("ripple and noise never changed a reading");
    $display("replay, %s: %0d targets, %0d failed a cycle check, %0d outside one LSB (%0.2f %%), worst %0.2f LSB",
             name, targets, broken, outside_lsb, 100.0 * outside_lsb / targets, worst_error);
    if (broken < targets)
      $display("replay, %s: READY worst %0.3f ms, mean %0.3f ms, kick worst %0.3f ms",
               name, longest / 1.0e6, total / (targets - broken) / 1.0e6, longest_kick / 1.0e6);
  endtask

  // flips the last `count` readings of vote `number`, from 1 at the
  // start of the trial
  task automatic plant_vote(input int number, input int count);
    for (int n = 0; n < count; n++) stray_at.push_back(number * dut.VOTE - n);
  endtask

  // One search from rest with the readings of stray_at planted in the
  // trial of bit_index, none when it is -1. Returns the final code and
  // leaves the trial record of the search. A planted early end keeps a
  // bit wrongly, so the code is judged only when `judge` is set.
  task automatic planted_search(input string name, input logic [9:0] best, input int bit_index,
                                input bit judge, output logic [9:0] result);
    begin_case(name, 0.5 * (current_ua(best) + current_ua(best + 10'd1)), 1'b1);
    // the first reading of a trial is decided on the edge that starts it
    for (int n = 0; n < stray_at.size(); n++)
      if (stray_at[n] < 2) fail($sformatf("reading %0d cannot be planted", stray_at[n]));
    stray_bit     = bit_index;
    stray_planted = 0;
    reset_at_rest(1'b0, 10'd0);
    expect_start(1'b1, 1'b0, 10'd0, result);
    if (judge) expect_near_best(result);
    if (bit_index >= 0 && stray_planted != stray_at.size())
      fail($sformatf("%0d of %0d readings planted", stray_planted, stray_at.size()));
    stray_bit = -1;
    stray_at.delete();
  endtask

  function automatic string direction(input bit rising);
    if (rising) return "up";
    return "down";
  endfunction

  task automatic expect_trial(input int bit_index, input bit rising, input bit early,
                              input int cycles, input logic [9:0] result, input bit kept);
    string what = $sformatf("bit %0d trial", bit_index + 1);
    if (trial_rising[bit_index] != rising)
      fail($sformatf("%s moved %s, expected %s", what, direction(trial_rising[bit_index]), direction(rising)));
    if (trial_early[bit_index] && !early)
      fail($sformatf("%s ended early after %0d cycles", what, trial_cycles[bit_index]));
    if (!trial_early[bit_index] && early)
      fail($sformatf("%s ended at its count after %0d cycles", what, trial_cycles[bit_index]));
    if (cycles > 0 && trial_cycles[bit_index] != cycles)
      fail($sformatf("%s lasted %0d cycles, expected %0d", what, trial_cycles[bit_index], cycles));
    if (result[bit_index] && !kept) fail($sformatf("%s kept the bit", what));
    if (!result[bit_index] && kept) fail($sformatf("%s reset the bit", what));
  endtask

  // ---------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------
  initial begin
    logic [9:0] result;
    int         targets;
    logic [9:0] stored;
    bit         load_value;
    real        offset;
    real        target_typical;
    bit         entered;
    bit         left;
    bit         restarted;
    int         early_edge;
    int         per_vote;
    int         floor_votes;
    int         trial_end;
    int         near_half;
    int         longest_start;

    alpha   = 1.0 - $exp(-PeriodNs / 1000.0 / TauEnvUs);
    targets = 64;
    void'($value$plusargs("targets=%d", targets));

    // Every wait above is bounded, and this bound catches a bench that
    // still runs away: it ends without a failures line.
    longest_start = 4 * dut.KICK_TIMEOUT + 10 * (dut.RISE_FLOOR + dut.FALL_FLOOR + dut.VOTE)
                  + 45 * (dut.RISE_STEP + dut.FALL_STEP) + dut.FINAL_SETTLE + dut.LOAD_SETTLE;
    fork
      begin
        repeat ((2 * targets + 80) * longest_start) @(posedge clk);
        $display("logic bench stopped after %0d cycles", (2 * targets + 80) * longest_start);
        $fatal(1);
      end
    join_none

    // Sizing: the two replays alone, their figures without a FAIL line
    // for each target
    if ($test$plusargs("sizing")) begin
      $display("counts: VOTE %0d, EARLY_FLOOR %0d, RISE_FLOOR %0d, RISE_STEP %0d, FALL_FLOOR %0d, FALL_STEP %0d, FINAL_SETTLE %0d",
               dut.VOTE, dut.EARLY_FLOOR, dut.RISE_FLOOR, dut.RISE_STEP, dut.FALL_FLOOR, dut.FALL_STEP,
               dut.FINAL_SETTLE);
      replay(targets, 1'b0, 1'b1);
      replay(targets, 1'b1, 1'b1);
      $display("failures = %0d", failures);
      $finish;
    end

    // Typical start, target between codes 358 and 359 as at tt
    target_typical = 0.5 * (current_ua(10'd358) + current_ua(10'd359));
    begin_case("typical", target_typical, 1'b1);
    reset_at_rest(1'b0, 10'd0);
    ready_at = 0.0;
    expect_start(1'b1, 1'b0, 10'd0, result);
    expect_near_best(result);
    if (ready_at > released_at)
      $display("typical start-up %0.3f ms from RST_N release to READY, code %0d, best code %0d",
               (ready_at - released_at) / 1.0e6, result, best_code(target_ua));

    // Searches over the code range, without and with the detector model
    replay(targets, 1'b0, 1'b0);
    replay(targets, 1'b1, 1'b0);

    // Early ends. At code 600 the bit 9 trial ends early with the bit
    // kept, and the bit 8 trial's step takes the envelope up through the
    // threshold, so it ends early with the bit reset. At code 400 the bit
    // 9 trial reads above throughout and ends at its count with the bit
    // reset, and the bit 8 trial takes the envelope down through the
    // threshold, so it ends early with the bit kept. At code 900 the bit
    // 8 trial moves up but stays below, so it ends at its count with the
    // bit kept. The reference ends every trial at a vote end.
    planted_search("crossing up after a kept bit", 10'd600, -1, 1'b1, result);
    expect_trial(9, 1'b0, 1'b1, 0, result, 1'b1);
    expect_trial(8, 1'b1, 1'b1, 0, result, 1'b0);
    early_edge = trial_cycles[9] + trial_cycles[8];
    planted_search("crossing down after a reset bit", 10'd400, -1, 1'b1, result);
    expect_trial(9, 1'b0, 1'b0, vote_end_from(settle_cycles(9, 1'b0)), result, 1'b0);
    expect_trial(8, 1'b0, 1'b1, 0, result, 1'b1);
    planted_search("no crossing before the count", 10'd900, -1, 1'b1, result);
    expect_trial(8, 1'b1, 1'b0, vote_end_from(settle_cycles(8, 1'b1)), result, 1'b1);

    // Planted readings below in the bit 9 trial at code 400, which reads
    // above throughout. Vote floor_votes is the last whose end lies
    // inside the floor, so an early end can come first at the end of the
    // vote after it.
    per_vote    = dut.VOTE;
    floor_votes = dut.EARLY_FLOOR / per_vote;
    trial_end   = vote_end_from(settle_cycles(9, 1'b0));
    near_half   = (per_vote + 1) / 2 - 1;

    // one reading, the trial's last: the last vote stays above
    plant_vote(trial_end / per_vote, 1);
    planted_search("single stray reading", 10'd400, 9, 1'b1, result);
    expect_trial(9, 1'b0, 1'b0, trial_end, result, 1'b0);

    // one whole vote, the next above: no early end
    plant_vote(floor_votes + 1, per_vote);
    planted_search("stray vote", 10'd400, 9, 1'b1, result);
    expect_trial(9, 1'b0, 1'b0, trial_end, result, 1'b0);

    // one whole vote and the next vote's last reading: that reading
    // must not turn its vote, or the two would end the trial
    plant_vote(floor_votes + 1, per_vote);
    plant_vote(floor_votes + 2, 1);
    planted_search("stray reading after a stray vote", 10'd400, 9, 1'b1, result);
    expect_trial(9, 1'b0, 1'b0, trial_end, result, 1'b0);

    // two votes one reading short of turning, then two just turned
    plant_vote(floor_votes + 1, near_half);
    plant_vote(floor_votes + 2, near_half);
    planted_search("two votes short of a majority", 10'd400, 9, 1'b1, result);
    expect_trial(9, 1'b0, 1'b0, trial_end, result, 1'b0);
    plant_vote(floor_votes + 1, near_half + 1);
    plant_vote(floor_votes + 2, near_half + 1);
    planted_search("two votes just turned", 10'd400, 9, 1'b0, result);
    expect_trial(9, 1'b0, 1'b1, (floor_votes + 2) * per_vote, result, 1'b1);

    // two whole votes ending inside the floor, then two whose second
    // ends just after it
    plant_vote(floor_votes - 1, per_vote);
    plant_vote(floor_votes, per_vote);
    planted_search("two stray votes inside the floor", 10'd400, 9, 1'b1, result);
    expect_trial(9, 1'b0, 1'b0, trial_end, result, 1'b0);
    plant_vote(floor_votes, per_vote);
    plant_vote(floor_votes + 1, per_vote);
    planted_search("two stray votes after the floor", 10'd400, 9, 1'b0, result);
    expect_trial(9, 1'b0, 1'b1, (floor_votes + 1) * per_vote, result, 1'b1);

    // EN low as the bit 8 trial at code 600 ends early: the logic
    // returns to reset one edge before, on, one edge after and two edges
    // after the edge of the early end, taken from the first search above
    for (int pass = 0; pass < 4; pass++) begin
      begin_case($sformatf("enable low in an early end %0d", pass), 0.5 * (current_ua(10'd600) + current_ua(10'd601)), 1'b1);
      reset_at_rest(1'b0, 10'd0);
      expect_kick_entry(1'b1, entered);
      expect_kick(4 * dut.KICK_TIMEOUT, 1'b1, 1'b0, 10'd0, left);
      // EN falling before edge k is seen by the state machine on edge k + 2
      repeat (early_edge - 4 + pass) @(posedge clk);
      #(PeriodNs * (0.2 + 0.2 * pass));
      en = 1'b0;
      for (int n = 1; n <= 3; n++) next_edge();
      if (ready !== 1'b0 || code !== 10'd0) fail($sformatf("EN low left code %0d, READY %b", code, ready));
      if (dut.rising !== 1'b0 || dut.beyond_last !== 1'b0 || dut.count !== '0
          || dut.phase !== '0 || dut.votes !== '0)
        fail("EN low left the trial direction, count or vote set");
      repeat (5) @(posedge clk);
      #(PeriodNs * 0.3);
      en = 1'b1;
      expect_start(1'b1, 1'b0, 10'd0, result);
      expect_near_best(result);
      expect_trial(8, 1'b1, 1'b1, 0, result, 1'b0);
    end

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
    repeat (settle_cycles(9, 1'b0) + settle_cycles(8, 1'b0) + 50) @(posedge clk);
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
      repeat (settle_cycles(9, 1'b0) + 400 * pass + 33) @(posedge clk);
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

    $display("cases %0d, clock cycles %0d", cases, edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

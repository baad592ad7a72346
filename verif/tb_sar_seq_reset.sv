// Reset test of sar_seq in a four-state simulator: no output unknown once rst_n has been asserted,
// no output pulse while rst_n is held low at any half-cycle of a conversion in either mode nor from
// its release until the next start, and a right code from the conversion after each release. It runs
// on the RTL (make logic) and on the routed gate-level netlist with its delays (flow/run.sh).

`timescale 1ns / 1ps

module tb_sar_seq_reset;

  localparam int HALF = 40;
  localparam int OUTPUTS = 29;
  localparam int PLANNED_CHECKS = 255;
  // conversion lengths in half-cycles, start to done, and one more so that done is met too
  localparam int STANDARD_HALVES = 24;
  localparam int FAST_HALVES = 26;
  localparam int PLANNED_CODES = STANDARD_HALVES + FAST_HALVES;
  localparam int PLANNED_RESETS = 2 * PLANNED_CODES;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic mode = 1'b0;
  logic cmp = 1'b0;

  logic       phi_r, clr_r, phi_s, clr_s, ped, strobe, bias_en, bias_hi, done;
  logic [9:0] b, code;
  logic [OUTPUTS-1:0] outputs;

  sar_seq dut (
    .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .cmp(cmp),
    .phi_r(phi_r), .clr_r(clr_r), .phi_s(phi_s), .clr_s(clr_s), .ped(ped), .strobe(strobe),
    .b(b), .bias_en(bias_en), .bias_hi(bias_hi), .done(done), .code(code)
  );

  assign outputs = {phi_r, clr_r, phi_s, clr_s, ped, strobe, b, bias_en, bias_hi, done, code};

  int checks = 0;
  int unknowns = 0;
  int powerup_unknowns = 0;
  int reported = 0;
  logic [15:0] lfsr = 16'hace1;

  // idle values: clears high, everything else low
  localparam logic [OUTPUTS-1:0] IDLE = {1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 10'b0, 1'b0, 1'b0, 1'b0, 10'b0};

  // while held in reset, each output may move once, to its idle value; any other move is a pulse.
  // From the release until the next start nothing may move at all.
  bit in_reset = 1'b0;
  bit released = 1'b0;
  logic [OUTPUTS-1:0] held, moved;
  int pulses = 0;
  int resets = 0;

  always @(outputs) begin
    if (in_reset || released) begin
      for (int i = 0; i < OUTPUTS; i++)
        if (outputs[i] !== held[i]) begin
          if (released || moved[i] || outputs[i] !== IDLE[i]) begin
            pulses = pulses + 1;
            if (reported < 10) begin
              reported = reported + 1;
              if (released)
                $display("output %0d moved to %b after the release, before a start, at %0t", i, outputs[i], $realtime);
              else
                $display("output %0d moved to %b under reset at %0t", i, outputs[i], $realtime);
            end
          end
          moved[i] = 1'b1;
        end
      held = outputs;
    end
  end

  // Decisions from a known pattern: the bit under trial is the lowest set bit of b, and its
  // decision is that bit of the pattern, so a whole conversion must return the pattern as its code
  // (bits 9 to 2 of it in fast mode).
  bit patterned = 1'b0;
  logic [9:0] pattern = '0;

  function automatic logic decide(logic [9:0] bits, logic [9:0] wanted);
    for (int k = 0; k < 10; k++)
      if (bits[k] === 1'b1)
        return wanted[k];
    return 1'b0;
  endfunction

  always @(b or patterned or pattern)
    if (patterned)
      cmp = decide(b, pattern);

  function automatic int count_unknown(logic [OUTPUTS-1:0] value);
    int count;
    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count = count + 1;
    return count;
  endfunction

  task automatic check();
    int count;
    count = count_unknown(outputs);
    checks = checks + 1;
    unknowns = unknowns + count;
    if (count > 0 && reported < 10) begin
      reported = reported + 1;
      $display("unknown outputs at %0t: %b", $realtime, outputs);
    end
  endtask

  // edge, then a check half a half-cycle later; cmp from a 16-bit LFSR
  task automatic half_cycles(int count);
    repeat (count) begin
      #(HALF / 2);
      clk = !clk;
      #(HALF / 4);
      check();
      #(HALF / 4);
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      cmp = lfsr[0];
    end
  endtask

  // clock edges with no check, each in the middle of its half-cycle slot
  task automatic edges(int count);
    repeat (count) begin
      #(HALF / 2);
      clk = !clk;
      #(HALF / 2);
    end
  endtask

  // decisions of the conversions after a release: every bit both ways, and unequal neighbours
  function automatic logic [9:0] pattern_for(int index);
    case (index % 4)
      0: return 10'b10_1100_1110;
      1: return 10'b01_0011_0001;
      2: return 10'b11_1111_1111;
      default: return 10'b00_0000_0000;
    endcase
  endfunction

  // one conversion from idle with the decisions of PATTERN_IN, its code checked at done
  int code_checks = 0;
  int code_wrong = 0;

  task automatic convert_known(logic fast, logic [9:0] pattern_in);
    logic [9:0] expected;
    int waited;
    released = 1'b0;
    pattern = pattern_in;
    patterned = 1'b1;
    mode = fast;
    start = 1'b1;
    while (clk) edges(1);
    edges(1);
    start = 1'b0;
    waited = 0;
    while (done !== 1'b1 && waited < 2 * FAST_HALVES) begin
      edges(1);
      waited = waited + 1;
    end
    expected = fast ? pattern_in & 10'b11_1111_1100 : pattern_in;
    code_checks = code_checks + 1;
    if (done !== 1'b1 || code !== expected) begin
      code_wrong = code_wrong + 1;
      if (reported < 10) begin
        reported = reported + 1;
        $display("code %b (done %b) after a release, decisions %b, at %0t", code, done, expected, $realtime);
      end
    end
    patterned = 1'b0;
    edges(2);
  endtask

  // a conversion started, then reset asserted a quarter half-cycle after its edge number AFTER
  // (counted from the rising edge that takes the start), held for four half-cycles, and released
  task automatic reset_at(logic fast, int after);
    released = 1'b0;
    mode = fast;
    start = 1'b1;
    while (clk) edges(1);
    edges(1);
    start = 1'b0;
    edges(after);
    #(HALF / 2 + HALF / 4);
    held = outputs;
    moved = '0;
    in_reset = 1'b1;
    rst_n = 1'b0;
    #(HALF / 4);
    clk = !clk;
    #(HALF / 2);
    edges(3);
    if (outputs !== IDLE) begin
      pulses = pulses + 1;
      $display("outputs %b, not idle, under reset at %0t", outputs, $realtime);
    end
    held = outputs;
    in_reset = 1'b0;
    released = 1'b1;
    rst_n = 1'b1;
    resets = resets + 1;
    edges(6);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // power-up, registers unknown
    repeat (4) begin
      #(HALF);
      clk = !clk;
      powerup_unknowns = powerup_unknowns + count_unknown(outputs);
    end

    // reset asserted between edges, inputs moving under it
    #(HALF / 4);
    rst_n = 1'b0;
    #(HALF / 4);
    check();
    start = 1'b1;
    mode = 1'b1;
    half_cycles(3);
    mode = 1'b0;
    half_cycles(3);

    // released with start held: back-to-back conversions, fast then standard
    rst_n = 1'b1;
    mode = 1'b1;
    half_cycles(40);
    mode = 1'b0;
    half_cycles(60);
    start = 1'b0;
    half_cycles(20);

    // single starts in both modes, a reset in the middle of a standard conversion
    start = 1'b1;
    half_cycles(2);
    start = 1'b0;
    half_cycles(10);
    rst_n = 1'b0;
    half_cycles(4);
    rst_n = 1'b1;
    half_cycles(8);
    mode = 1'b1;
    start = 1'b1;
    half_cycles(2);
    start = 1'b0;
    half_cycles(40);
    mode = 1'b0;
    start = 1'b1;
    half_cycles(2);
    start = 1'b0;
    half_cycles(60);

    // reset at every half-cycle of a conversion, both modes, each conversion started after a release
    for (int after = 0; after < STANDARD_HALVES; after++)
      reset_at(1'b0, after);
    for (int after = 0; after < FAST_HALVES; after++)
      reset_at(1'b1, after);

    // again, each release followed by a conversion whose decisions are known. A whole conversion
    // leaves a both-edge pair as (1,1) where a release leaves it (0,0), so the resets of this round
    // meet the pairs in the other state than those of the first.
    for (int after = 0; after < STANDARD_HALVES; after++) begin
      reset_at(1'b0, after);
      convert_known(1'b0, pattern_for(after));
    end
    for (int after = 0; after < FAST_HALVES; after++) begin
      reset_at(1'b1, after);
      convert_known(1'b1, pattern_for(after));
    end

    $display("reset test: %0d checks of %0d outputs, %0d unknown output bits at power-up", checks, OUTPUTS,
             powerup_unknowns);
    $display("reset test: %0d resets inside a conversion", resets);
    if (checks != PLANNED_CHECKS)
      $fatal(1, "the run made %0d checks, planned %0d", checks, PLANNED_CHECKS);
    if (resets != PLANNED_RESETS)
      $fatal(1, "the run reset %0d conversions, planned %0d", resets, PLANNED_RESETS);
    if (code_checks != PLANNED_CODES)
      $fatal(1, "the run checked %0d codes after a release, planned %0d", code_checks, PLANNED_CODES);
    if (powerup_unknowns == 0)
      $fatal(1, "the outputs were known before reset: the simulator did not start the registers unknown");

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_pulses = %0d", pulses);
    $display("reset_code_wrong = %0d", code_wrong);
    // with +figures the caller judges the figures (the sign-off's rows); by hand the test stops here
    if ((unknowns != 0 || pulses != 0 || code_wrong != 0) && !$test$plusargs("figures"))
      $fatal(1, "%0d output bits unknown after reset, %0d output pulses under reset or after release, %0d wrong codes after release",
             unknowns, pulses, code_wrong);
    $finish;
  end

endmodule

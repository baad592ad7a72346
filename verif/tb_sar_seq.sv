// Self-checking testbench of sar_seq and its d_cosim wrapper against sar_seq_model, from a fixed seed

`timescale 1ns / 1ps

module tb_sar_seq #(
  parameter int CONVERSIONS = 1000,
  parameter int HALF_CYCLE_LIMIT = 200 * CONVERSIONS
);

  localparam int HALF = 40;
  localparam int REPORT_LIMIT = 20;
  localparam int SIGNALS = 12;

  // least counts of each case over the run
  localparam int LEAST_EACH_MODE = CONVERSIONS * 3 / 10;
  localparam int LEAST_RESETS_IN_CONVERSION = 1 + CONVERSIONS / 50;
  localparam int LEAST_STARTS_IGNORED = CONVERSIONS / 10;
  localparam int LEAST_BACK_TO_BACK = CONVERSIONS / 20;
  localparam int LEAST_MODE_CHANGES = CONVERSIONS / 10;
  localparam int LEAST_STARTS_IN_RELEASE = 1 + CONVERSIONS / 200;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic mode = 1'b0;
  logic cmp = 1'b0;

  // design
  logic       phi_r, clr_r, phi_s, clr_s, ped, strobe, bias_en, bias_hi, done;
  logic [9:0] b, code;
  logic [28:0] cosim_out;

  sar_seq dut (
    .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .cmp(cmp),
    .phi_r(phi_r), .clr_r(clr_r), .phi_s(phi_s), .clr_s(clr_s), .ped(ped), .strobe(strobe),
    .b(b), .bias_en(bias_en), .bias_hi(bias_hi), .done(done), .code(code)
  );

  // the wrapper's vectors in the node order of the sequencer subcircuit, MSB first
  sar_seq_cosim cosim (
    .in_vec({clk, rst_n, start, mode, cmp}),
    .out_vec(cosim_out)
  );

  // reference
  logic       m_phi_r, m_clr_r, m_phi_s, m_clr_s, m_ped, m_strobe, m_bias_en, m_bias_hi, m_done;
  logic [9:0] m_b, m_code;

  sar_seq_model model (
    .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .cmp(cmp),
    .phi_r(m_phi_r), .clr_r(m_clr_r), .phi_s(m_phi_s), .clr_s(m_clr_s), .ped(m_ped),
    .strobe(m_strobe), .b(m_b), .bias_en(m_bias_en), .bias_hi(m_bias_hi), .done(m_done),
    .code(m_code)
  );

  // stimulus numbers: xorshift32, so that every simulator draws the same run
  logic [31:0] random_state = 32'h2545_f491;

  function automatic int unsigned draw(int unsigned range);
    logic [31:0] x;
    x = random_state;
    x = x ^ (x << 13);
    x = x ^ (x >> 17);
    x = x ^ (x << 5);
    random_state = x;
    return x % range;
  endfunction

  // comparison
  int checks = 0;
  int failures = 0;
  int samples = 0;
  int half_cycles = 0;

  task automatic check(input string name, input logic [28:0] got, input logic [28:0] expected);
    string mode_name;
    checks = checks + 1;
    if (got !== expected) begin
      failures = failures + 1;
      mode_name = model.fast ? "fast" : "standard";
      if (failures <= REPORT_LIMIT)
        $display("mismatch at %0t ns: %s = %0h, model %0h (%s mode, half-cycle %0d of the conversion, busy %0d)",
                 $time, name, got, expected, mode_name, model.half, model.busy);
    end
  endtask

  task automatic compare();
    samples = samples + 1;
    check("phi_r", 29'(phi_r), 29'(m_phi_r));
    check("clr_r", 29'(clr_r), 29'(m_clr_r));
    check("phi_s", 29'(phi_s), 29'(m_phi_s));
    check("clr_s", 29'(clr_s), 29'(m_clr_s));
    check("ped", 29'(ped), 29'(m_ped));
    check("strobe", 29'(strobe), 29'(m_strobe));
    check("b", 29'(b), 29'(m_b));
    check("bias_en", 29'(bias_en), 29'(m_bias_en));
    check("bias_hi", 29'(bias_hi), 29'(m_bias_hi));
    check("done", 29'(done), 29'(m_done));
    check("code", 29'(code), 29'(m_code));
    check("cosim out_vec", cosim_out,
          {m_phi_r, m_clr_r, m_phi_s, m_clr_s, m_ped, m_strobe, m_b, m_bias_en, m_bias_hi, m_done, m_code});
  endtask

  // Bias order, read from the design's outputs alone and not through the model, which holds the same
  // half-cycles as the design: bias_en rises only at a half-cycle after the one at which phi_s fell in
  // the same conversion, and is never high while phi_s is. A conversion starts with phi_r in both modes.
  logic last_phi_r = 1'b0;
  logic last_phi_s = 1'b0;
  logic last_bias_en = 1'b0;
  logic s_fell = 1'b0;
  logic fast_conversion = 1'b0;
  int order_failures = 0;
  int bias_rises_standard = 0;
  int bias_rises_fast = 0;

  task automatic check_bias_order();
    // the mode from the design too: S's clear stays on for the first half-cycles in fast mode only
    if (phi_r && !last_phi_r) begin
      s_fell = 1'b0;
      fast_conversion = clr_s;
    end
    if (bias_en && !last_bias_en) begin
      if (fast_conversion)
        bias_rises_fast = bias_rises_fast + 1;
      else
        bias_rises_standard = bias_rises_standard + 1;
      if (last_phi_s) begin
        order_failures = order_failures + 1;
        if (order_failures <= REPORT_LIMIT)
          $display("bias order at %0t ns: bias_en rose at the half-cycle where phi_s fell", $time);
      end else if (!s_fell) begin
        order_failures = order_failures + 1;
        if (order_failures <= REPORT_LIMIT)
          $display("bias order at %0t ns: bias_en rose before phi_s fell", $time);
      end
    end
    if (bias_en && phi_s) begin
      order_failures = order_failures + 1;
      if (order_failures <= REPORT_LIMIT)
        $display("bias order at %0t ns: bias_en high while phi_s is high", $time);
    end
    if (last_phi_s && !phi_s)
      s_fell = 1'b1;
    last_phi_r = phi_r;
    last_phi_s = phi_s;
    last_bias_en = bias_en;
  endtask

  // stimulus plan: start in pulses, held levels and gaps; reset now and then for 0 to 5 half-cycles
  int start_left = 0;
  int reset_left = 0;

  task automatic plan_start();
    if (start_left > 0) begin
      start_left = start_left - 1;
    end else if (start) begin
      start = 1'b0;
      start_left = draw(3) == 0 ? draw(4) : draw(60);
    end else begin
      start = 1'b1;
      start_left = draw(10) < 7 ? draw(4) : 20 + draw(130);
    end
  endtask

  // one half-cycle: edge, reset asserted at a quarter, outputs compared at a half, inputs moved at three quarters
  task automatic half_cycle();
    clk = !clk;
    half_cycles = half_cycles + 1;
    #(HALF / 4);

    if (rst_n && draw(400) == 0) begin
      rst_n = 1'b0;
      reset_left = draw(6);
    end
    #(HALF / 4);

    compare();
    check_bias_order();
    #(HALF / 4);

    if (!rst_n) begin
      if (reset_left == 0)
        rst_n = 1'b1;
      else
        reset_left = reset_left - 1;
    end
    plan_start();
    if (draw(12) == 0)
      mode = !mode;
    cmp = draw(2) == 1;
    #(HALF / 4);
  endtask

  int conversions;

  initial begin
    // power-up under reset, with start already high at the release
    repeat (6) half_cycle();
    rst_n = 1'b1;
    start = 1'b1;
    start_left = 12;

    conversions = 0;
    while (conversions < CONVERSIONS && half_cycles < HALF_CYCLE_LIMIT) begin
      half_cycle();
      conversions = model.conversions_standard + model.conversions_fast;
    end

    $display("conversions: %0d standard, %0d fast, in %0d half-cycles", model.conversions_standard,
             model.conversions_fast, half_cycles);
    $display("cases: %0d resets in a conversion, %0d starts while busy, %0d back-to-back starts, %0d mode changes between conversions, %0d starts during reset release",
             model.resets_in_conversion, model.starts_ignored, model.starts_back_to_back, model.mode_changes,
             model.starts_in_release);
    $display("checks: %0d (%0d signals at %0d points)", checks, SIGNALS, samples);
    $display("bias order: %0d standard and %0d fast bias enables, %0d out of order", bias_rises_standard,
             bias_rises_fast, order_failures);
    failures = failures + order_failures;
    $display("failures = %0d", failures);

    if (checks != SIGNALS * samples || samples != half_cycles || checks < SIGNALS * 23 * CONVERSIONS)
      $fatal(1, "too few checks");
    if (conversions < CONVERSIONS)
      $fatal(1, "the run ended after %0d conversions", conversions);
    if (model.conversions_standard < LEAST_EACH_MODE || model.conversions_fast < LEAST_EACH_MODE
        || model.resets_in_conversion < LEAST_RESETS_IN_CONVERSION
        || model.starts_ignored < LEAST_STARTS_IGNORED || model.starts_back_to_back < LEAST_BACK_TO_BACK
        || model.mode_changes < LEAST_MODE_CHANGES || model.starts_in_release < LEAST_STARTS_IN_RELEASE
        || bias_rises_standard < LEAST_EACH_MODE || bias_rises_fast < LEAST_EACH_MODE)
      $fatal(1, "a case was met fewer times than the bench asks");
    // with +figures the caller judges the figure (the sign-off's row); by hand the bench stops here
    if (failures != 0 && !$test$plusargs("figures"))
      $fatal(1, "%0d checks failed", failures);
    $finish;
  end

endmodule

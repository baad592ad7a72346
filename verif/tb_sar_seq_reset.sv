// Reset test of sar_seq in a four-state simulator: no output unknown once rst_n has been asserted

`timescale 1ns / 1ps

module tb_sar_seq_reset;

  localparam int HALF = 40;
  localparam int OUTPUTS = 29;
  localparam int PLANNED_CHECKS = 255;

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
      $display("unknown outputs at %0t ns: %b", $time, outputs);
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

  initial begin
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

    $display("reset test: %0d checks of %0d outputs, %0d unknown output bits at power-up", checks, OUTPUTS,
             powerup_unknowns);
    $display("reset_unknowns = %0d", unknowns);
    if (checks != PLANNED_CHECKS)
      $fatal(1, "the run made %0d checks, planned %0d", checks, PLANNED_CHECKS);
    if (powerup_unknowns == 0)
      $fatal(1, "the outputs were known before reset: the simulator did not start the registers unknown");
    $finish;
  end

endmodule

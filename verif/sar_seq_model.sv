// Reference model of the sequencer's schedule, for the self-checking bench.
// We count the half-cycles since the rising edge that took the start and decode every output from
// that count, the mode taken with the start and the decisions read so far, as the design notes give
// the schedule: standard mode 23 half-cycles with b9 at 3h, fast mode 25 with b9 at 9h. Reset clears
// it at once, and it runs again from the third rising edge after rst_n rises.

// a behavioural model: blocking assignments and initial values are intended
// verilator lint_off BLKSEQ
// verilator lint_off PROCASSINIT

module sar_seq_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       mode,
  input  logic       cmp,
  output logic       phi_r,
  output logic       clr_r,
  output logic       phi_s,
  output logic       clr_s,
  output logic       ped,
  output logic       strobe,
  output logic [9:0] b,
  output logic       bias_en,
  output logic       bias_hi,
  output logic       done,
  output logic [9:0] code
);

  // conversion state
  logic       busy = 1'b0;
  logic       fast = 1'b0;
  int         half = 0;
  logic [9:0] decision = '0;
  logic       done_q = 1'b0;
  logic [9:0] code_q = '0;
  int         released = 0;

  // events seen, for the bench's least counts
  int conversions_standard = 0;
  int conversions_fast = 0;
  int starts_ignored = 0;
  int starts_back_to_back = 0;
  int mode_changes = 0;
  int resets_in_conversion = 0;
  int starts_in_release = 0;
  logic last_mode = 1'b0;
  logic any_conversion = 1'b0;
  logic done_edge = 1'b0;

  // b9's trial, number of bits, end of conversion
  function automatic int first_trial(logic fast_mode);
    return fast_mode ? 9 : 3;
  endfunction

  function automatic int bit_count(logic fast_mode);
    return fast_mode ? 8 : 10;
  endfunction

  function automatic int done_half(logic fast_mode);
    return first_trial(fast_mode) + 2 * bit_count(fast_mode);
  endfunction

  // one half-cycle further into the conversion; decisions at the end of each trial
  task automatic step();
    int trial;
    half = half + 1;
    trial = half - first_trial(fast);
    if (trial >= 2 && trial % 2 == 0)
      decision[9 - (trial / 2 - 1)] = cmp;
    if (half == done_half(fast)) begin
      busy   = 1'b0;
      done_q = 1'b1;
      code_q = decision;
      if (fast)
        conversions_fast = conversions_fast + 1;
      else
        conversions_standard = conversions_standard + 1;
    end
  endtask

  always @(posedge clk or negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_edge = 1'b0;
      if (busy)
        resets_in_conversion = resets_in_conversion + 1;
      busy     = 1'b0;
      half     = 0;
      decision = '0;
      done_q   = 1'b0;
      code_q   = '0;
      released = 0;
    end else if (clk) begin
      if (start && done_edge)
        starts_back_to_back = starts_back_to_back + 1;
      done_edge = 1'b0;
      if (released < 2) begin
        if (start)
          starts_in_release = starts_in_release + 1;
        released = released + 1;
      end else if (busy) begin
        if (start)
          starts_ignored = starts_ignored + 1;
        step();
      end else if (start) begin
        if (any_conversion && mode != last_mode)
          mode_changes = mode_changes + 1;
        any_conversion = 1'b1;
        last_mode = mode;
        busy     = 1'b1;
        fast     = mode;
        half     = 0;
        decision = '0;
        done_q   = 1'b0;
      end
    end else if (released >= 2 && busy) begin
      step();
      done_edge = !busy;
    end
  end

  // outputs decoded from the half-cycle count
  always_comb begin
    int trial_start;

    trial_start = 0;
    phi_r   = 1'b0;
    clr_r   = 1'b1;
    phi_s   = 1'b0;
    clr_s   = 1'b1;
    ped     = 1'b0;
    strobe  = 1'b0;
    b       = '0;
    bias_en = 1'b0;
    bias_hi = 1'b0;
    done    = done_q;
    code    = code_q;

    if (busy) begin
      clr_r = 1'b0;

      // samples, pedestal and bias
      if (fast) begin
        phi_r   = half < 3;
        phi_s   = half >= 3 && half < 6;
        clr_s   = half < 2;
        ped     = half >= 4;
        bias_en = half >= 7;
        bias_hi = half >= 7;
      end else begin
        phi_r   = half == 0;
        phi_s   = half == 1;
        clr_s   = 1'b0;
        ped     = half >= 3;
        bias_en = half >= 3;
      end

      // bit k tried for two half-cycles, then holds its decision; strobe in each trial's second half
      for (int k = 0; k < 10; k++) begin
        trial_start = first_trial(fast) + 2 * (9 - k);
        if (9 - k >= bit_count(fast) || half < trial_start)
          b[k] = 1'b0;
        else if (half < trial_start + 2)
          b[k] = 1'b1;
        else
          b[k] = decision[k];
      end
      strobe = half > first_trial(fast) && (half - first_trial(fast)) % 2 == 1;
    end
  end

endmodule

// verilator lint_on PROCASSINIT
// verilator lint_on BLKSEQ

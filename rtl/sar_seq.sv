// SAR sequencer of the hodsar column.
// A start sampled on a rising clk edge runs one conversion. The reset and signal levels are sampled
// and the pedestal is raised (with b9 in standard mode, once both samplers have long been open), then
// one bit is tried per clock period from b9 down (to b0 in standard mode, to b2 in fast mode), with the
// comparator strobed in the second half of each trial. The bias is enabled only once both samplers
// have opened, so that its turn-on kick lands on two floating inputs, never on one held and one driven.
// The samplers' phases meet on one edge; the column's kit cells keep each switch off until the one
// before it has opened. The schedule is counted in half-cycles, so the state is held in both-edge
// registers (a rising-edge and a falling-edge flop whose XOR is the value), and every output is one of
// these registers, gated by the reset.

module sar_seq (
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

  // The clears are stored inverted, so the all-zero state (after reset, or from a
  // simulator that starts its registers at zero) is the idle state.
  typedef struct packed {
    logic       busy;
    logic       fast;
    logic [4:0] half;
    logic [9:0] pointer;
    logic [9:0] trial;
    logic [9:0] code;
    logic       phi_r;
    logic       clr_r_n;
    logic       phi_s;
    logic       clr_s_n;
    logic       ped;
    logic       strobe;
    logic       bias_en;
    logic       bias_hi;
    logic       done;
  } state_t;

  localparam logic [9:0] MSB = 10'b10_0000_0000;

  // next state at a clk edge, a start being taken at a rising edge only
  function automatic state_t advance(state_t state, logic rising, logic start_in, logic mode_in, logic cmp_in);
    state_t     next;
    logic [4:0] half;
    logic [4:0] first;
    logic [9:0] last;
    logic [9:0] kept;

    next = state;

    if (!state.busy) begin
      if (rising && start_in) begin
        next.busy    = 1'b1;
        next.fast    = mode_in;
        next.half    = 5'd0;
        next.done    = 1'b0;
        next.phi_r   = 1'b1;
        next.clr_r_n = 1'b1;
        next.clr_s_n = !mode_in;
      end
    end else begin
      half  = state.half + 5'd1;
      first = state.fast ? 5'd9 : 5'd3;
      last  = state.fast ? 10'b00_0000_0100 : 10'b00_0000_0001;
      next.half = half;

      // samples, pedestal and bias
      if (state.fast) begin
        next.phi_r   = half < 5'd3;
        next.phi_s   = half >= 5'd3 && half < 5'd6;  // 150 ns, as long as phi_r, so the pixel's settling error cancels
        next.clr_s_n = half >= 5'd2;
        next.ped     = half >= 5'd4;
        // a half-cycle after S has opened, 150 ns before the first strobe
        next.bias_en = half >= 5'd7;
        next.bias_hi = half >= 5'd7;
      end else begin
        next.phi_r = 1'b0;
        next.phi_s = half == 5'd1;
        next.ped   = half >= 5'd3;  // with b9, a half-cycle after phi_s has ended
        next.bias_en = half >= 5'd3;  // with b9, a half-cycle after S has opened: 500 ns before the first strobe
      end

      // bit trials
      next.strobe = half > first && half[0] != first[0];
      if (half == first) begin
        next.pointer = MSB;
        next.trial   = MSB;
      end else if (half > first && half[0] == first[0]) begin
        kept = cmp_in ? state.trial : state.trial & ~state.pointer;
        if (state.pointer == last) begin
          next      = '0;
          next.code = kept;
          next.done = 1'b1;
        end else begin
          next.pointer = state.pointer >> 1;
          next.trial   = kept | (state.pointer >> 1);
        end
      end
    end

    return next;
  endfunction

  // reset: asserted at once, released two rising edges after rst_n
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Both-edge state. An edge changes only one flop of each pair, so the XOR switches once and
  // the outputs stay glitch-free.
  state_t rise_q, fall_q, now, next_rise, next_fall;

  assign now       = rise_q ^ fall_q;
  assign next_rise = advance(now, 1'b1, start, mode, cmp);
  assign next_fall = advance(now, 1'b0, start, mode, cmp);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      rise_q <= '0;
    else
      rise_q <= next_rise ^ fall_q;
  end

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      fall_q <= '0;
    else
      fall_q <= next_fall ^ rise_q;
  end

  // Outputs, held at their idle values while reset is asserted. The reset clears both flops of a
  // pair at once, and a pair at (1,1) would pulse its XOR while the two clears race; the gate after
  // the XOR holds the output through that race.
  assign phi_r   = reset_n & now.phi_r;
  assign clr_r   = !(reset_n & now.clr_r_n);
  assign phi_s   = reset_n & now.phi_s;
  assign clr_s   = !(reset_n & now.clr_s_n);
  assign ped     = reset_n & now.ped;
  assign strobe  = reset_n & now.strobe;
  assign b       = {10{reset_n}} & now.trial;
  assign bias_en = reset_n & now.bias_en;
  assign bias_hi = reset_n & now.bias_hi;
  assign done    = reset_n & now.done;
  assign code    = {10{reset_n}} & now.code;

endmodule

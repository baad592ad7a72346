// sar_seq with one input and one output vector, for ngspice's d_cosim (MSB first in its node lists)

module sar_seq_cosim (
  input  logic [4:0]  in_vec,
  output logic [28:0] out_vec
);

  logic       phi_r, clr_r, phi_s, clr_s, ped, strobe;
  logic [9:0] b;
  logic       bias_en, bias_hi, done;
  logic [9:0] code;

  // in_vec: clk rst_n start mode cmp
  sar_seq seq (
    .clk     (in_vec[4]),
    .rst_n   (in_vec[3]),
    .start   (in_vec[2]),
    .mode    (in_vec[1]),
    .cmp     (in_vec[0]),
    .phi_r   (phi_r),
    .clr_r   (clr_r),
    .phi_s   (phi_s),
    .clr_s   (clr_s),
    .ped     (ped),
    .strobe  (strobe),
    .b       (b),
    .bias_en (bias_en),
    .bias_hi (bias_hi),
    .done    (done),
    .code    (code)
  );

  // out_vec: phi_r clr_r phi_s clr_s ped strobe b9..b0 bias_en bias_hi done code9..code0
  assign out_vec = {phi_r, clr_r, phi_s, clr_s, ped, strobe, b, bias_en, bias_hi, done, code};

endmodule

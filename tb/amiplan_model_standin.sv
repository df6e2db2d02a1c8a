// amiplan model stand-in

`timescale 1ns / 1ps
module amiplan_model (
  input  logic a_t, a_f, b_t, b_f, c_t, c_f,
  input  logic req,
  input  logic rst_n,
  output logic s_t, s_f, d_t, d_f, p_t, p_f,
  output logic ack,
  output real  delay_ns,
  output real  eval_charge_fc,
  output real  precharge_charge_fc
);

  // Use fixed typical delays and ignore +params, because this module only
  // sequences the rails for the alarm bench until the real model is merged.
  localparam real OUTPUT_DELAY = 1.18;
  localparam real ACK_MARGIN = 0.55;
  localparam real SPACER_DELAY = 1.00;
  localparam real ACK_FALL_MARGIN = 0.70;

  logic [5:0] word;
  logic complete, crossed;
  logic a, b, c, s, d, p;

  assign {s_t, s_f, d_t, d_f, p_t, p_f} = word;

  initial begin
    word = 6'b0;
    ack = 1'b0;
    delay_ns = OUTPUT_DELAY;
    eval_charge_fc = 0.0;
    precharge_charge_fc = 0.0;
  end

  // hold the spacer during reset
  always @(negedge rst_n) begin
    disable evaluate;
    disable precharge;
    word = 6'b0;
    ack = 1'b0;
  end

  always @(posedge req) begin : evaluate
    if (rst_n !== 1'b1) disable evaluate;

    // decode the input code
    complete = (a_t ^ a_f) && (b_t ^ b_f) && (c_t ^ c_f);
    crossed = (a_t && a_f) || (b_t && b_f) || (c_t && c_f);
    a = a_t;
    b = b_t;
    c = c_t;
    s = a ^ b ^ c;
    d = (a & b) | (a & c) | (b & c);
    p = s ^ d;

    // an incomplete code never releases the OR plane
    if (!complete && !crossed) disable evaluate;

    // a pair at 11 leaves every output rail low, but ack still rises
    #(OUTPUT_DELAY);
    if (!crossed) word = {s, !s, d, !d, p, !p};
    #(ACK_MARGIN);
    ack = 1'b1;
  end

  always @(negedge req) begin : precharge
    if (rst_n !== 1'b1) disable precharge;
    #(SPACER_DELAY);
    word = 6'b0;
    #(ACK_FALL_MARGIN);
    ack = 1'b0;
  end

endmodule

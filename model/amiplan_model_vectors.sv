// amiplan model over the eight vectors
`timescale 1ns / 1ps

module amiplan_model_vectors;

  logic a_t = 0, a_f = 0, b_t = 0, b_f = 0, c_t = 0, c_f = 0;
  logic req = 0;
  logic rst_n = 0;
  logic s_t, s_f, d_t, d_f, p_t, p_f;
  logic ack;
  logic flag_n;
  real delay_ns, eval_charge_fc, precharge_charge_fc;
  logic [5:0] word;

  amiplan_model dut (.*);

  // give up on a vector that never finishes its handshake
  localparam real TIMEOUT_NS = 100.0;
  task automatic wait_ack(logic level, int vector);
    fork : waiting
      wait (ack === level);
      begin
        #(TIMEOUT_NS);
        $fatal(1, "amiplan_model_vectors: vector %0d: ack never went to %0d", vector, level);
      end
    join_any
    disable waiting;
  endtask

  // capture the rails at ack rise, as the output latches do
  always @(posedge ack) word = {s_t, s_f, d_t, d_f, p_t, p_f};

  // play each vector with the bench driver's timing
  // Rails are set 10 ps after ack falls, req rises 200 ps later, and req falls
  // 300 ps after ack rises. The rails return to the spacer 100 ps after req.
  initial begin
    #3 rst_n = 1;
    #2;
    for (int vector = 0; vector < 8; vector++) begin
      {a_t, a_f, b_t, b_f, c_t, c_f} = {vector[2], !vector[2], vector[1], !vector[1],
                                        vector[0], !vector[0]};
      #0.2 req = 1;
      wait_ack(1, vector);
      #0.3 req = 0;
      #0.1 {a_t, a_f, b_t, b_f, c_t, c_f} = '0;
      wait_ack(0, vector);
      $display("vector %0d word %b delay_ns %.4f eval_fc %.3f precharge_fc %.3f",
               vector, word, delay_ns, eval_charge_fc, precharge_charge_fc);
      #0.01;
    end
    $finish;
  end

endmodule

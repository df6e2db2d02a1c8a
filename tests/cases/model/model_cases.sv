// amiplan model behaviour cases
`timescale 1ns / 1ps

module model_cases;

  logic a_t = 0, a_f = 0, b_t = 0, b_f = 0, c_t = 0, c_f = 0;
  logic req = 0;
  logic rst_n = 0;
  logic s_t, s_f, d_t, d_f, p_t, p_f;
  logic ack, flag_n;
  real delay_ns, eval_charge_fc, precharge_charge_fc;

  amiplan_model dut (.*);

  task automatic show(string name);
    $display("case %s word %b ack %0d flag_n %b delay_ns %.4f eval_fc %.3f precharge_fc %.3f", name,
             {s_t, s_f, d_t, d_f, p_t, p_f}, ack, flag_n, delay_ns, eval_charge_fc,
             precharge_charge_fc);
  endtask

  // finish a handshake and return to idle
  task automatic close();
    #0.3 req = 0;
    #0.1 {a_t, a_f, b_t, b_f, c_t, c_f} = '0;
    #10;
  endtask

  initial begin
    // request during reset
    {a_t, a_f, b_t, b_f, c_t, c_f} = 6'b011010;
    #1 req = 1;
    #10 show("reset");
    req = 0;
    #1 rst_n = 1;
    #5;

    // vector 6
    {a_t, a_f, b_t, b_f, c_t, c_f} = 6'b101001;
    #0.2 req = 1;
    #10 show("vector6");
    close();
    show("spacer");

    // pair a at 11
    {a_t, a_f, b_t, b_f, c_t, c_f} = 6'b110101;
    #0.2 req = 1;
    #10 show("pair11");
    close();

    // pair b at 00, then reset
    {a_t, a_f, b_t, b_f, c_t, c_f} = 6'b100001;
    #0.2 req = 1;
    #50 show("pair00");
    req = 0;
    #10 show("pair00_after_req");
    rst_n = 0;
    #1 {a_t, a_f, b_t, b_f, c_t, c_f} = '0;
    #1 rst_n = 1;
    #5;

    // reset in the middle of a handshake, then vector 1
    {a_t, a_f, b_t, b_f, c_t, c_f} = 6'b011001;
    #0.2 req = 1;
    #0.8 rst_n = 0;
    #2 show("reset_midway");
    req = 0;
    #1 rst_n = 1;
    #10 show("reset_midway_later");
    #0.2 req = 1;
    #10 show("vector1");
    close();
    $finish;
  end

endmodule

// amiplan alarm reset test

`timescale 1ns / 1ps
module amiplan_alarm_reset_tb;

  // leave every input and the block's state unknown at the start
  logic s_t, s_f, d_t, d_f, p_t, p_f;
  logic req, ack, rst_n, flag_n;
  logic alarm;
  int unknowns = 0;

  amiplan_alarm dut (.s_t, .s_f, .d_t, .d_f, .p_t, .p_f, .req, .ack, .rst_n, .flag_n, .alarm);

  // count an unknown alarm once reset has been asserted
  task automatic sample(input string when, input bit counted = 1'b1);
    if (counted && $isunknown(alarm)) unknowns++;
    if (counted) $display("reset: %s, alarm %b", when, alarm);
    else $display("reset: %s, alarm %b, not counted", when, alarm);
  endtask

  initial begin
    #2;
    sample("before reset", 1'b0);

    // assert reset while the inputs are still unknown
    rst_n = 1'b0;
    #2;
    sample("in reset, inputs unknown");

    // settle the rails, req and ack, and release reset with flag_n unknown
    {s_t, s_f, d_t, d_f, p_t, p_f} = '0;
    {req, ack} = '0;
    #2;
    sample("in reset, inputs at the spacer");
    rst_n = 1'b1;
    #2;
    sample("after release");

    // settle the checker's flag only now, as vdd may settle after vlogic,
    // and run one clean handshake with a valid word (s = 1, d = 0, p = 1)
    flag_n = 1'b1;
    #1;
    sample("with flag_n high");
    req = 1'b1;
    #1;
    {s_t, s_f, d_t, d_f, p_t, p_f} = 6'b100110;
    #0.5;
    ack = 1'b1;
    #0.6;
    req = 1'b0;
    #1;
    {s_t, s_f, d_t, d_f, p_t, p_f} = '0;
    #0.7;
    ack = 1'b0;
    #1;
    sample("after one handshake");

    // run a second one so that the first word reaches the sticky register
    req = 1'b1;
    #1;
    {s_t, s_f, d_t, d_f, p_t, p_f} = 6'b011001;
    #0.5;
    ack = 1'b1;
    #0.1;
    sample("at the second ack rise");
    #0.5;
    req = 1'b0;
    #1;
    {s_t, s_f, d_t, d_f, p_t, p_f} = '0;
    #0.7;
    ack = 1'b0;
    #1;
    sample("after two handshakes");

    // let the checker flag a third one, which must raise the alarm
    req = 1'b1;
    #1;
    {s_t, s_f, d_t, d_f, p_t, p_f} = 6'b100110;
    #0.2;
    flag_n = 1'b0;
    #0.3;
    ack = 1'b1;
    #0.6;
    req = 1'b0;
    #1;
    {s_t, s_f, d_t, d_f, p_t, p_f} = '0;
    #0.7;
    ack = 1'b0;
    flag_n = 1'b1;
    #1;
    sample("after a flagged handshake");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

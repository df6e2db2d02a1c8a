// amiplan model checker cases
`timescale 1ns / 1ps

module checker_cases;

  logic [5:0] rails = '0;
  logic req = 0, ack = 0, rst_n = 0;
  logic flag_n;

  amiplan_model_checker dut (.*);

  task automatic show(string name);
    #0.01 $display("flag %s %b", name, flag_n);
  endtask

  // run the handshake's edges around a word: req, the word, ack
  task automatic open_request(logic [5:0] word);
    req = 1;
    #1 rails = word;
    #0.5 ack = 1;
  endtask

  task automatic close_request();
    #0.3 req = 0;
    #1 rails = '0;
    #0.5 ack = 0;
    #0.5;
  endtask

  initial begin
    // in reset and while idle, a pair at 11 is not flagged
    rails = 6'b110000;
    #1 show("reset_with_pair_at_11");
    rst_n = 1;
    #1 show("idle_with_pair_at_11");
    rails = '0;
    #1;

    // a valid word
    open_request(6'b100110);
    show("valid_word");
    close_request();

    // pair d at 11 while req is high, held until req and ack are both low
    open_request(6'b101110);
    show("pair_at_11");
    #0.3 req = 0;
    #0.5 rails = '0;
    show("pair_at_11_after_req_fall");
    #0.5 ack = 0;
    show("pair_at_11_after_ack_fall");
    #0.5;

    // s_t falls back while req is high
    open_request(6'b100110);
    rails[5] = 0;
    show("lost_rail");
    close_request();
    show("spacer_after_req_fall");

    // a rail that rises after req falls, with ack high, is not flagged
    req = 1;
    #1 rails = 6'b100110;
    #0.5 ack = 1;
    #0.3 req = 0;
    #0.1 rails[4] = 1;
    show("late_rise_before_ack");
    rails = '0;
    #0.5 ack = 0;
    #0.5;

    // a pair that never completes is left to the word check
    open_request(6'b100100);
    show("incomplete_pair");
    close_request();

    // reset clears a flag while req is still high
    open_request(6'b111010);
    rst_n = 0;
    show("reset_while_flagged");
    $finish;
  end

endmodule

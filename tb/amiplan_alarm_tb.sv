// amiplan alarm bench

`timescale 1ns / 1ps
module amiplan_alarm_tb;

  // The model and the cells have no delay inside the alarm, so one step
  // after an edge is enough to see its effect.
  localparam real SETTLE = 0.001;
  localparam real ACK_TIMEOUT = 20.0;
  localparam real REQ_HOLD = 0.6;
  localparam real GLITCH = 0.1;

  logic a_t, a_f, b_t, b_f, c_t, c_f;
  logic req, rst_n;
  logic s_t, s_f, d_t, d_f, p_t, p_f;
  logic ack, flag_n;
  real delay_ns, eval_charge_fc, precharge_charge_fc;

  amiplan_model model (
    .a_t, .a_f, .b_t, .b_f, .c_t, .c_f, .req, .rst_n,
    .s_t, .s_f, .d_t, .d_f, .p_t, .p_f, .ack, .flag_n,
    .delay_ns, .eval_charge_fc, .precharge_charge_fc
  );

  // inject faults between the model and the alarm
  // Rails are indexed as in the alarm block, s_t at 5 down to p_f at 0, so
  // the other rail of a pair is at index ^ 1.
  logic [5:0] from_model;
  logic [5:0] swapped, crossed, rails;
  logic [2:0] swap;
  logic [5:0] copy, kill, hold, flip;

  assign from_model = {s_t, s_f, d_t, d_f, p_t, p_f};

  for (genvar i = 0; i < 6; i++) begin : inject
    assign swapped[i] = swap[i / 2] ? from_model[i ^ 1] : from_model[i];
    assign crossed[i] = swapped[i] | (copy[i] & swapped[i ^ 1]);
    assign rails[i] = ((crossed[i] | hold[i]) & ~kill[i]) ^ flip[i];
  end

  // show the model's checker the rails after the injection
  // The checker sits on the array's output rails beside the alarm block, so
  // an upset of a rail reaches both.
  initial force model.rail_checker.rails = rails;

  // pull flag_n low from outside the checker, only to test the arming
  logic flag_pull;
  logic flag_to_alarm;
  assign flag_to_alarm = flag_n & ~flag_pull;

  logic alarm;

  amiplan_alarm dut (
    .s_t(rails[5]), .s_f(rails[4]), .d_t(rails[3]), .d_f(rails[2]), .p_t(rails[1]), .p_f(rails[0]),
    .req, .ack, .rst_n, .flag_n(flag_to_alarm), .alarm
  );

  // keep the score
  string case_name, case_note;
  int case_misses, failures, cases;
  bit alarm_rose, flag_fell;

  always @(posedge alarm) alarm_rose = 1'b1;
  always @(negedge flag_n) flag_fell = 1'b1;

  function automatic logic [5:0] code_of(input int vector);
    logic a, b, c;
    {a, b, c} = vector[2:0];
    return {a, !a, b, !b, c, !c};
  endfunction

  // the output word of a vector, rails indexed as above
  function automatic logic [5:0] word_of(input int vector);
    logic s, d, p;
    s = ^vector[2:0];
    d = (vector[2] & vector[1]) | (vector[2] & vector[0]) | (vector[1] & vector[0]);
    p = s ^ d;
    return {s, !s, d, !d, p, !p};
  endfunction

  // the first vector whose word holds a rail at a level
  function automatic int vector_with(input int rail, input logic level);
    logic [5:0] word;
    for (int vector = 0; vector < 8; vector++) begin
      word = word_of(vector);
      if (word[rail] === level) return vector;
    end
    return -1;
  endfunction

  function automatic string rail_name(input int rail);
    string names[6] = '{"p_f", "p_t", "d_f", "d_t", "s_f", "s_t"};
    return names[rail];
  endfunction

  function automatic string pair_name(input int pair);
    string names[3] = '{"p", "d", "s"};
    return names[pair];
  endfunction

  task automatic miss(input string note);
    if (case_misses == 0) case_note = note;
    case_misses++;
  endtask

  task automatic expect_alarm(input logic want, input string when);
    if (alarm !== want)
      miss($sformatf("alarm %b %s, expected %b", alarm, when, want));
  endtask

  task automatic expect_flag(input logic want, input string when);
    if (flag_n !== want)
      miss($sformatf("flag_n %b %s, expected %b", flag_n, when, want));
  endtask

  // A quiet run raises no alarm, and the checker's flag never falls in it.
  task automatic expect_quiet(input string when);
    if (alarm_rose)
      miss($sformatf("alarm has risen %s", when));
    else if (alarm !== 1'b0)
      miss($sformatf("alarm %b %s", alarm, when));
    else if (flag_fell)
      miss($sformatf("flag_n has fallen %s", when));
  endtask

  // reset the array and the alarm, and clear every injection
  task automatic reset_all();
    {swap, copy, kill, hold, flip} = '0;
    flag_pull = 1'b0;
    {a_t, a_f, b_t, b_f, c_t, c_f} = '0;
    req = 1'b0;
    rst_n = 1'b0;
    #5;
    rst_n = 1'b1;
    #2;
    alarm_rose = 1'b0;
    flag_fell = 1'b0;
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_note = "";
    case_misses = 0;
    reset_all();
  endtask

  task automatic end_case();
    cases++;
    if (case_misses == 0) begin
      $display("case %s: pass", case_name);
    end else begin
      failures++;
      $display("case %s: miss, %s", case_name, case_note);
    end
  endtask

  // wait for ack, counting a time-out as a miss
  task automatic wait_ack(input logic level);
    fork : waiting
      wait (ack === level);
      begin
        #(ACK_TIMEOUT);
        miss($sformatf("no ack %s within %0.0f ns", level ? "rise" : "fall", ACK_TIMEOUT));
      end
    join_any
    disable waiting;
  endtask

  // wait for the next ack rise, or give up after the time-out
  task automatic next_ack_rise();
    fork : waiting
      @(posedge ack);
      #(ACK_TIMEOUT);
    join_any
    disable waiting;
  endtask

  // run one 4-phase handshake at the earliest legal timing
  // A want of 0 or 1 checks the alarm one step after ack rises.
  task automatic handshake(input logic [5:0] code, input int want = -1, input string when = "");
    {a_t, a_f, b_t, b_f, c_t, c_f} = code;
    #0.25;
    req = 1'b1;
    wait_ack(1'b1);
    #(SETTLE);
    if (want >= 0) expect_alarm(want[0], when);
    #(REQ_HOLD - SETTLE);
    req = 1'b0;
    #0.2;
    {a_t, a_f, b_t, b_f, c_t, c_f} = '0;
    wait_ack(1'b0);
    #0.05;
  endtask

  task automatic glitch(input int rail);
    flip[rail] = 1'b1;
    #(GLITCH);
    flip[rail] = 1'b0;
    #(SETTLE);
  endtask

  // every valid vector gives no alarm
  task automatic valid_vectors();
    begin_case("valid_vectors");
    for (int vector = 0; vector < 8; vector++) handshake(code_of(vector));
    for (int vector = 7; vector >= 0; vector--) handshake(code_of(vector));
    #20;
    expect_quiet("over 16 valid handshakes");
    end_case();
  endtask

  // change s at every step between valid words
  task automatic s_changes();
    int order[9] = '{0, 1, 3, 2, 6, 7, 5, 4, 0};
    begin_case("s_changes");
    foreach (order[i]) handshake(code_of(order[i]));
    #20;
    expect_quiet("over a Gray sequence that flips s every word");
    end_case();
  endtask

  // raise both rails of one pair with the valid one
  task automatic pair_at_11(input int pair);
    begin_case($sformatf("pair_11_%s", pair_name(pair)));
    handshake(code_of(0));
    copy[2 * pair +: 2] = 2'b11;
    handshake(code_of(7), 1, "at the same ack rise");
    copy = '0;
    handshake(code_of(0), 1, "at the following ack rise");
    end_case();
  endtask

  // hold the valid rail of one pair low for a whole handshake
  task automatic pair_at_00(input int pair);
    begin_case($sformatf("pair_00_%s", pair_name(pair)));
    handshake(code_of(0));
    kill[2 * pair +: 2] = 2'b11;
    handshake(code_of(7));
    kill = '0;
    handshake(code_of(0), 1, "at the following ack rise");
    handshake(code_of(1));
    handshake(code_of(6), 1, "two clean handshakes later");
    end_case();
  endtask

  // swap the rails of one pair, which leaves odd parity
  task automatic odd_parity(input int pair);
    begin_case($sformatf("odd_parity_%s", pair_name(pair)));
    handshake(code_of(2));
    swap[pair] = 1'b1;
    handshake(code_of(5));
    swap = '0;
    handshake(code_of(2), 1, "at the following ack rise");
    handshake(code_of(1));
    handshake(code_of(6), 1, "two clean handshakes later");
    end_case();
  endtask

  // drive the array with an input pair at 11, which gives a spacer word
  task automatic input_pair_at_11();
    begin_case("input_pair_11");
    handshake(code_of(3));
    handshake(6'b111010);
    handshake(code_of(3), 1, "at the following ack rise");
    handshake(code_of(1));
    handshake(code_of(6), 1, "two clean handshakes later");
    end_case();
  endtask

  // flag a bad first word after reset
  task automatic first_word();
    begin_case("first_word_bad");
    swap[1] = 1'b1;
    handshake(code_of(6));
    swap = '0;
    handshake(code_of(6), 1, "at the following ack rise");
    end_case();
  endtask

  // flag a bad word when only one clean handshake follows it
  task automatic last_before_clean();
    begin_case("last_before_clean");
    handshake(code_of(1));
    handshake(code_of(4));
    expect_quiet("before the bad word");
    swap[0] = 1'b1;
    handshake(code_of(5));
    swap = '0;
    handshake(code_of(5), 1, "at the following ack rise");
    #50;
    expect_alarm(1'b1, "50 ns after the last handshake");
    end_case();
  endtask

  // glitch a low rail up, or a valid rail down, just before req falls
  task automatic glitch_before_req_fall(input bit valid_rail);
    int rail;
    begin_case(valid_rail ? "dip_before_req_fall" : "glitch_before_req_fall");
    rail = valid_rail ? 3 : 2;
    handshake(code_of(3));
    fork
      handshake(code_of(3));
      begin
        next_ack_rise();
        #(REQ_HOLD - GLITCH - 0.05);
        glitch(rail);
        expect_alarm(1'b1, $sformatf("after a glitch on %s that ends 50 ps before req falls", rail_name(rail)));
      end
    join
    end_case();
  endtask

  // glitch a low rail up, or a valid rail down, just after ack rises
  task automatic glitch_after_ack_rise(input bit valid_rail);
    int rail;
    begin_case(valid_rail ? "dip_after_ack_rise" : "glitch_after_ack_rise");
    rail = valid_rail ? 4 : 5;
    handshake(code_of(6));
    fork
      handshake(code_of(6));
      begin
        next_ack_rise();
        #0.05;
        glitch(rail);
        expect_alarm(1'b1, $sformatf("after a glitch on %s 50 ps after ack rise", rail_name(rail)));
      end
    join
    end_case();
  endtask

  // hold s_f high from req fall, so it falls late
  task automatic hold_s_f(input bit into_request);
    fork
      handshake(code_of(0));
      begin
        @(negedge req);
        hold[4] = 1'b1;
        if (!into_request) begin
          @(negedge ack);
          #0.1;
          hold[4] = 1'b0;
        end
      end
    join
  endtask

  // let one rail fall only after the next request has risen
  task automatic late_fall_into_request();
    begin_case("late_fall_into_request");
    handshake(code_of(7));
    hold_s_f(1'b1);
    fork
      handshake(code_of(7));
      begin
        @(posedge req);
        #0.3;
        hold = '0;
        #(SETTLE);
        expect_alarm(1'b1, "after s_f fell 0.3 ns into the next request");
      end
    join
    end_case();
  endtask

  // let one rail fall after ack falls but before the next request
  task automatic late_fall_before_request();
    begin_case("late_fall_before_request");
    handshake(code_of(7));
    hold_s_f(1'b0);
    handshake(code_of(7));
    handshake(code_of(0));
    #20;
    expect_quiet("after s_f fell 0.1 ns after ack, while req was low");
    end_case();
  endtask

  // upset one rail of a valid word, and let it recover before ack rises
  // A dip takes the valid rail down and leaves its pair at 00, a rise takes
  // the low rail up and leaves it at 11. The captured word is clean, so only
  // the checker's flag can raise the alarm, and it must do so at once.
  task automatic flag_before_ack(input int rail, input bit dip);
    int vector;
    string kind;
    kind = "rise";
    if (dip) kind = "dip";
    begin_case($sformatf("flag_%s_%s", kind, rail_name(rail)));
    vector = vector_with(rail, dip);
    handshake(code_of(vector));
    fork
      handshake(code_of(vector));
      begin
        @(posedge req);
        wait ((from_model[5] | from_model[4]) & (from_model[3] | from_model[2])
              & (from_model[1] | from_model[0]));
        #(GLITCH);
        expect_quiet("while the word is valid, before the upset");
        expect_flag(1'b1, "while the word is valid, before the upset");
        glitch(rail);
        expect_flag(1'b0, $sformatf("after a %s of %s", kind, rail_name(rail)));
        expect_alarm(1'b1, $sformatf("after a %s of %s, before ack rise", kind, rail_name(rail)));
        if (ack === 1'b1) miss("ack rose before the upset had ended");
        @(negedge req);
        #(SETTLE);
        expect_flag(1'b0, "after req fell");
        @(negedge ack);
        #(SETTLE);
        expect_flag(1'b1, "once req and ack are both low");
      end
    join
    handshake(code_of(vector ^ 7), 1, "at the next clean handshake's ack rise");
    #20;
    expect_alarm(1'b1, "20 ns after the last handshake");
    end_case();
  endtask

  // upset a rail 1 ps before req falls, and hold it until the spacer
  // The checker holds flag_n low from the upset until req and ack are both
  // low, so the alarm has that long to set even though req falls at once.
  task automatic flag_at_req_fall(input bit dip);
    int vector;
    string upset;
    upset = "p_f rose";
    if (dip) upset = "p_t dipped";
    begin_case(dip ? "flag_at_req_fall_dip" : "flag_at_req_fall_rise");
    vector = vector_with(1, 1'b1);
    handshake(code_of(vector));
    fork
      handshake(code_of(vector));
      begin
        next_ack_rise();
        #(REQ_HOLD - SETTLE);
        expect_quiet("1 ps before req falls, before the upset");
        if (dip) kill[1] = 1'b1;
        else flip[0] = 1'b1;
        @(negedge req);
        #(SETTLE);
        expect_flag(1'b0, "after req fell");
        expect_alarm(1'b1, $sformatf("after %s 1 ps before req fell", upset));
        // take p_f down again before the other rails return to the spacer
        #(GLITCH);
        flip = '0;
        @(negedge ack);
        #(SETTLE);
        expect_flag(1'b1, "once req and ack are both low");
        kill = '0;
      end
    join
    handshake(code_of(vector ^ 7), 1, "at the next clean handshake's ack rise");
    #20;
    expect_alarm(1'b1, "20 ns after the last handshake");
    end_case();
  endtask

  // keep the alarm disarmed until the first request after reset
  // A pair at 11 while req is low does not reach the checker's flag, and a
  // flag pulled low from outside before the first request must not set the
  // alarm either, since reset may be released while the checker still holds
  // one.
  task automatic unarmed();
    begin_case("unarmed_before_first_request");
    copy[4] = 1'b1;
    flip[5] = 1'b1;
    flag_pull = 1'b1;
    #2;
    flip = '0;
    copy = '0;
    flag_pull = 1'b0;
    #1;
    handshake(code_of(2));
    handshake(code_of(5));
    #20;
    expect_quiet("after a pair at 11 and a low flag_n before the first request");
    end_case();
  endtask

  // reset while the outputs are valid, then run clean handshakes
  task automatic reset_in_evaluate();
    begin_case("reset_in_evaluate");
    handshake(code_of(4));
    {a_t, a_f, b_t, b_f, c_t, c_f} = code_of(3);
    #0.25;
    req = 1'b1;
    wait (s_t || s_f);
    #0.1;
    rst_n = 1'b0;
    #1;
    expect_alarm(1'b0, "1 ns into reset");
    req = 1'b0;
    #0.5;
    {a_t, a_f, b_t, b_f, c_t, c_f} = '0;
    #2;

    // Judge only what follows the release, because the rails fall in the
    // same step as reset clears armed.
    alarm_rose = 1'b0;
    flag_fell = 1'b0;
    rst_n = 1'b1;
    #2;
    handshake(code_of(3));
    handshake(code_of(4));
    #20;
    expect_quiet("after a reset while the outputs were valid");
    end_case();
  endtask

  // reset a raised alarm while ack is high, then check that it arms again
  task automatic reset_after_ack();
    begin_case("reset_after_ack");
    handshake(code_of(1));
    copy[1:0] = 2'b11;
    {a_t, a_f, b_t, b_f, c_t, c_f} = code_of(1);
    #0.25;
    req = 1'b1;
    wait_ack(1'b1);
    #(SETTLE);
    expect_alarm(1'b1, "with a pair at 11 at ack rise");
    copy = '0;
    #0.2;
    rst_n = 1'b0;
    #(SETTLE);
    expect_alarm(1'b0, "in reset with ack high");
    expect_flag(1'b1, "in reset with ack high");
    #1;
    req = 1'b0;
    #0.5;
    {a_t, a_f, b_t, b_f, c_t, c_f} = '0;
    #2;
    rst_n = 1'b1;
    #2;
    expect_alarm(1'b0, "after reset");
    alarm_rose = 1'b0;
    flag_fell = 1'b0;
    handshake(code_of(1));
    handshake(code_of(6));
    expect_quiet("over clean handshakes after reset");
    kill[1] = 1'b1;
    handshake(code_of(6));
    kill = '0;
    handshake(code_of(6), 1, "at the following ack rise, once armed again");
    end_case();
  endtask

  initial begin
    failures = 0;
    cases = 0;

    valid_vectors();
    s_changes();
    for (int pair = 2; pair >= 0; pair--) pair_at_11(pair);
    for (int pair = 2; pair >= 0; pair--) pair_at_00(pair);
    for (int pair = 2; pair >= 0; pair--) odd_parity(pair);
    input_pair_at_11();
    first_word();
    last_before_clean();
    glitch_before_req_fall(1'b0);
    glitch_before_req_fall(1'b1);
    glitch_after_ack_rise(1'b0);
    glitch_after_ack_rise(1'b1);
    for (int rail = 5; rail >= 0; rail--) begin
      flag_before_ack(rail, 1'b0);
      flag_before_ack(rail, 1'b1);
    end
    flag_at_req_fall(1'b0);
    flag_at_req_fall(1'b1);
    late_fall_into_request();
    late_fall_before_request();
    unarmed();
    reset_in_evaluate();
    reset_after_ack();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a bench that hangs
  initial begin
    #100000;
    $fatal(1, "the alarm bench did not finish within 100 us");
  end

endmodule

// amiplan alarm block

module amiplan_alarm (
  input  logic s_t,
  input  logic s_f,
  input  logic d_t,
  input  logic d_f,
  input  logic p_t,
  input  logic p_f,
  input  logic req,
  input  logic ack,
  input  logic rst_n,
  output logic alarm
);

  logic [5:0] rails;
  assign rails = {s_t, s_f, d_t, d_f, p_t, p_f};

  // arm at the first request after reset
  logic armed;
  always_ff @(posedge req or negedge rst_n)
    if (!rst_n) armed <= 1'b0;
    else armed <= 1'b1;

  // capture the raw rails at ack rise
  // loaded marks the first ack rise after reset, which always follows a req
  // rise. It is not taken from armed, because req rise to ack rise (1.36 ns
  // at ff_hot) is too short for a flip-flop clocked by req's slow edge at the
  // slow Liberty corner.
  logic [5:0] word;
  logic loaded;
  always_ff @(posedge ack or negedge rst_n)
    if (!rst_n) begin
      word <= 6'b0;
      loaded <= 1'b0;
    end else begin
      word <= rails;
      loaded <= 1'b1;
    end

  // check pairs and parity of the captured word
  logic word_bad;
  assign word_bad = ~(word[5] ^ word[4]) | ~(word[3] ^ word[2]) | ~(word[1] ^ word[0])
                  | (word[5] ^ word[3] ^ word[1]);

  // take the check into the sticky register at the next ack rise
  // The check of one handshake's word gets the whole of the next handshake,
  // because ack can stay high for less than the capture-to-sticky path.
  logic word_flag;
  always_ff @(posedge ack or negedge rst_n)
    if (!rst_n) word_flag <= 1'b0;
    else word_flag <= word_flag | (loaded & word_bad);

  // detect a pair at 11 and a rail lost while req is high
  // Each pair and each rail has its own instance, so every rail drives the
  // same cells.
  logic [2:0] both_seen;
  logic [5:0] lost;
  for (genvar pair = 0; pair < 3; pair++) begin : pairs
    amiplan_alarm_pair check (
      .rail_t(rails[2 * pair + 1]), .rail_f(rails[2 * pair]), .req(req), .seen(both_seen[pair])
    );
  end
  for (genvar rail = 0; rail < 6; rail++) begin : watch
    amiplan_alarm_rail check (.rail(rails[rail]), .req(req), .lost(lost[rail]));
  end

  // hold any detector event until reset
  logic event_set;
  logic event_flag;
  assign event_set = armed & (|both_seen | |lost);
  assign event_flag = event_set | (event_flag & rst_n);

  assign alarm = word_flag | event_flag;

endmodule

// pair at 11 detector
// The latch is a gate loop, set-dominant and cleared only while req is low.
// A clocked cell or a set pin needs more pulse width than an upset gives.
(* keep_hierarchy *)
module amiplan_alarm_pair (
  input  logic rail_t,
  input  logic rail_f,
  input  logic req,
  output logic seen
);

  // Keep the NAND2 pair, so that synthesis does not build the set path from
  // the rail detectors' inverted rails and an OAI.
  (* keep *) logic both_n;
  (* keep *) logic hold_n;
  assign both_n = ~(rail_t & rail_f);
  assign hold_n = ~(seen & req);
  assign seen = ~(both_n & hold_n);

endmodule

// rail lost detector
(* keep_hierarchy *)
module amiplan_alarm_rail (
  input  logic rail,
  input  logic req,
  output logic lost
);

  // record that the rail has been high
  logic seen;
  assign seen = rail | (seen & req);

  // flag the rail low again while req is still high
  // Keep the set path as an inverter, a NAND3 and a NAND2. Mapped freely, it
  // became one OAI whose two series pull-ups missed dips of 150 ps at ss_cold.
  (* keep *) logic rail_low;
  (* keep *) logic drop_n;
  (* keep *) logic hold_n;
  assign rail_low = ~rail;
  assign drop_n = ~(rail_low & seen & req);
  assign hold_n = ~(lost & req);
  assign lost = ~(drop_n & hold_n);

endmodule

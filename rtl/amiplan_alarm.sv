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
  input  logic flag_n,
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
  // Each rail drives only the D pin of its own flip-flop. The word needs no
  // reset, since loaded masks it until the first capture, but an
  // asynchronous set gives the kit's dfstp_1, whose setup time at the slow
  // Liberty corner is about 110 ps shorter than that of dfrtp_1 or dfxtp_1,
  // and a known word from reset on.
  logic [5:0] word;
  always_ff @(posedge ack or negedge rst_n)
    if (!rst_n) word <= 6'b111111;
    else word <= rails;

  // loaded marks the first ack rise after reset, which always follows a req
  // rise. It is not taken from armed, because req rise to ack rise (1.36 ns
  // at ff_hot) is too short for a flip-flop clocked by req's slow edge at the
  // slow Liberty corner.
  logic loaded;
  always_ff @(posedge ack or negedge rst_n)
    if (!rst_n) loaded <= 1'b0;
    else loaded <= 1'b1;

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

  // hold a checker flag until reset
  // The checker pulls flag_n low for a pair at 11 or a lost rail, and holds
  // it low for at least 1.28 ns. The latch is a set-dominant gate loop, so
  // its set path has no clocked cell. A flip-flop with an asynchronous set
  // would do as well, but it would need both a set and a reset pin and a
  // clock that it never uses, which static timing would then time; the loop
  // needs one disabled arc in the SDC and nothing else.
  logic event_set;
  (* keep *) logic event_flag;
  assign event_set = armed & ~flag_n;
  assign event_flag = event_set | (event_flag & rst_n);

  assign alarm = word_flag | event_flag;

endmodule

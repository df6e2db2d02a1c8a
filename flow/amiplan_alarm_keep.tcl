# amiplan alarm nets the flow leaves alone

# keep the rails, req, ack and flag_n unbuffered, and the cells they drive
# at size
# Every rail must load the same cells, the rails must reach the capture
# flip-flops' D with no logic in front, and the transistor benches load the
# array and its checker with exactly these gates.
foreach port {s_t s_f d_t d_f p_t p_f req ack flag_n} {
  set net [get_nets $port]
  set_dont_touch $net
  foreach pin [get_pins -of_objects $net -filter "direction == input"] {
    set_dont_touch [get_cells -of_objects $pin]
  }
}

# amiplan alarm before the clock tree

# hide the clocks from the tree builder
# ack and req stay single nets as synthesised, so the routed block loads the
# array as the transistor benches do. Eight sinks in a block this small need
# no tree, and the clocks come back from the SDC right after the builder.
delete_clock [all_clocks]

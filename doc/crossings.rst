Crossing runs
=============

The timing bench, the shortest bench of the whole array, was run once outside
CI at each crossing that the specification's ranges allow, on the schematic
with estimated wire loads. Each run was started with

.. code-block:: sh

   signoff sim signoff/amiplan.toml timing --corner CORNER --at NAME=VALUE --samples 0

and the figures below are what it printed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner and setting
     - delay_ns
     - ack_margin_ps
     - ack_fall_margin_ps
     - droop_pct
     - stray_term_v
   * - ff at 1.62 V and 125 C
     - ff_hot, vdd=1.62, vlogic=1.62
     - 1.129
     - 576
     - 683
     - 10.6
     - 0.011
   * - ff at 1.98 V and -40 C
     - ff_hot, temp=-40
     - 0.767
     - 398
     - 491
     - 11.0
     - 0.008
   * - ss at 1.62 V and 125 C
     - ss_cold, temp=125
     - 1.572
     - 797
     - 968
     - 12.2
     - 0.009
   * - vlogic 1.62 V with vdd 1.98 V
     - ss_cold, vdd=1.98
     - 1.070
     - 533
     - 659
     - 12.2
     - 0.008
   * - vlogic 1.98 V with vdd 1.62 V
     - ss_cold, vlogic=1.98
     - 1.568
     - 822
     - 1130
     - 11.2
     - 0.006

Every crossing meets the delay and ack margin rows, and no term other than the
kept one rose above 12 mV, so release tracks the rails at both supply
crossings.

At vlogic 1.98 V with vdd 1.62 V, ack rose above vdd/2 for about 250 ps while
the bench's 0.5 ns vdd ramp was under way and rst_n was low. The first run
stepped the bench driver past its first vector on that edge. The driver now
ignores ack until its start signal, and the run above is clean. The startup
bench, which ramps vdd over 100 ns, gave 0 errors at this crossing, at
vlogic 1.62 V with vdd 1.98 V (ss_cold) and at ff with 1.98 V and -40 C, so
the glitch needs a supply edge far faster than a real ramp. The vectors,
charge and upsets benches have not been run at the crossings.

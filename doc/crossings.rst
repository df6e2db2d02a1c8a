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

At vlogic 1.98 V with vdd 1.62 V, ack rose above vdd/2 for about 250 ps
while the bench's 0.5 ns vdd ramp was under way and rst_n was low. The first
run stepped the bench driver past its first vector on that edge. The driver now
ignores ack until its start signal, and the run above is clean. Ack and eval
are now also held low from vlogic during reset, as described under "Ack and
eval rose during power-up" in Design failures. That hold moved the timing
figures at tt by under 7 ps, and the table above was run before it.

The startup bench ramps vdd over 1, 10 and 100 ns with vlogic already up. It
was run at each crossing in the same way, with startup in place of timing.
With the hold in place it gave 0 errors at every crossing, and the peaks of ack
and eval during reset below, which are highest on the 1 ns ramp.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner and setting
     - ack_reset_peak_1ns_v
     - eval_reset_peak_1ns_v
   * - ff at 1.62 V and 125 C
     - ff_hot, vdd=1.62, vlogic=1.62
     - 0.0154
     - 0.0555
   * - ff at 1.98 V and -40 C
     - ff_hot, temp=-40
     - 0.0090
     - 0.0354
   * - ss at 1.62 V and 125 C
     - ss_cold, temp=125
     - 0.0173
     - 0.0680
   * - vlogic 1.62 V with vdd 1.98 V
     - ss_cold, vdd=1.98
     - 0.0123
     - 0.0518
   * - vlogic 1.98 V with vdd 1.62 V
     - ss_cold, vlogic=1.98
     - 0.0091
     - 0.0385

The vectors, charge and upsets benches have not been run at the crossings.

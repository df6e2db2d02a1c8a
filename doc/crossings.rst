Crossing runs
=============

Before the corners count as closed, the whole array runs once at each crossing
that the specification's ranges allow. The crossings and the corner that each
one is set from are:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner and setting
   * - ff at 1.62 V and 125 C
     - ff_hot, vdd=1.62, vlogic=1.62
   * - ff at 1.98 V and -40 C
     - ff_hot, temp=-40
   * - ss at 1.62 V and 125 C
     - ss_cold, temp=125
   * - vlogic 1.62 V with vdd 1.98 V
     - ss_cold, vdd=1.98
   * - vlogic 1.98 V with vdd 1.62 V
     - ss_cold, vlogic=1.98

Upsets, vectors, charge and startup with the second checker
-----------------------------------------------------------

You can repeat these runs with

.. code-block:: sh

   make crossings

which runs the upsets, vectors and charge benches at all five crossings and
the startup bench at two of them (ff at 1.62 V and 125 C, ss at 1.62 V and
125 C), with ``signoff sim ... --samples 0``, and then tabulates them with
``scripts/record_sweeps.py crossings``. Every run simulates Magic's
extraction of the drawn AND plane. The OR plane, the handshake, the checker
and the bench's kit cells are schematic, and the alarm block is its
synthesised netlist.

The table below was written by ``scripts/record_sweeps.py`` from the five
commands of ``make crossings`` on commit ec528bb, run at once with ``-j 1``
each on a loaded machine. The vectors errors are the worse of the bench's two
runs (the 200 ns hold at the crossing, and the same again at 125 C).

.. list-table::
   :header-rows: 1

   * - Crossing
     - vectors errors
     - eval_spread_pct
     - precharge_spread_pct
     - energy_pj
     - startup errors
     - coverage_pct
     - captured_coverage_pct
   * - ff at 1.62 V and 125 C
     - 0
     - 0.1877
     - 0.2987
     - 3.613
     - 0
     - 100
     - 100
   * - ff at 1.98 V and -40 C
     - 0
     - 0.1556
     - 0.2351
     - 4.848
     - not run
     - 100
     - 100
   * - ss at 1.62 V and 125 C
     - 0
     - 0.1986
     - 0.1786
     - 3.539
     - 0
     - 100
     - 100
   * - vlogic 1.62 V with vdd 1.98 V
     - 0
     - 0.1013
     - 0.2811
     - 4.977
     - not run
     - 100
     - 100
   * - vlogic 1.98 V with vdd 1.62 V
     - 0
     - 0.185
     - 0.3026
     - 3.149
     - not run
     - 96.77
     - 100

Every crossing gives 0 vectors errors and 0 startup errors, and both charge
spreads stay under 0.4%. The upsets bench catches every output-changing pulse
at four crossings and 60 of 62 (96.77%) at vlogic 1.98 V with vdd 1.62 V. Its
two misses are the same two pulses that the ss_cold corner misses, wrong
rails that rise briefly before the valid rail: pulse 132 on s_t, 42 ps past
vdd/2 reaching 0.87 V, and pulse 138 on d_t, 46 ps past vdd/2 reaching
0.88 V. The charge spreads and energies are from the charge deck with its
bounded step, so the energy includes the checker's bias current.

Timing and startup on the schematic
-----------------------------------

Before the plane was drawn, the timing bench, the shortest bench of the whole
array, ran once at each crossing on the schematic with estimated wire loads,
with ``signoff sim signoff/amiplan.toml timing --corner CORNER --at NAME=VALUE
--samples 0``. These runs predate the reset hold of ack and eval, which moved
the timing figures at tt by under 7 ps.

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

Every crossing met the delay and ack margin rows, and no term other than the
kept one rose above 12 mV, so release tracks the rails at both supply
crossings.

At vlogic 1.98 V with vdd 1.62 V, ack rose above vdd/2 for about 250 ps
while the bench's 0.5 ns vdd ramp was under way and rst_n was low. The first
run stepped the bench driver past its first vector on that edge. The driver now
ignores ack until its start signal, and the run above is clean. Ack and eval
are now also held low from vlogic during reset, as described under "Ack and
eval rose during power-up" in Design failures.

The startup bench ramps vdd over 1, 10 and 100 ns with vlogic already up. With
the hold in place, it was run at each crossing on the schematic in the same
way, with startup in place of timing. It gave 0 errors at every crossing, and the peaks of ack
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

Vectors and startup with the alarm block
----------------------------------------

Once the alarm block loaded the output rails, the vectors and startup benches
ran again at the five crossings, on commit 96abcdf, with

.. code-block:: sh

   signoff sim signoff/amiplan.toml vectors startup --corner CORNER --at SETTING --samples 0

using the corner and setting of the first table. Both benches now count a
raised alarm as an error, and startup checks that the alarm is low when reset
releases. Every run gave 0 errors: vectors at each crossing (and at 125 C
where the crossing keeps its corner's temperature) and startup at each
crossing.

Upsets at the crossings
-----------------------

The upsets bench ran once at each crossing on the extracted plane, with the
alarm's rail detectors kept as separate gates, with ``signoff sim
signoff/amiplan.toml upsets --corner CORNER --at NAME=VALUE --samples 0``.
These runs are not part of CI. They ran on commit 443e7f5, whose alarm block
differs from the one signed off only in its loaded flag, which there took the
arming flip-flop's output at ack rise in place of a constant 1.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner and setting
     - Output-changing
     - Misses
     - coverage_pct
     - narrowest_caught_ps
     - CPU
   * - ff at 1.62 V and 125 C
     - ff_hot, vdd=1.62, vlogic=1.62
     - 64
     - 7
     - 89.06
     - 95.5
     - 1290 s
   * - ff at 1.98 V and -40 C
     - ff_hot, temp=-40
     - 46
     - 6
     - 86.96
     - 92.3
     - 1380 s
   * - ss at 1.62 V and 125 C
     - ss_cold, temp=125
     - 67
     - 13
     - 80.60
     - 124.9
     - 968 s
   * - vlogic 1.62 V with vdd 1.98 V
     - ss_cold, vdd=1.98
     - 51
     - 12
     - 76.47
     - 851.6
     - 1038 s
   * - vlogic 1.98 V with vdd 1.62 V
     - ss_cold, vlogic=1.98
     - 62
     - 10
     - 83.87
     - 104.1
     - 1586 s

No crossing reaches 95%, and none gave a hang or a stuck alarm. The first run
at ff at 1.98 V and -40 C was stopped by signoff after 30 minutes, while the
machine's load was near 8, and the table holds its second run. As at the
corners, every miss is a short glitch on an output rail.

The worst crossing is vlogic 1.62 V with vdd 1.98 V, where the alarm's gates
are slow and the array is fast. There no glitch shorter than 850 ps was
caught, and dips to 0 V of 110 to 126 ps on high rails were missed, so only
the faults that hold a rail wrong for most of evaluate raise the alarm.

At vlogic 1.98 V with vdd 1.62 V the rails swing to 1.62 V into gates whose
threshold is near 0.99 V. Two of the ten misses there are low rails that rose
to 0.90 V, past vdd/2 (0.81 V) and below the gates' threshold, so no detector
can see them. The other eight are dips and rises that do pass the gates'
threshold but for too short a time, as at the corners. Four of them are
dips to 0.2 V or below that begin 80 to 130 ps after the rail first crossed
vdd/2 on its rise. The rail detector records that a rail has been high only
once its latch has closed, so a rail that is pushed back down so soon after
rising is not flagged when it recovers, and the word captured at ack rise is
already valid again.


amiplan datasheet
=================

amiplan is a self-timed, power-balanced dynamic NOR-NOR programmable logic
array on SKY130 for smart-card security controllers. It computes three
functions of the dual-rail inputs a, b and c:

- s = a xor b xor c
- d = ab + ac + bc, the majority
- p = a'c + bc' + ab', the even-parity predictor, so that s xor d xor p = 0

Every evaluate phase discharges exactly seven of the eight minterm lines, the
three miss lines and one column of each output pair, all into identical loads,
so the array draws the same array-supply (vdd) charge in every evaluate and
precharge phase whatever the input vector. A 4-phase bundled-data handshake
sequences the array, and an alarm block on the logic supply flags a word that
is not a valid code and a rail that moves while a request is open.

Block diagram
-------------

.. code-block:: text

    a_t a_f b_t b_f c_t c_f       term0..term7, hit_term        s_t s_f d_t d_f p_t p_f
    ------------------> AND PLANE -------------------> OR PLANE -------------------> ALARM BLOCK --> alarm
                        12 rows: 3 miss, 8 minterm, hit  6 columns x 8 positions        (vlogic)
                           ^       | miss_a miss_b miss_c   ^
          eval eval_b release      | hit_term               | eval
    req, rst_n ------> HANDSHAKE: C1, release detector, replica OR column, C2 ----------------------> ack

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Netlist in the benches
   * - AND-plane line, footed and predischarged, with MOS padding
     - cells/amiplan_and_line.spice
     - extracted from the drawn plane
   * - NAND-inverter interplane buffer with keeper
     - cells/amiplan_buffer.spice
     - extracted from the drawn plane
   * - AND plane, 12 rows
     - cells/amiplan_and_plane.spice, layout/and_plane.py
     - extracted (Magic, capacitance only)
   * - Keepered OR column with output inverter
     - cells/amiplan_or_column.spice
     - schematic with estimated wire loads
   * - C-element with reset
     - cells/amiplan_celement.spice
     - schematic
   * - Handshake with replica column
     - cells/amiplan_handshake.spice
     - schematic
   * - Checker
     - cells/amiplan_checker.spice
     - schematic
   * - Alarm block
     - rtl/amiplan_alarm.sv
     - synthesised to sky130_fd_sc_hd cells by ``make alarm``

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Supply
     - Description
   * - a_t a_f b_t b_f c_t c_f
     - in
     - vlogic
     - Dual-rail inputs, all low between vectors
   * - req
     - in
     - vlogic
     - Request, 4-phase
   * - ack
     - out
     - vdd
     - Rises after the outputs are valid, falls after they are back at the
       spacer
   * - s_t s_f d_t d_f p_t p_f
     - out
     - vdd
     - Dual-rail outputs, all low between vectors
   * - rst_n
     - in
     - vlogic
     - Active-low reset of the handshake and the alarm block
   * - alarm
     - out
     - vlogic
     - Sticky alarm, cleared only by rst_n
   * - vdd, vss
     - supply
     -
     - Array supply and ground
   * - vlogic
     - supply
     -
     - Alarm block supply, which also holds ack and eval low during reset.
       Its charge follows the captured word and is not balanced

Operation
---------

A handshake starts from the spacer, with every rail low, req low and ack low.
Your environment must keep to these rules:

- Set one rail of each input pair at least 200 ps before req rises, and hold
  the rails until req falls.
- Return the rails to the spacer after req falls, and raise the next code
  only after ack has fallen.
- Read the outputs at ack rise. They stay valid until req falls.

Req rise sets C1, which raises eval after eval_b has fallen. The AND plane
evaluates, and release rises once all three miss lines have fallen, plus a
margin chain, so that the OR plane sees only the kept term. Ack rises after
the replica column's output, plus the ack margin chain. Req fall clears C1,
release falls before eval and eval falls before eval_b rises. Ack falls once
eval is low, the replica output has fallen and every miss line is high again.

An incomplete code (a pair at 00) never releases the OR plane, so ack never
rises. A code with a pair at 11 discharges every minterm line and gives an
all-zero word, which the alarm block flags.

Power-up and reset
~~~~~~~~~~~~~~~~~~

Bring vlogic up before vdd and hold rst_n low until vdd has settled. Reset
clears both C-elements, and a vlogic-powered inverter of rst_n holds ack and
eval low while vdd ramps. The alarm block is cleared by rst_n and arms at the
first req rise after reset.

Checker and alarm block
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Detector
     - Catches
     - How
   * - Word capture (alarm block)
     - A captured word that is not a valid code
     - Six dfstp_1 flip-flops capture the raw rails at ack rise. The pair and
       parity check of that word is taken into a sticky register at the next
       ack rise, so it shows by the following handshake's ack rise
   * - Pair at 11 (checker)
     - A rail that rises on the wrong side, whether it stays or recovers
     - Each rail discharges its own precharged rise node, read by one
       inverter. A twin NMOS stack pulls the pair's hit_b low once both
       readers are high
   * - Rail lost (checker)
     - A valid rail that dips or falls while req is high
     - Either reader pulls the pair's arm_b low through an OAI21 with a foot
       on req. arm_b turns on one bias PMOS into a sense node that both
       rails' NMOS hold low, so a dip of the valid rail lets the node rise
       and discharge lost_n
   * - Event latch (alarm block)
     - Anything that pulled flag_n low
     - A set-dominant gate latch, armed at the first req rise after reset
       and cleared only by rst_n

The checker runs on vdd. Its nodes precharge only while req and ack are both
low, and its stacks stop at req fall, so a flag raised at the end of a request
holds flag_n low until ack falls. No node is charged after arming, so the
lost detector is blind only until the rise node and its reader have switched.
The bias current flows from the moment its pair arms until req falls (Results
says what that means for the energy), and one PMOS sets it whichever rail is
high. Every rail drives the same cells: its output latch, its capture
flip-flop's D pin, and 3.92 um of checker gate (its rise node's
2.5 um NMOS, its sense node's 1 um NMOS and its rise-node keeper's 0.42 um
PMOS). The replica column carries the same load.

A wrong rail that only just passes vdd/2 sets its rise node only once it
reaches about 1.05 V at ss_cold, and a valid rail pushed back down within
about 50 ps of its first crossing is not flagged there
(doc/failures.rst, "Second checker sized from the misses at ss_cold").

Results
-------

The figures in this section are from ``.ci/run`` on a clean clone of commit
f3d69ae (``signoff run signoff/amiplan.toml``). The first checker's figures
are from the clean-clone CI of commit 93e85e7. In every transistor bench the AND plane and its buffers are
Magic's capacitance extraction of the drawn layout, while the OR plane, the
handshake, the checker and the kit cells stay schematic with estimated wire
loads, and the alarm block is its synthesised netlist of kit cells. signoff
reports these rows as met on the schematic for that reason. The model rows
compare the model with one extracted-plane run of the array.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V,
125 C), sf_cold (1.62 V, -40 C) and fs_hot (1.98 V, 125 C), with vlogic
equal to vdd. The worst value is over the five corners, and over 30 fixed-seed
mismatch samples at each corner for the mismatch row.

.. list-table::
   :header-rows: 1
   :widths: 40 14 22 24

   * - Row
     - Limit
     - Worst, corner
     - First checker (93e85e7)
   * - Function at tt, eight vectors (function_typical)
     - 0 errors
     - 0
     - 0
   * - Function at every corner, evaluate held 200 ns (vectors)
     - 0 errors
     - 0, every corner
     - 0
   * - The same at 125 C (vectors_hot)
     - 0 errors
     - 0, every corner
     - 0
   * - Req rise to the last valid output (delay)
     - at most 3.0 ns
     - 1.832 ns, ss_cold
     - 1.827 ns
   * - Ack rise after the last valid output (ack_margin)
     - at least 150 ps
     - 430.9 ps, ff_hot
     - 431.0 ps
   * - The same under mismatch (ack_margin_mismatch)
     - at least 150 ps
     - 418.7 ps, ff_hot sample 16
     - 413.7 ps
   * - Evaluate-phase charge spread, 64 ordered pairs (eval_charge_spread)
     - at most 10%
     - 0.376%, ss_cold
     - 0.469%
   * - Precharge-phase charge spread (precharge_charge_spread)
     - at most 10%
     - 0.536%, ss_cold
     - 0.946%
   * - Energy per full handshake, 1.8 V, 27 C (energy)
     - at most 7 pJ
     - 4.187 pJ, with req falling 300 ps after ack rises
     - 3.906 pJ
   * - Peak supply-current spread, stretch (peak_current_spread)
     - at most 10%
     - 0.293%, resolved
     - 9.41%, as sampled
   * - Power-up and stored states (startup)
     - 0 errors
     - 0, every corner
     - 0
   * - Alarm coverage of output-changing upsets (alarm_coverage)
     - at least 95%
     - 95.16%, ss_cold
     - 88.71%, ss_cold
   * - Model delay against the array (model_delay)
     - at most 15%
     - 1.71%, sf_cold
     - 1.94%
   * - Alarm logic bench (logic_bench)
     - 0 failures
     - 0
     - 0
   * - Alarm outputs unknown after reset (logic_reset)
     - 0
     - 0
     - 0
   * - Alarm block after the stock flow (flow_violations)
     - 0
     - 0
     - 0
   * - Setup slack, slow and fast Liberty, 5% derate (flow_setup_slack)
     - at least 0 ns
     - 0.1185 ns
     - 0.1185 ns
   * - Hold slack (flow_hold_slack)
     - at least 0 ns
     - 0.288 ns
     - 0.288 ns

Its verdict is SIGNOFF PASS, and every row is met. Alarm coverage is 98.28% at tt, 95.16% at ss_cold and 100%
at ff_hot, sf_cold and fs_hot, with captured_coverage_pct 100% everywhere. Its
misses are listed in the README's upsets section.

The energy figures hold for the charge bench's environment, which lowers req
300 ps after ack rises. The checker's bias current flows until req falls, so
the energy a handshake grows with every nanosecond that req stays high after
ack, and an environment that holds req high for a 10 ns clock cycle takes it
past the specification's 7 pJ (a tt run on the schematic with req high 10 ns
in a 20 ns period; no committed bench repeats it).

Per corner
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - delay_ns
     - 1.200
     - 1.832
     - 0.935
     - 1.594
     - 1.101
   * - ack_margin_ps
     - 546.0
     - 818.4
     - 430.9
     - 732.6
     - 498.6
   * - worst ack_margin_ps of 30 mismatch samples
     - 531.0
     - 797.0
     - 418.7
     - 707.0
     - 483.1
   * - ack_fall_margin_ps
     - 675.2
     - 1156.7
     - 503.3
     - 1169.0
     - 597.9
   * - Kept-line droop, % of vdd
     - 11.0
     - 10.5
     - 10.7
     - 10.2
     - 11.4
   * - eval_spread_pct
     - 0.089
     - 0.376
     - 0.130
     - 0.308
     - 0.197
   * - precharge_spread_pct
     - 0.292
     - 0.536
     - 0.244
     - 0.491
     - 0.204
   * - Evaluate charge, fC
     - 1147.0
     - 938.6
     - 1396.9
     - 895.9
     - 1467.3
   * - Precharge charge, fC
     - 1179.2
     - 1030.7
     - 1399.3
     - 1026.2
     - 1424.7
   * - Energy a handshake, pJ, req falling 300 ps after ack rises
     - 4.187
     - 3.190
     - 5.536
     - 3.114
     - 5.726
   * - peak_spread_pct, resolved
     - 0.29
     - 0.56
     - 0.48
     - 0.74
     - 0.33
   * - peak_lp_spread_pct, 50 ps low-pass
     - 0.14
     - 0.26
     - 0.12
     - 0.28
     - 0.17
   * - Checker's share of the energy, %
     - 34.1
     - 31.6
     - 34.7
     - 29.3
     - 37.2
   * - coverage_pct
     - 98.28
     - 95.16
     - 100.00
     - 100.00
     - 100.00
   * - captured_coverage_pct
     - 100
     - 100
     - 100
     - 100
     - 100
   * - Output-changing pulses
     - 58
     - 62
     - 51
     - 60
     - 55
   * - Missed pulses
     - 1
     - 3
     - 0
     - 0
     - 0
   * - Model delay, ns
     - 1.197
     - 1.828
     - 0.940
     - 1.596
     - 1.098
   * - Array delay in the model bench, ns
     - 1.200
     - 1.832
     - 0.935
     - 1.594
     - 1.101
   * - delay_error_pct
     - 0.24
     - 1.22
     - 0.49
     - 1.71
     - 0.26
   * - charge_error_pct
     - 3.52
     - 5.85
     - 2.14
     - 8.03
     - 2.32

The model's charge error is the worst over the eight vectors and both
phases. Its evaluate charge is within 0.3% of the array's at every corner,
and its precharge charge is 1.0% to 2.3% high. No row holds the charge error.

Charge and peak current
~~~~~~~~~~~~~~~~~~~~~~~

The charge bench resolves the supply current in time around each peak. With
the checker, each evaluate phase has a spike about 25 ps wide as the output
rails rise and the checker's rise nodes switch, and the solver's own step
sampled it at points 12 to 24 ps apart, which gave peak_spread_pct 10.51% at
tt on commit 7e18890 (``signoff sim signoff/amiplan.toml charge --corner tt
--samples 0``). The deck now bounds the
step only inside two windows a handshake, opened and closed by the rails, eval
and hit_term through XSPICE bridges: in evaluate from any rail past 0.2 vdd to
a rail of every pair past 0.8 vdd (about 75 ps at tt), and in precharge, whose
peak is about 200 ps wide, from eval below 0.2 vdd to hit_term below 0.95 vdd
(about 240 ps). Inside them a gated digital ring sets breakpoints, and the
record's largest step within 10 ps of any peak is printed: 2.11 ps in
evaluate (spike_step 2 ps) and 10.6 ps in precharge (precharge_step 10 ps),
with all 64 peaks of each phase inside a window. On the resolved current
peak_spread_pct is 0.404% at tt (evaluate 0.404%, precharge 0.224%); with
both steps halved (``signoff sim signoff/amiplan.toml charge --corner tt
--samples 0 --at spike_step=1e-12 --at precharge_step=5e-12``, largest steps
1.07 and 5.2 ps) it is 0.237% (evaluate 0.237%, precharge 0.229%), a move of
0.17 point. Both runs are ``signoff sim`` runs on commit 786eade, whose
checker still emptied its hit-stack inner nodes (doc/failures.rst, "False
flag at every precharge at the cold corners"). The other figures barely move with the bound: at tt
energy_pj is 4.229 against 4.227, eval_spread_pct 0.148% against 0.202% and
precharge_spread_pct 0.398% against 0.530%, so the unbounded record carried
about 0.1 point of sampling noise in the charge spreads.

Beside the row the bench prints the same peaks through a first-order 50 ps
low-pass that the deck applies to the shunt current (peak_lp_spread_pct,
0.216% at tt), and the per-vector mean-trace deviation (trace_dev_pct 1.15%,
trace_dev_lp_pct 0.37% at tt). For the latter each phase window is sampled on
a 1 ps grid from its start by linear interpolation of the record; evaluate
windows belong to the vector they evaluate and precharge windows to the vector
they precharge; each vector's eight windows are averaged point by point; the
figure is the largest absolute difference, over both phases, the eight vectors
and the window, between one vector's mean trace and the mean of all 64
windows, divided by the mean peak of that phase.

The checker's own charge comes from a 0 V source in its vdd pin. The deck
instantiates amiplan_probe, a copy of the array top that ``make build``
writes from cells/amiplan.spice (scripts/charge_probe.py) with the checker's
vdd on one added port; every device and every other net is the array's. In
the clean-clone CI run of commit f3d69ae, at tt, the checker draws 529.0 fC in
evaluate (46.1% of the phase) and 263.6 fC in precharge (22.4%), 1.427 pJ or
34.1% of the energy a handshake. Its spread over the 64 pairs is 0.6 fC in
evaluate and 2.6 fC in precharge, 0.05% and 0.22% of the array's phase
charge, against the array's own 0.089% and 0.292%. At fs_hot the shares are
49.3%, 24.7% and 37.2% (2.130 pJ).

Upsets
~~~~~~

The upsets bench runs one transient a corner with 150 current pulses of 20 to
60 fC over 100 to 200 ps, each in its own handshake, followed by a clean
handshake and a reset. Pulses are drawn with a fixed seed and aimed at every
node class that can change an output, weighted by its count of nodes. A pulse
is caught when the alarm is above vlogic/2 by the clean handshake's ack rise
plus 0.687 ns, the Liberty clock-to-output time of the sticky register at the
slow corner. The runs are ``signoff sim signoff/amiplan.toml upsets --corner C
--samples 0`` on commit 58b7733. The CI run above gave the same figures at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output-changing
     - Caught
     - coverage_pct
     - captured_coverage_pct
     - Narrowest glitch caught
   * - tt
     - 58
     - 57
     - 98.28
     - 100
     - 51.5 ps
   * - ss_cold
     - 62
     - 59
     - 95.16
     - 100
     - 73.2 ps
   * - ff_hot
     - 51
     - 51
     - 100
     - 100
     - 36.3 ps
   * - sf_cold
     - 60
     - 60
     - 100
     - 100
     - 38.4 ps
   * - fs_hot
     - 55
     - 55
     - 100
     - 100
     - 16.8 ps

No pulse gave a hang, a late catch or a stuck alarm. The four misses are
listed below with the time that their rail spent past vdd/2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulse
     - Node
     - Class
     - Vector
     - Start
     - Charge
     - Past vdd/2
   * - tt
     - 141
     - d_f
     - low_output
     - 5
     - 1.745 ns
     - 40.1 fC
     - 23 ps (d_f reaching 0.92 V)
   * - ss_cold
     - 121
     - p_f
     - high_output
     - 0
     - 1.853 ns
     - 29.0 fC
     - 126 ps (p_f reaching 0.19 V)
   * - ss_cold
     - 132
     - s_t
     - low_output
     - 6
     - 0.808 ns
     - 43.9 fC
     - 45 ps (s_t reaching 0.89 V)
   * - ss_cold
     - 138
     - d_t
     - low_output
     - 0
     - 3.177 ns
     - 42.2 fC
     - 51 ps (d_t reaching 0.91 V)

The three low_output misses are wrong rails that only just pass vdd/2, too
little to discharge their rise nodes past the reader's threshold. The
high_output miss is a rail pushed back down about 50 ps after its first
vdd/2 crossing, before its pair had armed.

Plots
~~~~~

``scripts/plot_datasheet.py`` draws the first three plots from the run
folders of a signoff run (``python3 scripts/plot_datasheet.py
build/signoff/amiplan/spec doc``), and ``scripts/plot_layout.py`` draws the
plane from its GDS. The three plots were drawn at commit ee47c35, before the
checker, and were not drawn again for the second checker.

.. figure:: supply_current.png

   Array supply current through one handshake of each of the eight vectors,
   from the charge bench at tt, aligned at req rise. The curves lie on top of
   each other.

.. figure:: pair_charge.png

   Evaluate and precharge charge of the 64 ordered vector pairs at tt, as the
   difference from the phase's mean.

.. figure:: ack_margin.png

   Ack margin of the 30 mismatch samples at each corner.

.. figure:: and_plane.png

   The drawn AND plane and its interplane buffers, 16.2 um by 42.6 um.

Crossings and mismatch
----------------------

The benches also ran once outside CI at the five crossings that the
specification's ranges allow (ff at 1.62 V and 125 C, ff at 1.98 V and -40 C,
ss at 1.62 V and 125 C, vlogic 1.62 V with vdd 1.98 V, and vlogic 1.98 V with
vdd 1.62 V). doc/crossings.rst has the tables and commands.

- Upsets, vectors, charge and startup with the second checker, on commit
  ec528bb: 0 vectors and startup errors, charge spreads of at most 0.199% in
  evaluate and 0.303% in precharge, and coverage_pct of 100% at four
  crossings and 96.77% at vlogic 1.98 V with vdd 1.62 V.

Over 30 fixed seeds at tt, the whole charge deck gave a worst evaluate spread
of 0.796% (seed 30) and a worst precharge spread of 2.881% (seed 23), on commit
ec528bb with the second checker (``make mismatch``, doc/mismatch.rst).

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Run
   * - AND plane with its buffers, drawn
     - 690 um2 (16.2 um by 42.6 um), against 2,500 um2
     - ``signoff run signoff/and_plane.toml`` in CI on commit 8c0b626
   * - Alarm block, 70 sky130_fd_sc_hd cells
     - 501.7 um2 of cells, 2,015.6 um2 of die
     - the flow bench in the run above

The OR plane and the handshake are not drawn, so the array as a whole has no
area figure.

Using the model
---------------

``model/amiplan_model.sv`` gives the outputs, the req-to-output delay and the
charge of each phase for every vector. Without arguments it uses the typical
values of the model bench at tt. For another corner, pass the parameter file
that the model bench writes in its run folder:

.. code-block:: sh

   iverilog -g2012 -o model.vvp model/amiplan_model.sv model/amiplan_model_vectors.sv
   vvp -n model.vvp +params=model_params.txt

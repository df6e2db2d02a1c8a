amiplan datasheet
=================

amiplan is a self-timed, power-balanced dynamic NOR-NOR programmable logic
array on SKY130 for smart-card security controllers. It computes three
functions of the dual-rail inputs a, b and c:

- s = a xor b xor c
- d = ab + ac + bc, the majority
- p = a'c + bc' + ab', the even-parity predictor, so that s xor d xor p = 0

Every evaluate phase discharges exactly seven of the eight minterm lines, the
three miss lines and one column of each output pair, all into identical
loads, so the array draws the same supply charge in every evaluate and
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
     - Alarm block supply, which also holds ack and eval low during reset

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
The bias current flows only while its pair is armed, and one PMOS sets it
whichever rail is high. Every rail drives the same cells: its output latch,
its capture flip-flop's D pin, and 3.92 um of checker gate (its rise node's
2.5 um NMOS, its sense node's 1 um NMOS and its rise-node keeper's 0.42 um
PMOS). The replica column carries the same load.

A wrong rail that only just passes vdd/2 sets its rise node only once it
reaches about 1.05 V at ss_cold, and a valid rail pushed back down within
about 50 ps of its first crossing is not flagged there
(doc/failures.rst, "Second checker sized from the misses at ss_cold").

Results
-------

The figures in this section predate the checker. They describe the array with
the gate-level detectors that it replaced, and the figures of the array with
the checker are in the README's Results table, from the CI run that it names.

Every figure below is from ``signoff run signoff/amiplan.toml -j 6`` on
commit c130b4d in a clean clone, except the charge bench at ss_cold. That run
stopped before its last vector in the full run, which therefore ended in
SIGNOFF FAIL, and its figures are from ``signoff sim signoff/amiplan.toml
charge --corner ss_cold`` on commit d192ca2, which lengthens the stop time
and changes nothing else (doc/failures.rst, "Charge run cut short at
ss_cold"). In every transistor bench the AND plane and its
buffers are Magic's capacitance extraction of the drawn layout, while the OR
plane, the handshake and the kit cells stay schematic with estimated wire
loads, and the alarm block is its synthesised netlist of kit cells. signoff
reports these rows as met on the schematic for that reason. The model rows
compare the model with one extracted-plane run of the array.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V,
125 C), sf_cold (1.62 V, -40 C) and fs_hot (1.98 V, 125 C), with vlogic
equal to vdd. The worst value is over the five corners, and over 30 fixed-seed
mismatch samples at each corner for the mismatch row.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 12 14

   * - Row
     - Limit
     - Worst, corner
     - tt
     - Source
   * - Function at tt, eight vectors (function_typical)
     - 0 errors
     - 0
     - 0
     - extracted plane
   * - Function at every corner, evaluate held 200 ns (vectors)
     - 0 errors
     - 0, every corner
     - 0
     - extracted plane
   * - The same at 125 C (vectors_hot)
     - 0 errors
     - 0, every corner
     - 0
     - extracted plane
   * - Req rise to the last valid output (delay)
     - at most 3.0 ns
     - 1.911 ns, ss_cold
     - 1.234 ns
     - extracted plane
   * - Ack rise after the last valid output (ack_margin)
     - at least 150 ps
     - 428.6 ps, ff_hot
     - 541.4 ps
     - extracted plane
   * - The same under mismatch (ack_margin_mismatch)
     - at least 150 ps
     - 414.2 ps, ff_hot sample 14
     - 516.6 ps
     - extracted plane
   * - Evaluate-phase charge spread, 64 ordered pairs (eval_charge_spread)
     - at most 10%
     - 0.456%, ff_hot
     - 0.416%
     - extracted plane
   * - Precharge-phase charge spread (precharge_charge_spread)
     - at most 10%
     - 0.609%, ss_cold
     - 0.443%
     - extracted plane
   * - Energy per full handshake, 1.8 V, 27 C (energy)
     - at most 7 pJ
     -
     - 2.736 pJ
     - extracted plane
   * - Peak supply-current spread, stretch (peak_current_spread)
     - at most 10%
     -
     - 2.23%
     - extracted plane
   * - Power-up and stored states (startup)
     - 0 errors
     - 0, every corner
     - 0
     - extracted plane
   * - Alarm coverage of output-changing upsets (alarm_coverage)
     - at least 95%
     - 80.36%, fs_hot (missed)
     - 86.21%
     - extracted plane and alarm netlist
   * - Model delay against the array (model_delay)
     - at most 15%
     - 2.90%, sf_cold
     - 1.11%
     - model against extracted plane
   * - Alarm logic bench (logic_bench)
     - 0 failures
     -
     - 0
     - RTL and netlist in Icarus
   * - Alarm outputs unknown after reset (logic_reset)
     - 0
     -
     - 0
     - RTL and netlist in Icarus
   * - Alarm block after the stock flow (flow_violations)
     - 0
     -
     - 0
     - routed alarm block
   * - Setup slack, slow and fast Liberty, 5% derate (flow_setup_slack)
     - at least 0 ns
     -
     - 0.0031 ns
     - routed alarm block
   * - Hold slack (flow_hold_slack)
     - at least 0 ns
     -
     - 0.2909 ns
     - routed alarm block

Alarm coverage is the one row that is not met. Its misses are listed under
Upsets below.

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
     - 1.234
     - 1.911
     - 0.940
     - 1.633
     - 1.132
   * - ack_margin_ps
     - 541.4
     - 818.2
     - 428.6
     - 727.6
     - 496.1
   * - worst ack_margin_ps of 30 mismatch samples
     - 516.6
     - 770.1
     - 414.2
     - 683.5
     - 471.8
   * - ack_fall_margin_ps
     - 682.0
     - 1167.3
     - 506.7
     - 1176.2
     - 604.3
   * - Kept-line droop, % of vdd
     - 11.0
     - 10.5
     - 10.7
     - 10.2
     - 11.4
   * - eval_spread_pct
     - 0.416
     - 0.407
     - 0.456
     - 0.450
     - 0.386
   * - precharge_spread_pct
     - 0.443
     - 0.609
     - 0.201
     - 0.528
     - 0.277
   * - Evaluate charge, fC
     - 606.3
     - 513.7
     - 740.5
     - 507.7
     - 733.8
   * - Precharge charge, fC
     - 913.6
     - 819.3
     - 1074.2
     - 835.2
     - 1073.2
   * - Energy a handshake, pJ
     - 2.736
     - 2.159
     - 3.593
     - 2.175
     - 3.578
   * - Model delay, ns
     - 1.245
     - 1.932
     - 0.949
     - 1.658
     - 1.137
   * - Array delay in the model bench, ns
     - 1.234
     - 1.911
     - 0.940
     - 1.633
     - 1.132
   * - delay_error_pct
     - 1.11
     - 2.43
     - 1.16
     - 2.90
     - 0.81
   * - charge_error_pct
     - 2.35
     - 2.17
     - 1.04
     - 1.94
     - 2.42
   * - Ack peak during reset, 1 ns vdd ramp, mV
     - 10.5
     - 9.1
     - 13.3
     - 7.3
     - 15.9
   * - Eval peak during reset, 1 ns vdd ramp, mV
     - 53.8
     - 50.1
     - 60.5
     - 33.3
     - 76.5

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
vdd on one added port; every device and every other net is the array's. At
tt the checker draws 530.1 fC in evaluate (46.1% of the phase) and 285.3 fC in
precharge (23.8%), 1.468 pJ or 34.7% of the energy a handshake. Its spread
over the 64 pairs is 1.9 fC in evaluate and 4.8 fC in precharge, 0.17% and
0.40% of the array's phase charge, against the array's own 0.148% and 0.398%.
At fs_hot the shares are 49.4%, 24.8% and 37.3% (2.141 pJ).

Upsets
~~~~~~

The upsets bench runs one transient a corner with 150 current pulses of 20 to
60 fC over 100 to 200 ps, each in its own handshake, followed by a clean
handshake and a reset. Pulses are drawn with a fixed seed and aimed at every
node class that can change an output, weighted by its count of nodes. A pulse
is caught when the alarm is above vlogic/2 by the clean handshake's ack rise
plus 0.687 ns, the Liberty clock-to-output time of the sticky register at the
slow corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output-changing
     - Caught
     - coverage_pct
     - Narrowest glitch caught
   * - tt
     - 58
     - 50
     - 86.21
     - 78.9 ps
   * - ss_cold
     - 58
     - 52
     - 89.66
     - 106.3 ps
   * - ff_hot
     - 52
     - 44
     - 84.62
     - 69.7 ps
   * - sf_cold
     - 59
     - 51
     - 86.44
     - 81.3 ps
   * - fs_hot
     - 56
     - 45
     - 80.36
     - 80.6 ps

No pulse gave a hang, a late catch or a stuck alarm. Every miss is a glitch
on an output rail that is past vdd/2 for under about 220 ps while req is high.
The table lists each miss with its pulse, node, class, vector, start after
req, charge and the time that its rail spent past vdd/2.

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
     - 104
     - xdut.xpt.col
     - discharged_column
     - 6
     - 1.507 ns
     - 48.1 fC
     - 98 ps (p_t reaching 0.16 V)
   * - tt
     - 112
     - xdut.xdt.col
     - discharged_column
     - 6
     - 2.518 ns
     - 57.6 fC
     - 89 ps (d_t reaching 0.50 V)
   * - tt
     - 119
     - p_t
     - high_output
     - 1
     - 2.720 ns
     - 36.1 fC
     - 84 ps (p_t reaching 0.46 V)
   * - tt
     - 124
     - s_f
     - high_output
     - 5
     - 2.659 ns
     - 39.0 fC
     - 92 ps (s_f reaching 0.28 V)
   * - tt
     - 127
     - s_t
     - high_output
     - 4
     - 1.261 ns
     - 40.8 fC
     - 96 ps (s_t reaching 0.59 V)
   * - tt
     - 131
     - d_t
     - low_output
     - 1
     - 1.036 ns
     - 48.1 fC
     - 60 ps (d_t reaching 1.15 V)
   * - tt
     - 134
     - s_t
     - low_output
     - 0
     - 2.203 ns
     - 51.1 fC
     - 74 ps (s_t reaching 1.49 V)
   * - tt
     - 141
     - d_f
     - low_output
     - 5
     - 1.686 ns
     - 40.1 fC
     - 31 ps (d_f reaching 0.95 V)
   * - ss_cold
     - 125
     - s_f
     - high_output
     - 5
     - 1.989 ns
     - 27.5 fC
     - 99 ps (s_f reaching 0.49 V)
   * - ss_cold
     - 130
     - s_f
     - low_output
     - 4
     - 2.324 ns
     - 48.1 fC
     - 84 ps (s_f reaching 1.12 V)
   * - ss_cold
     - 131
     - d_t
     - low_output
     - 1
     - 1.183 ns
     - 48.1 fC
     - 99 ps (d_t reaching 1.71 V)
   * - ss_cold
     - 132
     - s_t
     - low_output
     - 6
     - 0.815 ns
     - 43.9 fC
     - 55 ps (s_t reaching 0.94 V)
   * - ss_cold
     - 138
     - d_t
     - low_output
     - 0
     - 2.821 ns
     - 42.2 fC
     - 53 ps (d_t reaching 0.95 V)
   * - ss_cold
     - 141
     - d_f
     - low_output
     - 5
     - 1.696 ns
     - 40.1 fC
     - 79 ps (d_f reaching 1.39 V)
   * - ff_hot
     - 105
     - xdut.xst.col
     - discharged_column
     - 7
     - 1.623 ns
     - 50.4 fC
     - 73 ps (s_t reaching 0.34 V)
   * - ff_hot
     - 117
     - s_f
     - high_output
     - 6
     - 2.529 ns
     - 51.6 fC
     - 74 ps (s_f reaching 0.79 V)
   * - ff_hot
     - 119
     - p_t
     - high_output
     - 1
     - 2.718 ns
     - 36.1 fC
     - 17 ps (p_t reaching 0.98 V)
   * - ff_hot
     - 122
     - d_f
     - high_output
     - 2
     - 2.908 ns
     - 53.5 fC
     - 90 ps (d_f reaching 0.64 V)
   * - ff_hot
     - 124
     - s_f
     - high_output
     - 5
     - 2.651 ns
     - 39.0 fC
     - 48 ps (s_f reaching 0.83 V)
   * - ff_hot
     - 128
     - d_t
     - high_output
     - 6
     - 2.118 ns
     - 47.5 fC
     - 83 ps (d_t reaching 0.47 V)
   * - ff_hot
     - 134
     - s_t
     - low_output
     - 0
     - 2.156 ns
     - 51.1 fC
     - 47 ps (s_t reaching 1.15 V)
   * - ff_hot
     - 139
     - p_f
     - low_output
     - 2
     - 1.948 ns
     - 52.2 fC
     - 58 ps (p_f reaching 1.36 V)
   * - sf_cold
     - 105
     - xdut.xst.col
     - discharged_column
     - 7
     - 1.681 ns
     - 50.4 fC
     - 158 ps (s_t reaching -0.06 V)
   * - sf_cold
     - 113
     - xdut.xdt.col
     - discharged_column
     - 7
     - 1.995 ns
     - 55.2 fC
     - 125 ps (d_t reaching 0.21 V)
   * - sf_cold
     - 114
     - xdut.xpt.col
     - discharged_column
     - 1
     - 1.684 ns
     - 41.2 fC
     - 125 ps (p_t reaching 0.01 V)
   * - sf_cold
     - 121
     - p_f
     - high_output
     - 0
     - 1.670 ns
     - 29.0 fC
     - 144 ps (p_f reaching 0.01 V)
   * - sf_cold
     - 125
     - s_f
     - high_output
     - 5
     - 1.937 ns
     - 27.5 fC
     - 104 ps (s_f reaching 0.47 V)
   * - sf_cold
     - 129
     - s_f
     - high_output
     - 3
     - 1.695 ns
     - 52.7 fC
     - 220 ps (s_f reaching -0.87 V)
   * - sf_cold
     - 131
     - d_t
     - low_output
     - 1
     - 1.172 ns
     - 48.1 fC
     - 70 ps (d_t reaching 1.28 V)
   * - sf_cold
     - 141
     - d_f
     - low_output
     - 5
     - 1.661 ns
     - 40.1 fC
     - 47 ps (d_f reaching 1.00 V)
   * - fs_hot
     - 104
     - xdut.xpt.col
     - discharged_column
     - 6
     - 1.518 ns
     - 48.1 fC
     - 52 ps (p_t reaching 0.71 V)
   * - fs_hot
     - 112
     - xdut.xdt.col
     - discharged_column
     - 6
     - 2.624 ns
     - 57.6 fC
     - 12 ps (d_t reaching 0.95 V)
   * - fs_hot
     - 117
     - s_f
     - high_output
     - 6
     - 2.651 ns
     - 51.6 fC
     - 65 ps (s_f reaching 0.83 V)
   * - fs_hot
     - 122
     - d_f
     - high_output
     - 2
     - 3.032 ns
     - 53.5 fC
     - 81 ps (d_f reaching 0.70 V)
   * - fs_hot
     - 123
     - d_f
     - high_output
     - 4
     - 2.683 ns
     - 51.5 fC
     - 85 ps (d_f reaching 0.52 V)
   * - fs_hot
     - 124
     - s_f
     - high_output
     - 5
     - 2.774 ns
     - 39.0 fC
     - 43 ps (s_f reaching 0.88 V)
   * - fs_hot
     - 128
     - d_t
     - high_output
     - 6
     - 2.239 ns
     - 47.5 fC
     - 78 ps (d_t reaching 0.54 V)
   * - fs_hot
     - 129
     - s_f
     - high_output
     - 3
     - 1.768 ns
     - 52.7 fC
     - 86 ps (s_f reaching 0.59 V)
   * - fs_hot
     - 131
     - d_t
     - low_output
     - 1
     - 1.006 ns
     - 48.1 fC
     - 63 ps (d_t reaching 1.25 V)
   * - fs_hot
     - 134
     - s_t
     - low_output
     - 0
     - 2.276 ns
     - 51.1 fC
     - 78 ps (s_t reaching 1.53 V)
   * - fs_hot
     - 141
     - d_f
     - low_output
     - 5
     - 1.714 ns
     - 40.1 fC
     - 33 ps (d_f reaching 1.02 V)

Plots
~~~~~

``scripts/plot_datasheet.py`` draws the first three plots from the run
folders of the run above (``python3 scripts/plot_datasheet.py
build/signoff/amiplan/spec doc``), and ``scripts/plot_layout.py`` draws the
plane from its GDS.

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

- Vectors and startup with the alarm block, on commit 96abcdf: 0 errors at
  all five crossings, counting any raised alarm as an error.
- Vectors and charge before the alarm block, on commit 6e6c513: 0 errors, and
  charge spreads of at most 0.278% in evaluate and 0.633% in precharge.
- Upsets on commit 443e7f5, whose alarm differs only in its loaded flag:
  coverage_pct of 76.5% (vlogic 1.62 V with vdd 1.98 V, the worst) to 89.1%
  (ff at 1.62 V and 125 C), with no hang and no stuck alarm.

Over 30 fixed seeds at tt, the whole charge deck gave a worst evaluate spread
of 0.325% (seed 4) and a worst precharge spread of 3.655% (seed 10), on commit
6e6c513 before the alarm block was added (``make mismatch``,
doc/mismatch.rst).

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

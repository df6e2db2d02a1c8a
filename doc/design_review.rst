Design review
=============

The plan was reviewed before any circuit was drawn, in three classes (ordinary
operation, limits and mode changes, budgets), and a second time by reading the
plan against the specification. Each finding below has its failing case, the
fix that the design took and the bench or run that covers it. The state column
says whether that bench exists and passes now. Its figures are from the full
signoff run in CI at commit ce2c156, on the schematic with estimated wire
loads, except where a row names the extracted plane. Those come from the CI
run on a clean clone of commit 8c0b626. The budget class was done by
recomputing the plan's own numbers, so its figures are estimates.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - O1
     - Random upsets land on nodes already low or after capture, so fewer than
       40 of 60 change an output and no coverage figure is printed.
     - fatal
     - Pulses are timed within evaluate and aimed at every node class that can
       change an output, 150 a corner in one transient, each in its own
       handshake.
     - upsets bench, prints the count of output-changing pulses. Built, 52 to
       59 of 150 at every corner.
   * - O2
     - An upset on the hit row or the replica stops ack for ever while the
       outputs stay correct.
     - serious
     - The hit line has a keeper on for the whole evaluate phase (XMKHIT in the
       AND plane). No ack within 20 ns counts as a miss.
     - upsets bench with hit line, hit_term and replica on its node list.
       Built. No pulse on them stopped ack or changed an output.
   * - O3
     - dfxtp_1 setup (0.12 ns rising, 0.35 ns falling at ss, -40 C) against a
       150 ps analog margin.
     - serious
     - Raw rails go straight into the capture flops, the SDC states their
       arrival, and the ack margin covers the capture cell's setup.
     - vectors errors at the output latches' Q (built, 0 errors at every
       corner). flow_setup_slack, which times the rails' capture at the slow
       Liberty corner against the least measured ack margin (378 ps at the
       crossing ff, 1.98 V, -40 C). Built, 3.4 ps of slack.
   * - O4
     - A lighter replica hit_term gives an early ack at ff_hot.
     - serious
     - hit_term drives the replica gate and two dummy gates (XMDH1, XMDH2)
       over a term's wire. Rows are ordered miss_a, m0 to m7, miss_b, hit,
       miss_c.
     - ack_margin and ack_margin_mismatch at ff_hot. Built.
   * - O5
     - A foot as large as the line gives 45 to 50% droop on the kept line.
     - serious
     - MOS padding (XMPAD, about 12 fF) puts C(line) above three times
       C(foot).
     - droop_pct printed by the timing and plane benches at every corner.
       The plane bench prints the extracted line and foot capacitance, whose
       ratio is 3.75 (fs_hot) to 5.16 (sf_cold). Built.
   * - O6
     - Rails of the next code rise while eval is still high.
     - serious
     - The driver raises the next code only after ack falls, and req 200 ps
       after the rails.
     - charge and timing benches run at the earliest legal timing. Built.
   * - O7
     - Output wire coupling depends on the vector.
     - minor
     - vss shields between output pairs, so every output wire couples to vss.
     - charge spread rows. Built on estimated wire loads.
   * - L1
     - An upset on the hit line deadlocks the handshake.
     - serious
     - As O2, with the miss lines on the upsets node list. A timeout was
       rejected because its bypass could give an early ack.
     - upsets bench, a hang is listed as a miss. Built, no hang at any
       corner.
   * - L2
     - Power-up can start mid-handshake, with C1 or C2 at 1.
     - serious
     - rst_n resets every C-element through a vdd-domain inverter. Reset
       clears the stored node itself, not only the output.
     - startup bench, power-up with 1, 10 and 100 ns vdd ramps and the four
       stored C1 and C2 states. Built, 0 errors at every corner and at the
       crossings. Alarm arming pending with the alarm block.
   * - L3
     - Check logic in front of the capture flops gives negative setup slack.
     - serious
     - Raw capture at ack rise, the check after the flops, and a sticky
       register that takes the check at the next ack rise (R1).
     - flow_setup_slack and the logic-bench case that changes s between two
       valid words. Built, both met. vectors at the crossing vlogic 1.62 V
       with vdd 1.98 V gave 0 errors (doc/crossings.rst).
   * - L4
     - Upsets after ack rise are not counted.
     - serious
     - The alarm captures again at req fall, and the bench counts every pulse
       that moves a rail across vdd/2 before req falls.
     - upsets bench, pulses over the whole evaluate phase. Built. The alarm
       does not capture at req fall, so late glitches rely on the
       asynchronous detectors.
   * - L5
     - The replica precharges early, so ack falls before the outputs reach the
       spacer.
     - serious
     - As O4, plus an ack-fall path that waits for the replica, hit_term low
       and every miss line high.
     - ack_fall_margin_ps in the timing bench (500 to 1146 ps on the
       schematic), and the spacer check of the vectors bench. Mismatch at
       ss_cold and sf_cold runs with ack_margin_mismatch.
   * - B1
     - CI CPU time passes 2 hours at 20 to 60 s for each short run.
     - serious
     - A CPU budget for each bench, measured and kept in the README.
     - CPU time a run in the README. Built, and superseded by R4.
   * - B2
     - A miss row with a vdd gate falls 30% faster than a rail-driven minterm
       line at a supply crossing.
     - serious
     - Miss rows pull down on both rails of one input, and release waits for
       all three.
     - timing bench stray_term_v, at the five crossings on the schematic,
       and vectors and charge at the five crossings on the extracted plane
       (doc/crossings.rst). Built.

Second review
-------------

These cases came from reading the plan against the specification, with
nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by, state
   * - 1
     - The check after the 200 ns hold reads latches that closed at ack rise,
       so a column that leaks away during the hold is never seen.
     - The vectors bench checks the raw output rails at the end of the hold
       and just before ack falls, and uses the latches' Q only for the
       captured word.
     - vectors and vectors_hot. Fixed, 0 errors at tt and 125 C.
   * - 2
     - Capture at two instants misses an upset that recovers between them, so
       95% coverage is out of reach.
     - The alarm must also set asynchronously on a pair at 11 during evaluate
       or at 00 between ack rise and req fall, with identical input buffers on
       every rail.
     - Not built yet. The upsets bench prints sampled_pct, the share that two
       samples would catch, as a preview. Pending.
   * - 3
     - Ack fall ignores the slowed terms, and no bench runs the fastest legal
       handshake.
     - Ack fall waits for hit_term low (C-element Xc3). The driver raises new
       rails 10 ps after ack falls and req 200 ps later.
     - timing and charge at every corner. Fixed.
   * - 4
     - No constraint covers the alarm path from req fall to ack fall.
     - The sticky register now takes the check at ack rise (R1), so no
       register path ends at ack fall. The SDC times ack rise to the next
       ack rise by the shortest measured handshake (3.75 ns, crossing ff at
       1.98 V and -40 C), and the req-clocked arming flag no longer feeds an
       ack-clocked register.
     - flow_setup_slack and flow_hold_slack. Built, both met.

Review of the alarm redesign, layout and budgets
------------------------------------------------

The plan was reviewed again after the first landing, when the alarm block was
redesigned and the AND-plane layout and the CPU budgets were planned. Its
findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - A sticky register clocked at ack fall cannot take the word check in
       time. Its path takes about 2 ns at the slow Liberty corner, while ack
       stays high for 1.28 ns at ff_hot, so setup slack is about -0.75 ns.
     - fatal
     - The sticky register takes the check at the next ack rise, which gives
       the path a whole handshake.
     - flow_setup_slack at the slow corner (3.4 ps, met), and the logic-bench
       case with an invalid word in the last handshake before a clean one
       (met on the RTL and on the synthesised netlist).
   * - R2
     - A pulse on the kept line before release leaves every rail at 00, and
       only the word capture sees it, later than the next req.
     - serious
     - A catch counts up to the following handshake's ack rise plus the
       sticky register's clock-to-output time.
     - upsets bench, with a clean handshake after each pulse and the
       deadline set by the Liberty clock-to-output of dfrtp_1 (0.687 ns at
       ss, -40 C, 1.60 V). Built. No catch came after the deadline.
   * - R3
     - Output glitches of 26 to 58 fC over 100 to 200 ps hold a rail past
       threshold for under 150 ps, too short for a flip-flop clock or set
       pin of this library.
     - serious
     - The asynchronous detectors are gates and set-dominant latches,
       cleared only while req is low.
     - coverage_pct at every corner and the narrowest glitch caught at
       ss_cold. Built, and failing. The rail detector first mapped to one
       o21ai_0 that missed dips of 150 ps. With its set path kept as
       separate gates, coverage is 80.4% (fs_hot) to 89.7% (ss_cold), and
       every miss is an output glitch past vdd/2 for 12 to 220 ps. A skewed
       input stage gained at tt and lost at the cold corners, so it was not
       kept (doc/failures.rst). The row stays pending.
   * - R4
     - The bench budgets could not close. 23 minutes of CPU went outside
       the benches' transients, and the timing runs cannot reach 15 s by
       stopping sooner.
     - serious
     - Budgets are set from measured figures (about 170 minutes of CPU, 30
       minutes on 8 cores). The timing, vectors and charge runs stop 1 ns
       after the last ack fall.
     - CPU a run in the README and the CI time of each landing. Built, and
       missed. With the alarm block in every bench and the one-transient
       upsets bench, .ci/run took 44 min 36 s and 224 min of CPU on commit
       aaee645. The upsets runs take 736 to 1138 s against 400 s, and the
       row stays in signoff/pending as ci_time. The upsets bench carries
       all 150 pulses in one transient, and still took 737 to 1562 s of user
       time a corner against its 400 s budget, on a machine loaded by other
       runs.
   * - R5
     - Twelve identical rows give 168 devices against the plane's 171, so
       LVS fails, and dropping the hit keeper brings back the deadlock of L1.
     - serious
     - The hit row carries its keeper and the two hit_term dummies as the
       one stated exception to identical rows.
     - LVS of signoff/and_plane.toml, which matches 171 devices. Built.

The review also had minor findings, each fixed in the plan:

- The 73% preview of two captures was for capture at ack rise and at req
  fall, not at ack rise alone.
- A mismatch sweep over 8 of the 64 pairs is not the specification's spread,
  so `make mismatch` runs the whole charge deck.
- Every bench loads the output rails with the alarm's real gates, simulated
  from the synthesised netlist with the kit's cell netlists, and the replica
  column carries the same cells. Built.
- The flow's port buffering and clock-tree building are set deliberately in
  the flow script. The rails, req and ack get no port buffer and no clock
  tree, and flow/README.md gives the reasons. Built.
- At vlogic 1.98 V with vdd 1.62 V, a glitch that passes vdd/2 may stay below
  the alarm's threshold. The upsets crossing run there gave 83.87%, and two of
  its ten misses are low rails that rose to 0.90 V, past vdd/2 and below the
  gates' threshold (doc/crossings.rst).
- The measured req-fall to ack-fall times (1.28 to 2.73 ns) replace the
  earlier targets in the budget table.

Review of the checker, the core layout and the CPU budget
---------------------------------------------------------

The gate-level pair and rail detectors were replaced by a precharged
checker in the array (cells/amiplan_checker.spice), and the plan was reviewed
again by reading. The figures in this table come from ``signoff sim`` runs on
commit 7239ea7 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R6
     - The bench budgets added up to almost twice the CPU that a 2-core
       machine can spend in CI, and the gate-level alarm took 45% of a
       timing run.
     - serious
     - The limit is 200 minutes of CPU and 30 minutes on 8 cores. The
       alarm block and the latches stay whole in every bench, and the
       checker takes the place of the gate-level detectors (70 cells became
       23).
     - .ci/run prints its own wall time and CPU at its end, and the README
       gives the figures of the run. A timing run at tt alone took 25.8 s
       with the checker against 29 to 32 s before it. Built; the CI figure
       is in the README.
   * - R7
     - A flag raised at the end of a request was cleared before the event
       latch could take it.
     - serious
     - The checker's stacks stop at req fall, but its nodes precharge only
       while req and ack are both low, so flag_n stays low at least from
       req fall to ack fall.
     - The checker bench's glitches that end at req fall, judged at the
       alarm output through the real event latch, and the logic bench's
       cases of an upset 1 ps before req falls (0 failures). Built. The
       checker bench still misses short lost-rail dips (signoff/pending).

The review also had minor findings:

- The inner nodes of the checker's series stacks would keep charge from one
  handshake to the next depending on which rail was high. The stacks are
  twins with the rails in both orders, and their inner nodes are set in
  every precharge, so either valid rail moves exactly one inner node. The
  model's column deck measured a 1.0 fC difference in evaluate charge
  between checkers watching different rails at tt.
- The checker bench includes dips that only just pass vdd/2. It flags none
  of them shorter than about 100 ps at tt (checker_bench in
  signoff/pending).
- The lost detector's blind interval is printed by the checker bench: 66 ps
  at ff_hot, 129 ps at tt, 222 ps at sf_cold and 427 ps at ss_cold.
- The alarm block stays whole in every bench, so a false word-check alarm
  from the capture flip-flops would be seen. The capture flip-flops are
  dfstp_1, whose setup time lifted the flow's setup slack from 3.1 ps to
  118.5 ps.
- The checker's layout and its one stated exception are not drawn yet.

Review of the checker's second design and the peak figure
---------------------------------------------------------

The plan gained the checker's second design, a rule for the peak-current
figure, a leakage assessment and an input-code check, and it was reviewed
again by reading, with small decks of the kit's models for the device
figures. The checker figures in this table come from the checker sweep and
the short deck on commits 79f5aa3 and 32d53ab, the charge figures from
``signoff sim`` runs of the charge bench on commit 786eade, and the upsets
figures from ``signoff sim`` runs on commit 58b7733.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R8
     - The checker's row, 30 samples at five corners, would almost double
       CI's CPU if it ran the whole glitch table.
     - fatal
     - The row runs a short deck of clean words in both rail orders, the
       200 ns hold and the shortest glitch of each kind. The whole table
       runs once a corner and crossing as ``make checker``.
     - The short deck exists and takes 21 to 33 s a run against its 10 s
       budget. Its 30 samples at ff_hot and fs_hot flag no clean word and no
       hold. The row waits for the checker's layout (signoff/pending).
   * - R9
     - An energy cap would keep the rail-fall sensor as slow as the first
       design's.
     - serious
     - No cap. One 1 um bias PMOS a pair, switched by arm_b, sized from the
       shallow dip at ss_cold, and the checker's share of the energy is
       printed.
     - The charge bench prints the checker's share: 1.468 pJ, 34.7% of the
       energy at tt. The sweep's narrowest flagged shallow dip at ss_cold is
       36.9 ps past vdd/2, so dips of 10 ps are still missed
       (checker_bench in signoff/pending).
   * - R10
     - A sensor at the column would not fire before the output inverter
       switches at ss_cold.
     - serious
     - No column sensor. The arming signal gates the lost stacks directly,
       so no node is charged after arming.
     - The sweep's blind interval, measured with dips and column pushes:
       38 ps at ff_hot and 112 ps at tt, but not bounded at ss_cold, sf_cold
       and fs_hot (doc/failures.rst, "Lost rails armed late at the cold
       corners"). Open in signoff/pending.
   * - R11
     - A 50 ps probe would have hidden the spread that came with the
       checker.
     - serious
     - The row is judged on the resolved shunt current, with the step
       bounded through each peak. The probe figure is printed beside it.
     - peak_spread_pct 0.404% at tt with 2 ps steps and 0.237% with 1 ps
       steps, 0.216% through the 50 ps probe. Built. The leakage assessment
       at both bandwidths is not built yet (signoff/pending).
   * - R12
     - Invalid-code cases would fail the locked vectors rows.
     - serious
     - The invalid codes become logic-bench cases and a short deck of their
       own, and the vectors bench keeps counting every alarm.
     - Not built yet (signoff/pending).

The review also had minor findings:

- The leakage assessment fixes its noise by one stated rule and confirms a
  disclosure with a second draw. It is not built yet.
- The interface states that the input rails return to the spacer at least
  100 ps after req falls. The input-code deck that needs it is not built
  yet.
- The blind interval is measured with dips, not from the arming edge, as
  R10 describes.
- The peak figures of the plan name the record that they come from.

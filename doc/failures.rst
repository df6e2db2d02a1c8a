Design failures
===============

Each entry is a failure seen in simulation or in the layout checks while the
array was built, with its cause and the fix that closed it.

Slow first handshake
--------------------

Symptom
   The first whole-array timing run at tt, on the schematic, gave 1.42 ns from req to the last output
   and 860 ps of ack margin, against budgets of 0.7 ns and 300 ps. The fall of
   each C-element took about 400 ps, so req fall to ack fall was 2.9 ns.

Cause
   The C-element stacks (0.42 um NMOS, 0.84 um PMOS) were barely stronger than
   the long-channel keeper, and eval and eval_b each passed through a NOR and
   two inverters.

Fix
   The stacks were widened to 1.0 um NMOS and 2.0 um PMOS, and eval and eval_b
   are now driven by sized NOR gates. The ack margin chain was cut from four
   long-channel stages to two plain ones. The timing bench at tt on the
   schematic now gives 1.07 ns of delay and 550 ps of ack margin.

Reset left C1 set
-----------------

Symptom
   The startup bench on the schematic, with C1 stored at 1, needed 0.6 to 1.4 ns of reset to
   clear it (worst at ss_cold and sf_cold). A 0.3 ns reset left C1 set and eval
   rose without a request.

Cause
   Reset only forced the C-element output low through its NOR. The stored node
   yb was left to the weak keeper.

Fix
   Reset now pulls yb high directly through a PMOS (XMCLR) driven by a local
   reset inverter. The startup bench gives 0 errors at every corner.

Bench driver stopped by the co-simulation
-----------------------------------------

Symptom
   A Verilog bench driver in d_cosim with Icarus printed "time reversal in
   Icarus Shim VPI" errors whenever ngspice rejected a time step, and such
   errors void a run. A Verilator build of the same driver hung.

Cause
   The Icarus shim cannot step back in time after ngspice retries a step.

Fix
   The driver is now made of XSPICE digital primitives (benches/driver.spice)
   with a d_state sequencer, which take part in step rejection. Its timing
   matched the Icarus driver within 10 ps.

Timing windows cut the ack fall
-------------------------------

Symptom
   At ff_hot with the earliest legal timing, the timing bench reported that
   ack had no full pulse.

Cause
   Each handshake window ended 0.5 ns before the next req rise, but the next
   req now rises only about 0.5 ns after ack falls.

Fix
   A window now ends at the next req rise.

Poly notches at the wide gates
------------------------------

Symptom
   The first DRC run of the drawn AND plane gave 72 poly.2 markers in KLayout
   and 108 in Magic, two places in every row.

Cause
   Where a gate is 0.5 um long over one diffusion and 0.15 um over the other,
   the gate contact or the bar to the second pull-up finger left a gap of 30 nm
   (release gate) and 120 nm (inverter gate) inside the same poly shape. Both
   decks check the notch as poly spacing.

Fix
   The poly is filled between the contact and the long part of the gate, so
   each gate is one shape without a notch.

Keeper contact beside the release gate
--------------------------------------

Symptom
   With the notches closed, 24 poly.2 markers remained, one in every row
   between the keeper's gate contact and the release pull-up.

Cause
   The keeper's gate contact sits in the gap between the n and p devices,
   0.19 um across and 60 nm below the corner of the 0.5 um release gate.

Fix
   The vdd region between the release pull-up and the keeper is 30 nm longer,
   which moves the keeper and everything to its right. Both decks are clean.

Unequal rail pairs in the extracted plane
-----------------------------------------

Symptom
   The first extraction gave a_t 15.2 fF of wiring against 15.5 fF on a_f, and
   c_f coupled 4.4 fF to eval while c_t did not couple to eval at all.

Cause
   The six input rails were neighbours in one bundle. The outer rail of a pair
   saw vss or eval on one side and the inner one saw a rail of the next pair,
   so the two rails of a pair did not carry the same load. The miss rows also
   contact a pair on two different strips, and the gate lines up to the strips
   had different lengths.

Fix
   A vss shield now runs on each side of every pair, and every gate line under
   the bundle runs up to the top strip. The rails of a pair now differ by about
   0.2 fF (1.1%), which comes from the strip heights of the miss rows, and the
   eight minterm rows extract to the same line, foot and term capacitance.

Ack and eval rose during power-up
---------------------------------

Symptom
   With the benches' supplies (vlogic ramped over 0.5 ns, then vdd over
   0.5 ns) and rst_n held low, ack rose to 0.76 V and eval to 0.6 V during
   power-up at vlogic 1.98 V with vdd 1.62 V. Ack was above vdd/2 for about
   250 ps, which an environment already running on vlogic could take as an
   acknowledge.

Cause
   Reset reached ack and eval only through gates on vdd. While vdd ramps,
   every vdd node starts near 0 V, so the PMOS of each gate turns on first and
   each node rides at about half of vdd until vdd is past threshold (about
   1.1 V at ss_cold). The reset node rst itself lagged, and ack's pull-down came
   only after C2's output, its inverter and the ack driver had each caught up.
   The eval NOR had the same race, because both of its inputs start low. Before
   vdd moved, the vlogic ramp had already coupled ack up by about 0.6 V through
   the gates on vlogic that it drives, and nothing in the unpowered vdd domain
   could pull it back. With vlogic already up, the same circuit kept ack below
   0.25 V but still let eval reach 0.64 V.

Fix
   Ack and eval each have an NMOS pulldown (XMAKH, XMEVH) whose gate is rst_n
   inverted on vlogic. vlogic is up before vdd, so both pulldowns are on before
   vdd starts to ramp, and they release together with rst. The handshake and
   the array have a vlogic port for this inverter. The startup bench now ramps
   vdd over 1, 10 and 100 ns with vlogic already up, counts ack above vlogic/2
   during reset as an error, and prints the peaks of ack and eval during reset.
   On the 1 ns ramp the peaks fell from 0.19 to 0.24 V (ack) and 0.55 to
   0.64 V (eval) over the five corners to at most 19 mV and 73 mV.

Arming flag too slow for the first ack
--------------------------------------

Symptom
   The first run of the stock flow on the alarm block gave a setup slack of
   -0.117 ns at the slow Liberty corner (ss, -40 C, 1.60 V), on the path from
   the arming flip-flop, clocked by req, to the loaded flag, clocked by ack.

Cause
   The loaded flag took armed at ack rise, which leaves only req rise to ack
   rise (1.36 ns at ff_hot) for the path. The arming flip-flop's clock pin
   sees req's own edge, 0.73 ns from 10 to 90% at ss_cold, so its
   clock-to-output alone was 1.13 ns, and the flag's setup took another
   0.35 ns. One SDC serves both Liberty corners, so the fast handshake meets
   the slow cells. Where the flag missed, the first word after reset would go
   unchecked.

Fix
   The loaded flag now takes a constant 1 at the first ack rise after reset.
   Every ack rise follows a req rise, so the word check still starts with the
   first word, and no timed path crosses from req to ack. The worst setup
   path is now the rails' capture, with 3.4 ps of slack against the
   figures that the SDC now takes from the crossing ff at 1.98 V and -40 C.

Model read every parameter into one stage
-----------------------------------------

Symptom
   The first model bench run at tt gave a model delay of 0.841 ns against 1.222 ns for the
   array, and the model's req-to-eval stage held the value of term_ns.

Cause
   The model chose the stage of each file line with a case statement on a string. Icarus
   compiled it to a compare of mismatched widths, so every line landed in the first branch,
   and vvp printed "VVP ERROR" but exited 0.

Fix
   The model compares the name with each stage's in turn, and the bench fails when Icarus
   prints an error whatever its exit code. A test runs the model on a file in which every
   column position has a different delay.

Column deck took a power-up glitch for eval
-------------------------------------------

Symptom
   The first column deck run reported that term 0 never rose between 1.28 and 1.44 ns.

Cause
   The latches that play eval and the terms glitch to 0.8 V while their supply ramps, and
   the measurement took the first eval crossing as the evaluate entry.

Fix
   The column measurement looks for eval only after the nominal req rise at 3 ns.

Rail dips missed by the alarm
-----------------------------

Symptom
   The first upsets run with the alarm block (150 pulses, one transient)
   caught 45 of 58 output-changing pulses at tt (77.6%) and 47 of 59 at
   ss_cold (79.7%). Most misses were output rails that dipped below vdd/2 for
   80 to 225 ps while req was high, many of them down to 0 V or below, and
   the alarm stayed low. During a 150 ps dip to -0.4 V at ss_cold, the rail
   detector's lost node rose to 0.38 V and fell back.

Cause
   Synthesis mapped the set path and the hold loop of each rail detector
   into one o21ai_0. Its output rises only through two series pull-ups of
   the smallest size, one of them gated by the rail, and that needs far more
   than 150 ps at ss_cold. A larger o21ai_1 only reached 0.54 V.

Fix
   The rail detector keeps three nets in the RTL, so that its set path is an
   inverter on the rail, a NAND3 of the inverted rail with the seen latch and
   req, and a NAND2 latch that sets through one pull-up. The same 150 ps dip
   now sets the latch and raises the alarm. The pair detector keeps its own
   NAND2 latch, because synthesis otherwise built it from the inverted rails
   and an OAI. Every rail still drives the same cells: a clkinv_1, a nand2_1
   and its capture flip-flop.

Result
   With the fix, coverage rose to 80.4% (fs_hot) to 89.7% (ss_cold), still
   short of 95% (datasheet, run on commit c130b4d).

Third attempt, not kept
   Each rail drove a nand2_1 and a nor2_1 with both inputs tied to it,
   besides its capture flip-flop, with the replica and the model's column
   deck loaded the same way. The tied NAND2's threshold is above vlogic/2,
   so a high rail's dip trips it early, and it fed the seen latch and a
   NAND2 with seen and req already combined, so the set path had two series
   n-channel devices. The tied NOR2's threshold is below vlogic/2 and fed
   the pair detector. The upsets bench caught 51 of 57 output-changing
   pulses at tt (89.47%), 51 of 58 at ss_cold (87.93%) and 51 of 60 at
   sf_cold (85.00%), against 86.21%, 89.66% and 86.44% with the design that
   was kept, and ff_hot and fs_hot were not run. At ss_cold six of the seven
   misses were low rails rising for 6 to 115 ps past vdd/2, which the seen
   latch now had to see above the NAND2's higher threshold. At sf_cold the
   long dips that were still missed came right after the rail's rise: in a
   226 ps dip to -0.68 V, s_f fell back through 1.3 V 66 ps after it first
   passed 1.3 V, before the seen latch had armed the set path. These misses
   come from the seen latch's timing, not from the series stack. The change
   was not kept, because it lost coverage at the two cold corners.

Next step
   The rail-lost detector must not depend on the seen latch setting within
   a few tens of picoseconds of the rail's rise. Two candidates are arming it
   from req and the word state in place of the rail itself, and a precharged
   node that a rail dip discharges, which has no loop and so no minimum pulse
   width. Either needs a check that a clean rising rail cannot set it.

Charge run cut short at ss_cold
-------------------------------

Symptom
   With the alarm block in the bench, the charge run at ss_cold gave no
   figure. Its measurement found that req never fell in handshake 66.

Cause
   The alarm block loads req and the rails, so every handshake at ss_cold
   takes a little longer, and the last vector no longer ended before the
   transient's fixed stop time of 520 ns. The run stops at the driver's done
   node, so the stop time only bounds a run that never finishes.

Fix
   The stop time is 600 ns.

Checker missed every lost rail in its first cut
-----------------------------------------------

Symptom
   The first checker in the array (signoff sim upsets at tt, outside the
   history of main) caught 44 of 58 output-changing pulses (75.86%). Every
   pair at 11 was flagged, but none of the eight dips of a valid high rail,
   even dips to 0 V that lasted 130 ps past vdd/2.

Cause
   Its lost detector pulled a node up through a stack of four PMOS gated by
   req, the arming node and both rails. The stack was too weak to lift the
   node past its sense threshold within a dip.

Fix
   The lost detector was rebuilt around a fall node for each rail and a
   rise node for each rail, as below.

Lost rails sensed too slowly with standard devices
--------------------------------------------------

Symptom
   The next cut sensed each rail's fall with a skewed CMOS inverter powered
   from armed. With low-Vt devices it caught 56 of 57 output-changing pulses
   at tt (98.25%). Those devices are outside the two device types that the
   array may use, so the rise and fall sensors were rebuilt with nfet_01v8
   and pfet_01v8. With a ratioed fall node (a PMOS of 0.42/0.25 always on
   from armed, against the rail's NMOS of 1 um), the upsets bench caught 52
   of 58 at tt (89.66%) and 49 of 63 at ss_cold (77.78%).

Cause
   A standard PMOS gated by a rail at vdd/2 conducts about 0.8 uA/um at ss
   and -40 C, and an NMOS about 7 uA/um, so no gate on the rail itself sees a
   dip that only just passes vdd/2. The ratioed fall node avoids the PMOS,
   but with a weak pull-up and a 0.42 um lost stack it needed a dip of about
   110 ps past vdd/2 before lost_n passed its sense threshold.

Fix
   The fall node's pull-up became 0.84/0.15 against a 2 um rail NMOS, the
   lost stack 0.84 um, and the sense inverter of lost_n was skewed high with
   a 1.26 um PMOS. Coverage rose to 94.83% at tt (55 of 58) and 88.71% at
   ss_cold (55 of 62), on commit 7239ea7. A fourth try with a 1.68 um lost
   stack and a 2 um sense PMOS made the checker bench at tt no better (14
   errors against 12, narrowest lost dip flagged 56.8 ps against 57.6 ps) and
   was not kept.

Result
   The checker still misses dips of a valid rail shorter than about 60 ps
   past vdd/2 at tt, and dips inside its blind interval, which is 66 ps at
   ff_hot and 427 ps at ss_cold. alarm_coverage stays pending with these
   three attempts of the checker.

Second checker sized from the misses at ss_cold
-----------------------------------------------

The first checker's misses fall in three groups. Before the second design
was drawn, each group was worked out on paper at ss and -40 C with 1.62 V,
from the kit's device currents per um (drain current of a single device in a
DC sweep at L = 0.15 um).

Valid rail pulled down
   An NMOS of 1 um carries 112 uA at 0.7 vdd and 76 uA at 0.65 vdd, and a
   fully-on PMOS of 1 um about 100 uA. A sense node biased by that PMOS
   against the rail's 1 um NMOS therefore lets go at about 0.68 vdd (1.1 V),
   against about 0.6 vdd for the first design. Its node carries only the
   0.84 um lost-stack gate and three drains, about 2.5 fF, so 60 to 100 uA
   lifts it past the lost stack's threshold (about 0.6 V) in about 15 ps. A
   dip 10 ps past vdd/2 keeps the rail under 0.68 vdd for about 30 ps at
   ss_cold's rail slope, which is about twice that time.

Dip inside the blind interval
   The lost stack is armed once the rise node has fallen, its one reader
   has switched and the OAI21 has pulled arm_b low, three nodes of 2 to 5 fF
   in place of the first design's six stages. The bias PMOS then lifts the
   sense node within about 15 ps. The estimate is about 100 ps from the
   rail's crossing at ss_cold, inside the 150 ps that the design needs.

Wrong rail rising before the valid rail
   A rail held at 0.55 vdd (0.89 V) gives the rise node's 2.5 um NMOS about
   20 uA/um, so a glitch of 45 ps past vdd/2 removes about 1.2 fC. The rise
   node is about 3.3 fF (a 100 uA sink into it in a scratch deck of one
   pair), so it falls by about 0.5 V, to about 1.0 V, while its reader
   switches at 0.78 V (DC sweep of the P 0.84 / N 0.42 inverter). Such a
   glitch needs a node under about 1.5 fF, or a rail that reaches about
   1.05 V. A scratch deck of one pair flags a 45 ps glitch that peaks at
   1.07 V and misses one that peaks at 0.98 V. A smaller reader, a folded
   rail NMOS and a weaker keeper brought the node to 0.83 V at a 0.89 V
   peak, still above the reader's threshold, and a long keeper on the node
   added its channel and made it worse. The second design keeps the 2.5 um
   NMOS and the P 0.84 / N 0.42 reader, so a wrong rail that only just
   passes vdd/2 at ss_cold is flagged only once it reaches about 1.05 V.

False flag at every precharge at the cold corners
-------------------------------------------------

Symptom
   With the second checker's first cut, the timing bench gave no figure at
   ss_cold or sf_cold. flag_n fell below vlogic/2 about 0.4 ns after every
   ack fall, eight false flags a run, and the vectors bench counted eight
   errors at both corners. tt, ff_hot and fs_hot were clean.

Cause
   The inner nodes of the twin hit stacks were emptied to vss by an NMOS on
   quiet. At the start of the precharge the valid rail's reader still holds
   its output high for about 150 ps at ss and -40 C, while its rise node is
   refilled, so the stack's top device joined hit_b to the emptied inner node
   and the predischarge device pulled hit_b to about 0.4 V. The merge gate
   read that as a pair at 11.

Fix
   The inner nodes are filled from vdd by a PMOS on quiet_b instead. A valid
   rise then empties exactly one inner node in every handshake, as before,
   and at the start of the precharge the stack only joins two high nodes.

Lost rails armed late at the cold corners
-----------------------------------------

Symptom
   With the second checker, the upsets bench catches 95.16% at ss_cold and
   98.28% to 100% at the other corners, but the checker sweep still counts
   errors at every corner but fs_hot (doc/checker_sweep.rst). At ss_cold the
   rail sweep misses its 25 ps dips at every delay up to 317 ps after the
   rail's first vdd/2 crossing, and at sf_cold the column sweep misses its
   pushes up to 502 ps, so the blind interval is not bounded there. At ss_cold a dip of 49 ps past vdd/2 that starts
   106 ps after the rise is missed.

Cause
   In that 106 ps case the rise node is low within about 40 ps of the
   crossing, but the reader's output needs another 60 ps to rise, because it
   carries both stacks' gates (about 3.4 um) from a 0.84 um PMOS that gives
   about 100 uA at ss and -40 C. arm_b falls about 60 ps later through the
   OAI21's series NMOS, so the bias turns on about 160 ps after the crossing,
   and by then the dip is over. The sense node then reaches only 0.2 V. Short
   dips late in evaluate fail for another reason: the sense node rises only
   while the rail is under about 0.68 vdd, and a dip of 12 ps past vdd/2
   lifts it for too short a time to discharge lost_n.

Attempts
   A lost stack of 1.68 um in place of 0.84 um, with the keeper of lost_n
   lengthened to 2 um and the lost merge gate at 0.42 um, changed nothing at
   sf_cold (9 to 12 errors against 9, the same narrowest lost rail of 39 ps
   and the same unbounded interval), because lost_n is not where the time
   goes. The change was not kept. The checker sweep's figures and the
   upsets runs in the README are from the design that was kept.

Next step
   The arming path must skip the loaded reader. One way is to gate the bias
   from the rise nodes themselves, for example with PMOS on the rise nodes
   in series with one bias device on req, which removes two gates from the
   path but puts a gate on each rise node and needs its own holder for the
   sense node while disarmed.

Stale convergence message at the end of every stopped run
---------------------------------------------------------

Symptom
   About half the timing runs of one CI ended with "doAnalyses: Too many
   iterations without convergence" after the stop condition was met, while
   their records were complete.

Cause
   The operating point's first Newton attempt failed before gmin stepping
   found it, and left its error text behind. When the stop condition paused
   the transient, ngspice printed that stale text in place of "pause
   requested".

Fix
   Every transient that stops on a condition starts with uic. Both supplies
   are at 0 V at time 0, so the initial state is exact and no operating point
   is needed. The runs now end with "pause requested", and the timing figures
   at tt moved by under 1 ps.

First req rose with its rails
-----------------------------

Symptom
   In the benches that use the vector driver, the first handshake's req rose
   in the same step as its rails, against the 200 ps that the interface
   requires.

Cause
   ack is already low when the first vector opens, so the delayed copy of ack
   that times req was already high.

Fix
   req also waits for a copy of the sequencer's running flag delayed by
   210 ps, so the first handshake keeps the same timing as every later one.

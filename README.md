# amiplan

amiplan is a self-timed, power-balanced dynamic NOR-NOR programmable logic array on SKY130 for
smart-card security controllers. It computes s = a xor b xor c, the majority d and the parity
predictor p = s xor d of three dual-rail inputs, and it draws the same array-supply (vdd) charge
in every evaluate and precharge phase whatever the input vector. Every evaluate phase discharges
exactly seven of the eight minterm lines, the three miss lines and one column of each output
pair, all into identical loads. A 4-phase bundled-data handshake sequences the array. A
precharged checker on vdd watches the output rails while req is high and pulls flag_n low for a
pair at 11 or a rail lost after its pair completed, and the alarm block on the logic supply
holds that event and flags any captured word that is not a valid code.

```
 a_t a_f b_t b_f c_t c_f          term0..term7, hit_term             s_t s_f d_t d_f p_t p_f
 ---------------------> AND PLANE ----------------------> OR PLANE ---------+-------------> ALARM BLOCK -> alarm
                        12 rows: 3 miss, 8 minterm, hit    6 columns x 8     |              (vlogic)
                             ^        | miss_a miss_b miss_c  positions      v                 ^
             eval eval_b release      | hit_term              ^  CHECKER (vdd) ---flag_n-------+
                                      v                       | eval
 req, rst_n --------> HANDSHAKE: C1, release detector, replica OR column, C3, C4, C2 ---------> ack
```

## Results

These figures are from `.ci/run` on a clean clone of commit f3d69ae (`signoff run
signoff/amiplan.toml`, the AND plane extracted, the OR plane, the handshake, the checker and the
kit cells schematic, the alarm block its synthesised netlist), with nothing else on the machine.
Its verdict for amiplan is SIGNOFF PASS, and every row is met at every corner. That run took 30 min 6 s
and 226.2 min of CPU on 8 cores. The design is the same as in an earlier clean-clone run of commit
1315509, which gave the same figures where it finished. The first checker's figures, from the
clean-clone CI of commit 93e85e7, are beside them.

| Row | Limit | Worst | Corner | First checker (93e85e7) |
|---|---|---|---|---|
| alarm_coverage | at least 95% | 95.16% (98.28% tt, 100% ff_hot, sf_cold and fs_hot) | ss_cold | 88.71% (ss_cold) |
| eval_charge_spread | at most 10% | 0.376% | ss_cold | 0.469% |
| precharge_charge_spread | at most 10% | 0.536% | ss_cold | 0.946% |
| energy | at most 7 pJ | 4.187 pJ | tt | 3.906 pJ |
| peak_current_spread (stretch) | at most 10% | 0.293%, resolved | tt | 9.41% as sampled |
| delay | at most 3.0 ns | 1.832 ns | ss_cold | 1.827 ns |
| ack_margin | at least 150 ps | 430.9 ps | ff_hot | 431.0 ps |
| ack_margin_mismatch | at least 150 ps | 418.7 ps | ff_hot sample 16 | 413.7 ps |
| function_typical, vectors, vectors_hot, startup | 0 errors | 0 | every corner | 0 |
| model_delay | at most 15% | 1.71% | sf_cold | 1.94% |
| flow setup and hold slack | at least 0 | 0.1185 ns and 0.288 ns | | 0.1185 ns and 0.288 ns |
| logic_bench, logic_reset | 0 | 0 | | 0 |

captured_coverage_pct is 100% at every corner. The peak figure is taken on the resolved shunt
current, with the step bounded to about 2 ps through each evaluate spike and 10 ps through
each precharge peak. The checker draws 34.1% of the energy at tt (1.43 pJ), most of it the
bias current of its armed sense nodes, and its charge a phase varies by 0.6 fC (evaluate) and
2.6 fC (precharge) over the 64 ordered pairs, inside the array's own spread. Every planted
fault was caught, the checker's wrong-rail sense device by function_typical with 16 errors.

The energy figures hold for the charge bench's environment, which lowers req 300 ps after ack
rises. The checker's bias current flows from the moment a pair arms until req falls, so the
energy a handshake grows with every nanosecond that req stays high after ack, and an environment
that holds req high for a 10 ns clock cycle takes it past the specification's 7 pJ (a tt run on
the schematic with req high 10 ns in a 20 ns period; no committed bench repeats it).

## Blocks

The blocks are hand-written SPICE subcircuits in `cells/`, one block a file, with the reason
for every device size beside the device.

| Block | File |
|---|---|
| AND-plane line with predischarged foot and MOS padding | cells/amiplan_and_line.spice |
| NAND-inverter interplane buffer with keeper | cells/amiplan_buffer.spice |
| AND plane, 12 rows | cells/amiplan_and_plane.spice, drawn by layout/and_plane.py |
| Keepered OR column with output inverter | cells/amiplan_or_column.spice |
| C-element with reset | cells/amiplan_celement.spice |
| Handshake | cells/amiplan_handshake.spice |
| Checker, three pair cells and the flag_n merge | cells/amiplan_checker.spice |
| Array top | cells/amiplan.spice |
| Alarm block, synthesised to sky130_fd_sc_hd cells | rtl/amiplan_alarm.sv |

## Ports

| Port | Direction | Description |
|---|---|---|
| a_t a_f b_t b_f c_t c_f | in | Dual-rail inputs, all low between vectors |
| req | in | Request, 4-phase |
| ack | out | Rises after the outputs are valid, falls after they are back at the spacer |
| s_t s_f d_t d_f p_t p_f | out | Dual-rail outputs, all low between vectors |
| rst_n | in | Active-low reset of the handshake and the alarm, on vlogic |
| alarm | out | Sticky alarm on vlogic, cleared only by rst_n |
| flag_n | out | The checker's flag on vdd, low from an upset until req and ack are both low; it must be wired to the alarm block's flag_n |
| vdd vss | supply | Array supply and ground |
| vlogic | supply | Alarm block supply, which also holds ack and eval low during reset. Its charge follows the captured word and is not balanced |

The rails must be set at least 200 ps before req rises and held until req falls. They return
to the spacer after req falls, and rise to the next code only after ack has fallen. Bring
vlogic up before vdd and hold rst_n low until vdd is settled. In the startup bench, with vdd
ramps of 1, 10 and 100 ns, ack stayed below 18 mV and eval below 77 mV while rst_n was low,
at every corner (the CI run named under Results).

## Layout

The AND plane and its interplane buffers are drawn by `layout/and_plane.py` with klayout.db.
`make layout`, which `make build` calls, writes `build/gds/amiplan_and_plane.gds`. One row
(line, padding device and buffer) is drawn once and placed twelve times, in the order
miss_a, m0 to m7, miss_b, hit, miss_c. Rows differ only in the three vias that join their
pulldown gates to an input rail or to vss, so every line, foot and term has the same wiring.
The hit row also carries the hit keeper (XMKHIT) and the two hit_term dummy gates, the one
exception to identical rows. The six input rails, eval, eval_b and release run vertically on
met2 over every row, each input rail driving five gates, with a vss shield on each side of
every rail pair. Every term leaves the right edge of the plane with the same length.

![AND plane](doc/and_plane.png)

`doc/and_plane.png` is written by `scripts/plot_layout.py` from the GDS.

`signoff/and_plane.toml` holds the plane alone. Its run on commit 8c0b626 (in CI on a clean
clone, see Results) gave zero DRC errors in the KLayout deck and in Magic's full rules, an
LVS match of 171 devices and 23 ports, and an area of 690 um2 (16.2 um by 42.6 um) against
the 2,500 um2 budget. Its bench `plane` runs the eight vectors through the plane alone, with
the rails and req from dlxtp_1 latches through 100 ohm, eval, eval_b and release from the
array's own handshake, and each term loaded by three OR pulldown gates and 1.8 fF of wire. It
also measures the capacitance of one kept line and its foot in precharge with a small-signal
probe on the extracted plane.

| Corner | plane errors | Line | Foot | Line / foot | Kept-line droop |
|---|---|---|---|---|---|
| tt | 0 | 18.64 fF | 4.25 fF | 4.38 | 11.0% |
| ss_cold | 0 | 18.83 fF | 4.44 fF | 4.24 | 10.5% |
| ff_hot | 0 | 18.60 fF | 4.28 fF | 4.35 | 10.6% |
| sf_cold | 0 | 18.77 fF | 3.63 fF | 5.16 | 10.2% |
| fs_hot | 0 | 18.74 fF | 5.00 fF | 3.75 | 11.4% |

The table comes from the plane bench of `signoff/and_plane.toml` in the same CI run. The
droop is that of the worst kept line at evaluate entry, in % of vdd, against a 25% bound.
The line must hold at least three times its foot's capacitance, so that charge sharing at
evaluate entry costs under 25% of vdd. Magic's extraction adds 247 fF of wiring to the plane.

## Results before the checker

The datasheet, `doc/datasheet.rst`, holds the results table of every row with its limit,
worst figure and corner, the upsets coverage with every miss, the crossing and mismatch
records, the area and the plots. Its figures come from `signoff run signoff/amiplan.toml` on
commit c130b4d in a clean clone, on the extracted AND plane and the alarm block's synthesised
netlist. The verdict is SIGNOFF OPEN, and every row is met except alarm_coverage, whose
coverage_pct is 80.4% (fs_hot) to 89.7% (ss_cold) against 95%. The main figures are a
worst delay of 1.911 ns (ss_cold, limit 3.0 ns), a worst ack margin of 414 ps under mismatch
(ff_hot, limit 150 ps), charge spreads of at most 0.61% in both phases at every corner (limit 10%),
2.74 pJ a handshake at tt (limit 7 pJ) and a model delay within 2.9% of the array's.

Before the alarm block and the drawn plane, the same benches ran on the plane's schematic
(`signoff sim ... --schematic` on commit 6e6c513). The extraction made the array slower by
0.12 ns at tt and 0.20 ns at ss_cold and raised the energy by 0.33 pJ, and the alarm block's
load added about 0.06 ns at tt and 0.13 ns at ss_cold. Every open item is listed in
`signoff/pending`.

## Sign-off

The project is judged by `signoff`, a sign-off tool that this project needs and does not
contain. It is installed on the development and CI machines (`signoff help` describes it).
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item is on the pending list, `signoff/pending`, which CI prints.

Set up and check a clone with:

```
python3 -m pip install pytest numpy
make check
```

`make check` builds the plane's GDS and the alarm block's netlist, runs the measurement tests, and then runs the whole
sign-off of both configurations: `signoff run signoff/and_plane.toml` (the drawn plane alone)
and `signoff run signoff/amiplan.toml` (the whole array, with the extracted plane). It needs
ngspice, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog, OpenROAD with the
flow scripts in `FLOW_HOME`, and a Python with the klayout module (`PYTHON_EXE`, by default
/opt/eda/bin/python3). The datasheet's plots also need matplotlib. `.ci/run` calls `make check`, prints the pending list and fails unless
both verdicts are `SIGNOFF PASS` or `SIGNOFF OPEN`.

The other targets run benches outside the sign-off. Each prints what the benches print and
leaves its runs in `build/sweeps/`.

| Target | What it runs |
|---|---|
| `make typical` | vectors and timing at tt |
| `make tt`, `make ss_cold`, `make ff_hot`, `make sf_cold`, `make fs_hot` | vectors, timing and startup at that corner, without mismatch |
| `make crossings` | upsets, vectors and charge at the five crossings, startup at two, then `doc/crossings.rst`'s table |
| `make checker` | the checker's whole glitch table at the five corners and both supply crossings, then `doc/checker_sweep.rst` |
| `make mismatch` | the whole charge deck over 30 fixed seeds at tt, then `doc/mismatch.rst`'s table (about 5 hours of CPU with the bounded charge step) |
| `make layout` | the plane's GDS |
| `make alarm` | the alarm block's Yosys netlist and its SPICE netlist of kit cells in `build/alarm/` |
| `make logic` | the alarm's logic bench and reset test in Icarus (tb/) |
| `make flow` | the stock OpenROAD flow on the alarm block, then its violations and slack (flow/README.md) |

## Benches

Every bench is a plain ngspice deck in `benches/`. The array supply comes from vdd through a
10 ohm shunt, and the inputs and req come from sky130_fd_sc_hd__dlxtp_1 latches on vlogic
through 100 ohm. Each output rail is loaded by a dlxtn_1 latch that closes at ack rise and by
the alarm block, whose synthesised netlist runs on vlogic in every bench. An XSPICE driver
(`benches/driver.spice`) steps through the vector list of `benches/stim/`, raising the next code
10 ps after ack falls and req 200 ps later, which is the earliest timing that the interface
allows. It raises its `done` node 1 ns after the last ack fall, and the vectors, timing and
charge runs stop there. A Python script in `scripts/` reads each record and prints the figures.

| Bench | Configuration | Stimulus | Runs in CI |
|---|---|---|---|
| vectors | amiplan | the eight vectors, each evaluate held 200 ns, also at 125 C | 10 |
| timing | amiplan | the eight vectors at the earliest legal timing | 155 (30 samples at each corner) |
| charge | amiplan | two warm-up vectors, then 65 that hold each ordered pair once | 5 |
| startup | amiplan | vdd ramps of 1, 10 and 100 ns with rst_n low, then each stored state of C1 and C2 | 5 |
| upsets | amiplan | 150 aimed current pulses in one transient, each in its own handshake | 5 |
| plane | and_plane | the eight vectors through the plane alone | 5 |
| model | amiplan | two block decks, the model in Icarus, then the eight vectors through the array | 5 |
| logic | amiplan | the alarm's self-checking bench around the model, and its reset test, in Icarus | 1 |
| flow | amiplan | the stock OpenROAD flow on the alarm block | 1 |

In the startup bench, vlogic is up before vdd ramps. Any ack above vlogic/2 while rst_n is low
is an error, besides any ack edge without a prior req rise. In the vectors and startup
benches a raised alarm is an error too, and startup checks that the alarm is low when reset
releases.

The alarm block enters every transistor bench as `build/alarm/amiplan_alarm.spice`, which
`scripts/alarm_spice.py` writes from the Yosys netlist, mapping each cell's pins by name to
the kit's subcircuit. signoff/amiplan.toml lists it as a cell with its `schematic` key. The
`netlist` key includes a file as it is and left the kit cells that it instantiates undefined
in ngspice, while the `schematic` key has signoff supply them.

### Checker bench

The checker has its own configuration, `signoff/checker.toml`, with two decks that share
`benches/checker_env.spice`. Every rail comes from its own OR column (cells/amiplan_or_column.spice)
and its output inverter, loaded by its output latch, 3 fF of wire and the alarm block, which reads
flag_n. Each column has its own term and eval, so a glitch can discharge a column or push it back
up through its precharge device. Every rail also carries a 1.5 um NMOS that pulls it down and a
4 um PMOS that lifts it, and these make the rail-level glitches. req and rst_n come from latches on
vlogic. `scripts/measure_checker.py` writes the stimulus of both decks from its case tables
(`python3 scripts/measure_checker.py --write-stimulus`) and judges their records.

Each glitch is measured on the rail itself as the time that it spends past vdd/2 away from its
clean value while req is high. You can read the errors as follows:

| Error | Rule |
|---|---|
| False flag | A clean word pulls flag_n below vlogic/2 or raises the alarm |
| Missed glitch | A glitch of 10 ps or more past vdd/2 leaves flag_n high until ack falls |
| Late glitch | A glitch that ends at req fall does not raise the alarm through its event latch |
| Short flag | flag_n rises again before ack falls |
| Unjudged group | No glitch of a kind reached 10 ps past vdd/2, or a figure could not be taken |

A glitch that stays under 10 ps past vdd/2 is listed as too short to judge and counts neither way.
A missing vector, a garbled record or case line, or a handshake without its req and ack edges
gives no figure at all.

The bench `checker` runs the short deck `benches/checker.sp`, which holds the row checker_function.
It plays two clean words (word 2 with the rails rising s, d, p, and word 5 in the reverse order, held
for 200 ns), a pair at 11 and a lost rail that end at req fall, and three pairs at 11, three lost
rails and two shallow dips of rising length. The glitch lengths are chosen so that at every corner
at least one of each kind passes vdd/2 for 10 ps or a little more. The hold runs at each corner's
own temperature, so the leakage case is the hold at ff_hot and fs_hot.

The bench `checker_sweep` runs the whole glitch table in `benches/checker_sweep.sp`, and `make
checker` runs it at every corner and at both supply crossings, then writes
`doc/checker_sweep.rst`. Besides the errors it prints the narrowest flagged glitch of each kind, the
blind interval and the rise node time. The blind interval is measured with dips that push a rail
down, or push its column up, from about 10 ps to 450 ps after the rail first crosses vdd/2. It is the
longest delay at which a dip of such a series is missed, over the series that flag at their latest
delay. These dips are printed on `blind:` lines and never counted as errors. A series that is missed
at every delay is reported on its own line, because its misses are already errors of the table's
lost rails. The rise node time comes from a separate pair cell on ideal sources, whose rail is held
at 0.55 vdd. It is the time from the rail crossing vdd/2 to the rise node passing the threshold of
a replica of its reading inverter.

The sweep below is `doc/checker_sweep.rst`, from the commands of `make checker` (the schematic,
with `-j 1`) on commit fee7a93's design and decks, all seven run at once on a loaded machine, so
no CPU figure is given. Earlier runs of the same deck took 218 to 350 s of user time a run.

| Run | errors | narrowest_pair_ps | narrowest_lost_ps | narrowest_shallow_ps | blind_ps | rise_node_ps |
|---|---|---|---|---|---|---|
| tt | 4 | 21.7 | 19.8 | 27.6 | 112.2 | 16.6 |
| ss_cold | 7 | 94.7 | 30.0 | 36.9 | 317.1, not bounded | 64.6 |
| ff_hot | 3 | 21.1 | 21.1 | 41.4 | 37.7 | 8.5 |
| sf_cold | 9 | 49.3 | 39.2 | 49.2 | 501.7, not bounded | 32.6 |
| fs_hot | 2 | 33.1 | 23.3 | 55.0 | 93.0, not bounded | 16.6 |
| vdd 1.62 V, vlogic 1.98 V | 6 | 93.1 | 27.9 | 35.1 | 212.6, not bounded | 64.6 |
| vdd 1.98 V, vlogic 1.62 V | 9 | 17.5 | 31.9 | 13.5 | 75.3 | 16.6 |

No clean word, the 200 ns hold included, pulled flag_n low or raised the alarm at any corner or
crossing. The checker misses these glitches, all from the table:

| Run | Missed |
|---|---|
| tt | a pair at 11 of 15.7 ps, lost rails of 11.2 ps |
| ss_cold | a pair at 11 of 43.2 ps, lost rails of 10.9 and 22.2 ps, a lost rail of 30.6 ps that ends at req fall |
| ff_hot | lost rails of 15.0 ps |
| sf_cold | lost rails of 19.4 to 29.8 ps, a column pushed up for 27.3 ps |
| fs_hot | none |
| vdd 1.62 V, vlogic 1.98 V | a pair at 11 of 41.0 ps, a lost rail of 20.5 ps, a lost rail of 28.6 ps that ends at req fall |
| vdd 1.98 V, vlogic 1.62 V | pairs at 11 of 11.3 ps, lost rails of 18.4 to 25.2 ps |

The saved inner nodes show which node is too slow. At ss_cold the lifted rail peaks at 0.88 V, and
its rise node falls only to 0.91 V in 43 ps, so the reading inverter never switches (a rail held at
0.55 vdd takes 64.5 ps there). At sf_cold a lost rail of 29.7 ps lifts `low` to 1.08 V, and
`lost_n` falls only to 0.77 V before the dip ends, too little for the merge gate. The lift device
is too weak at ss_cold and at the low-vdd crossing for a pair glitch shorter than about 40 ps, so
those runs also count the group of pairs ending at req fall as unjudged. Where the blind interval
is marked as not bounded, the latest dip of a series was missed, so the figure is a lower bound and
is counted as an error. At fs_hot that is because the later dips of the series stay under 10 ps
past vdd/2, and a dip of 9.6 ps at 128 ps flagged.

The short deck's runs are `signoff sim signoff/checker.toml checker --corner C`, the samples with
signoff's fixed seeds, on commit fee7a93's design and decks (the tt run with `-j 1`, the two
30-sample runs with `-j 2` each, on a loaded machine).

| Corner | Runs | errors | Missed |
|---|---|---|---|
| tt | 1 | 1 | a lost rail of 11.2 ps |
| ff_hot | 30 samples | 0 to 2, 20 samples with errors | the first lost rail of the deck, 10.0 to 20.2 ps past vdd/2, in 19 samples (and the second in one of them), and in one more a lost rail of 18.4 ps whose flag_n rose again 651 ps before ack fell |
| fs_hot | 30 samples | 0 to 1, 3 samples with errors | no lost rail of the deck reached 10 ps past vdd/2 in those 3, so the group is unjudged |

No clean word and no 200 ns hold pulled flag_n low or raised the alarm in any of the 60 samples.
Earlier runs of the same deck took 21 to 33 s of user time a run, two to three times the row's 10 s
budget, about 170 time points a handshake at about 15 ms each, most of them in the alarm block
and the latches.

### Upsets bench

The upsets bench runs one transient a corner. After a clean slot, each of its 150 slots holds
a handshake with one current pulse on a node of the array, a clean handshake of the same
vector, and a reset (rst_n low for 1 ns) that clears the alarm and the handshake. The supply
ramp is therefore simulated once. The transient pauses at the end of the clean slot's first
evaluate, and each pulse is then placed at its drawn phase between eval rise and req fall as
that corner times them. Pulses are drawn by `scripts/upsets_pulses.py` with seed 1301, by
class in proportion to each class's count of nodes, with 20 to 60 fC over 100 to 200 ps.

`scripts/measure_upsets.py` judges each slot from the record.

| Outcome | Rule |
|---|---|
| Output-changing | An output rail crosses vdd/2 away from its clean value between req rise and req fall, or is wrong at ack rise or at req fall |
| Hang | No ack within 20 ns of req rise, which counts as an output-changing miss |
| Caught | The alarm rises above vlogic/2 by the clean handshake's ack rise plus 0.687 ns and holds until the reset |
| Late | The alarm rises after that deadline |
| Stuck | The alarm is above vlogic/2 between the previous reset and the pulse |

The 0.687 ns is the clock-to-output time of sky130_fd_sc_hd__dfrtp_1 (CLK to Q rising) in the
kit's Liberty at ss, -40 C and 1.60 V, at 79 ps of clock slew and 4.2 fF of load. It prints
`coverage_pct` only when at least 40 pulses change an output and no slot has a stuck alarm.
It also prints `changed`, `hangs`, `misses`, `stuck_alarms` and `narrowest_caught_ps`, the
shortest time that a caught glitch spent past vdd/2. Each miss is listed on a line that
starts with `miss:`, with its node, class, time after req, charge, depth and the detectors
that its waveform should have set. Any record that cannot be judged (a missing or garbled
file, a pulse outside evaluate or without time points at its corners, rails not back at the
spacer when a slot starts, or a clean slot that changes an output or raises the alarm) gives
no figure.

The runs below are `signoff sim signoff/amiplan.toml upsets --corner C --samples 0 -j 1` on commit
58b7733 (the second checker, the extracted plane), all five at once on a loaded machine.

| Corner | Output-changing | Caught | coverage_pct | captured_coverage_pct | narrowest_caught_ps |
|---|---|---|---|---|---|
| tt | 58 | 57 | 98.28 | 100 | 51.5 |
| ss_cold | 62 | 59 | 95.16 | 100 | 73.2 |
| ff_hot | 51 | 51 | 100 | 100 | 36.3 |
| sf_cold | 60 | 60 | 100 | 100 | 38.4 |
| fs_hot | 55 | 55 | 100 | 100 | 16.8 |

No pulse gave a hang, a late catch or a stuck alarm. The four misses fall in two classes:

| Corner | Pulse | Class | Rail | Excursion | Why |
|---|---|---|---|---|---|
| tt | 141 | low_output | d_f | 23 ps past vdd/2, reaching 0.92 V | a wrong rail that only just passes vdd/2 does not discharge its rise node past the reader's threshold |
| ss_cold | 132 | low_output | s_t | 45 ps past vdd/2, reaching 0.89 V | the same, before the valid rail rises |
| ss_cold | 138 | low_output | d_t | 51 ps past vdd/2, reaching 0.91 V | the same |
| ss_cold | 121 | high_output | p_f | 126 ps past vdd/2, reaching 0.19 V | the rail is pushed down about 50 ps after its first vdd/2 crossing, at 1.23 V, before its pair has armed |

doc/failures.rst works out both classes ("Second checker sized from the misses at ss_cold" and
"Lost rails armed late at the cold corners").

## Model

`model/amiplan_model.sv` is a real-number SystemVerilog model of the array for Icarus
(`iverilog -g2012`). It has the array's signal ports and three real outputs, `delay_ns`,
`eval_charge_fc` and `precharge_charge_fc`. It follows the 4-phase handshake, gives the word
of each complete code, holds every rail low for a code with a pair at 11 while ack still
rises, and never raises ack for a code with a pair at 00. Reset holds the outputs at the
spacer and ack low. Its `flag_n` output behaves as the checker's: it falls while req is high
for a pair at 11 or for a pair that has completed and is back at 00, stays low until req and
ack are both low, and is high during reset. The alarm's logic bench drives the alarm block
through it, and shows the model's checker the rails after its injected upsets.

The delay from req rise to the last output is the sum of six stages, and the charge of each
phase is the sum of its blocks' charges.

| Stage | From | To |
|---|---|---|
| req_eval_ns | req rise | eval rise (C1 and the eval drivers) |
| eval_lines_ns | eval rise | the last miss line at vdd/2 |
| release_ns | the last miss line | release rise (detector, margin chain, driver) |
| term_ns | release rise | the kept term's rise |
| column_ns_k | the term's rise | its column at vdd/2, with the term at position k |
| output_ns_k | the column | the output rail's rise |

| Block | Evaluate | Precharge |
|---|---|---|
| Handshake, less the nets it drives | handshake_eval_fc | handshake_precharge_fc |
| eval, eval_b, release and ack nets | eval_net_eval_fc and so on | eval_b_net_precharge_fc and so on |
| AND plane, less its terms | plane_eval_fc | plane_precharge_fc |
| AND plane with every minterm line down | plane_all_low_eval_fc | plane_all_low_precharge_fc |
| The kept term and hit_term | term_fc, hit_term_fc | |
| Each fired column and its output rail | column_eval_fc_k, rail_fc_k | column_precharge_fc_k |
| Each held column | column_held_eval_fc | column_held_precharge_fc |
| Checker, with one rail of each pair risen | checker_eval_fc | checker_precharge_fc |
| Checker with every rail low, for a pair at 11 | checker_all_low_eval_fc | checker_all_low_precharge_fc |

Ack rises ack_ns after release. After req falls, the outputs return to the spacer after
term_fall_ns, column_return_ns_k and output_return_ns_k, and ack falls ack_fall_ns after req.

Without arguments the model uses the typical values of the model bench at tt. To simulate
another corner, pass the parameter file that the model bench writes (`model_params.txt` in
its run folder), which must name all 85 parameters:

```
iverilog -g2012 -o model.vvp model/amiplan_model.sv model/amiplan_model_vectors.sv
vvp -n model.vvp +params=model_params.txt
```

The model bench (`scripts/model_bench.py`, bench `model` of `signoff/amiplan.toml`) measures
the stages and blocks at each corner in two block decks, both on the extracted plane. The
plane deck runs the handshake and the plane with the column loads of the plane bench, ack
loaded by the output latches and the alarm block, for vector 0 and then for vector 0 with
pair a at 11. Its first req rise comes 210 ps after the rails, as every later one does.

The column deck fires nine OR columns and holds fifteen. Column k fires through position k
and column 8 through position 0, so every term still drives three column gates. Every rail
carries the load of an array output: a dlxtn_1 latch, the D pin of the alarm block's
dfstp_1, 3 fF of wire and one rail of a checker (cells/amiplan_checker.spice). Checkers 0
to 2 watch pairs of one fired and one held rail, with the fired rail on either side, and
their mean gives the checker's charge for a valid word. Checker 3 watches six held rails and
gives its charge for a pair at 11. Latches replay the plane deck's req, eval, term and ack
edges, req on vlogic as in the array. The charge windows start 100 ps before the deck's own
req edges, because its req latch delays a rise and a fall by different amounts, and the
evaluate window ends where the precharge window starts.

Each block has its own supply sense source, and each net that a block drives has one too, so
a block's charge does not count the nets it charges. The bench then runs the model over the
eight vectors and the whole array once, with the timing bench's driver, and prints these
figures. It gives no figure if a checker's flag_n in the column deck, or flag_n or the alarm
in the array run, reads as raised after the first req rise.

| Corner | delay_error_pct | Model delay | Array delay | charge_error_pct | CPU |
|---|---|---|---|---|---|
| tt | 0.18 | 1.1932 ns | 1.1947 ns | 2.05 | 59 s |
| ss_cold | 1.32 | 1.8232 ns | 1.8173 ns | 1.96 | 65 s |

These are `signoff sim signoff/amiplan.toml model --corner C --samples 0` on commit 00f6495,
run two at a time, and the CPU column is the user time of each call. The other three corners
run in the sign-off. The delay error is the worst
over the eight vectors of |model - array| / array, and the limit is 15%. The charge error is
the worst over the vectors and both phases, and no row holds it. The model's mean evaluate
charge is within 0.2% of the array's, and its precharge charge is 1.8% over at both corners.

The checker draws 94.3 fC in evaluate and 135.3 fC in precharge at tt (78.3 fC and 115.1 fC
at ss_cold), about 13% of each phase. Checker 1, whose fired rails are two false rails and
one true rail, draws 1.0 fC more in evaluate than checkers 0 and 2 at tt, which have two
true rails and one false rail. The checker's charge therefore depends slightly on the word.

## CPU time

`.ci/run` on a clean clone of commit f3d69ae, with HOME empty and nothing else on the machine,
took 30 min 6 s and 226.2 min of CPU on 8 cores, against the plan's 30 minutes and 200 minutes of CPU,
so ci_time stays in `signoff/pending`. An earlier run of commit 1315509 beside a 30-sample charge
sweep took 68 min 15 s and 296.4 min of CPU.

A timing run at tt, run on its own deck in a scratch folder with ngspice's `rusage all`, takes
about 43 s of user time: 10,954 Newton iterations over 2,514 time points, 694 of them rejected.
Device evaluation takes 71 to 74% of it, the matrix factor 12%, and parsing the netlist a fixed
3.9 s. The step stays near 22 ps through every handshake, set by the truncation-error check, and
no node forces tiny steps. Paired runs started side by side gave these shares:

| Deck change (scratch copies only) | User CPU |
|---|---|
| as signed off | 43.3 s |
| alarm block replaced by its Liberty pin capacitances | 27.8 s |
| checker replaced by its gate loads | 39.1 to 43.7 s |
| only ack and done saved | no change beyond the load's noise |

The alarm block, 358 of the run's 1,180 transistors, takes about a third of every bench, and 276
of those transistors are its six dfstp_1 and three dfrtp_1 flip-flops. Stopping at the last ack
fall changed no figure at tt but lost a check at the cold corner, and `bypass=1` moved edges by up
to 1.3 ps, so neither was kept. ngspice lowers any trtol above 1 to 1 in a deck with XSPICE
devices, so the `trtol` of the driver benches has no effect. In the upsets bench, which has no
XSPICE devices, 45% of a slot's time points fall in the precharge and clean handshake after the
pulse. The charge deck now bounds its step through every peak, which costs it about 30% more
time points. The lever that is left is the design of the alarm block's capture.

## Files

| Folder | Contents |
|---|---|
| cells | One block a file, hand-written SPICE |
| model | The real-number model and its bench over the eight vectors |
| layout | The klayout.db script that draws the AND plane |
| benches | ngspice decks, the environment, supplies and driver they include, the stimulus files in stim/ and the model bench's decks in model/ |
| scripts | Python measurements, the generators of the stimulus files, the sweep tables and the layout plot |
| rtl | The alarm block and its synthesis script |
| tb | The alarm's logic bench around the model, and its reset test |
| flow | The flow script, its settings and SDC for the alarm block |
| tests | Tests of the measurements, their cases in tests/cases, and the planted faults in tests/faults |
| signoff | The two configurations, the copies of the locked limits and the pending list |
| doc | Datasheet and its plots (scripts/plot_datasheet.py, scripts/plot_layout.py), design review table, design failures, crossing and mismatch runs |

The state files and `plane.source` in `benches/stim/` are generated by `make stimulus`
(scripts/stimulus.py) and `upsets.spice` by `python3 scripts/upsets_pulses.py`. `startup.spice`
is written by hand. The records in `tests/cases/` are generated by the `make_*.py` scripts there.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| One OR-plane term wired to the wrong column | tests/faults/term_wrong_column.patch | function_typical in signoff/amiplan.toml |
| One AND-plane gate via on the wrong rail of its pair | tests/faults/plane_row_wrong_rail.patch | LVS in signoff/and_plane.toml |
| The parity term dropped from the alarm's word check | tests/faults/alarm_parity_dropped.patch | logic_bench in signoff/amiplan.toml |
| One OR-column pulldown 1.5 um long instead of 0.15 um | tests/faults/or_pulldown_long.patch | vectors_hot in signoff/amiplan.toml |
| The checker's false-rail sense device gated by the true rail | tests/faults/checker_sense_wrong_rail.patch | function_typical in signoff/amiplan.toml |

With the long pulldown, the model bench at tt gives vector 5 a delay of 1.534 ns against
1.230 ns for the others (column_ns_5 rises from 0.049 to 0.283 ns), and the array run gives
1.582 ns, so delay_error_pct stays at 3.0%. At the corners' own temperatures the outputs of
vector 5 still come before ack, and the vectors bench finds no error at tt or sf_cold. At
125 C they come after it, and the vectors bench counts 6 errors at tt and at sf_cold, all in
vector 5's latched words.

# amiplan

amiplan is a self-timed, power-balanced dynamic NOR-NOR programmable logic array on SKY130 for
smart-card security controllers. It computes s = a xor b xor c, the majority d and the parity
predictor p = s xor d of three dual-rail inputs, and it draws the same supply charge in every
evaluate and precharge phase whatever the input vector. Every evaluate phase discharges exactly
seven of the eight minterm lines, the three miss lines and one column of each output pair, all
into identical loads. A 4-phase bundled-data handshake sequences the array, and an alarm block
(not built yet) flags any captured word that is not a valid code.

```
 a_t a_f b_t b_f c_t c_f          term0..term7, hit_term             s_t s_f d_t d_f p_t p_f
 ---------------------> AND PLANE ----------------------> OR PLANE -----------------------> outputs
                        12 rows: 3 miss, 8 minterm, hit    6 columns x 8 positions
                             ^        | miss_a miss_b miss_c     ^
             eval eval_b release      | hit_term                 | eval
 req, rst_n --------> HANDSHAKE: C1, release detector, replica OR column, C3, C4, C2 ---------> ack
```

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
| Array top | cells/amiplan.spice |

## Ports

| Port | Direction | Description |
|---|---|---|
| a_t a_f b_t b_f c_t c_f | in | Dual-rail inputs, all low between vectors |
| req | in | Request, 4-phase |
| ack | out | Rises after the outputs are valid, falls after they are back at the spacer |
| s_t s_f d_t d_f p_t p_f | out | Dual-rail outputs, all low between vectors |
| rst_n | in | Active-low reset of the handshake, on vlogic |
| vdd vss | supply | Array supply and ground |
| vlogic | supply | Logic supply of the environment, which holds ack and eval low during reset |

The alarm output will join these ports with the alarm block.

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

## Results

Two sets of runs stand side by side below. Both use junction areas on every device and the
kit's SPICE netlists of the bench's standard cells.

- Extracted: the full `signoff run signoff/amiplan.toml` of `.ci/run` on a clean clone of
  commit 8c0b626. Every bench simulates Magic's capacitance extraction of the drawn AND plane
  and its buffers. The OR plane and the handshake stay schematic with estimated wire loads
  (0.1 fF/um of the floorplan), which is why signoff reports each row as met on the schematic.
- Schematic: `signoff sim signoff/amiplan.toml vectors charge startup --schematic --samples 0`
  and `signoff sim signoff/amiplan.toml timing --schematic` on commit 6e6c513, the same
  circuit with the plane's schematic. The plane's wiring over its rows has no estimate there,
  so these runs are slightly optimistic.

The worst value is over the five corners, and over 30 mismatch samples at each corner for
the mismatch row.

| Figure | Limit | Schematic worst | Schematic tt | Extracted worst | Extracted tt |
|---|---|---|---|---|---|
| vectors errors, 8 vectors, 200 ns hold, also at 125 C | 0 | 0, every corner | 0 | 0, every corner | 0 |
| Req rise to the last valid output | at most 3.0 ns | 1.587 ns, ss_cold | 1.055 ns | 1.783 ns, ss_cold | 1.177 ns |
| Ack rise after the last valid output | at least 150 ps | 439 ps, ff_hot | 551 ps | 437 ps, ff_hot | 553 ps |
| The same under mismatch, 30 samples | at least 150 ps | 424 ps, ff_hot sample 13 | 531 ps | 425 ps, ff_hot sample 13 | 533 ps |
| Evaluate-phase charge spread, 64 ordered pairs | at most 10% | 0.36%, ss_cold | 0.17% | 0.41%, sf_cold | 0.14% |
| Precharge-phase charge spread, 64 ordered pairs | at most 10% | 0.88%, sf_cold | 0.21% | 0.72%, sf_cold | 0.29% |
| Energy per full handshake, 1.8 V, 27 C | at most 7 pJ | | 2.39 pJ | | 2.72 pJ |
| Peak supply-current spread (stretch) | at most 10% | | 3.63% | | 3.31% |
| startup errors, vdd ramps of 1, 10 and 100 ns | 0 | 0, every corner | 0 | 0, every corner | 0 |
| Plane errors, plane alone (and_plane.toml) | 0 | | | 0, every corner | 0 |
| Alarm coverage of output-changing upsets | at least 95% | not measured | | 80.36%, fs_hot | 86.21% |

The mismatch row's tt column is the worst of the 30 samples at tt. Over 30 mismatch seeds at
tt, the charge spreads of the extracted plane reach 0.32% in evaluate and 3.7% in precharge
(`make mismatch`, doc/mismatch.rst). Vectors, charge and startup also pass at the five
crossings of supply, process and temperature (`make crossings`, doc/crossings.rst).

The timing bench also prints figures that no row holds. On the extracted plane in the same
CI run, ack falls 515 ps (ff_hot) to 1181 ps (sf_cold) after the last output is back at the
spacer, and no term other than the kept one rises above 17 mV. During reset, ack stays below
18 mV and eval below 77 mV on the 1 ns vdd ramp at every corner, and both stay below 2 mV on
the 100 ns ramp. At tt, the design targets are missed by the delay (1.18 ns against
0.70 ns) and by the ack margin, which is longer than its 300 ps target. The limits are met.

The extraction makes the array slower by 0.12 ns at tt and 0.20 ns at ss_cold, and the energy
rises by 0.33 pJ. The charge spreads stay below 1% on both netlists. Every open item is listed
in `signoff/pending`.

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

`make check` builds the plane's GDS, runs the measurement tests, and then runs the whole
sign-off of both configurations: `signoff run signoff/and_plane.toml` (the drawn plane alone)
and `signoff run signoff/amiplan.toml` (the whole array, with the extracted plane). It needs
ngspice, Magic, netgen, KLayout and a Python with the klayout module (`PYTHON_EXE`, by default
/opt/eda/bin/python3). `.ci/run` calls `make check`, prints the pending list and fails unless
both verdicts are `SIGNOFF PASS` or `SIGNOFF OPEN`.

The other targets run benches outside the sign-off. Each prints what the benches print and
leaves its runs in `build/sweeps/`.

| Target | What it runs |
|---|---|
| `make typical` | vectors and timing at tt |
| `make tt`, `make ss_cold`, `make ff_hot`, `make sf_cold`, `make fs_hot` | vectors, timing and startup at that corner, without mismatch |
| `make crossings` | vectors and charge at the five crossings, startup at two, then `doc/crossings.rst`'s table |
| `make mismatch` | the whole charge deck over 30 fixed seeds at tt, then `doc/mismatch.rst`'s table (about 2 hours of CPU) |
| `make layout` | the plane's GDS |

## Benches

Every bench is a plain ngspice deck in `benches/`. The array supply comes from vdd through a
10 ohm shunt, and the inputs and req come from sky130_fd_sc_hd__dlxtp_1 latches on vlogic
through 100 ohm. Each output rail is loaded by a dlxtn_1 latch that closes at ack rise and two
dfxtp_1 inputs that stand for the alarm's capture flops. An XSPICE driver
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

In the startup bench, vlogic is up before vdd ramps. Any ack above vlogic/2 while rst_n is low
is an error, besides any ack edge without a prior req rise.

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

The runs below are `signoff sim signoff/amiplan.toml upsets --corner C --samples 0` on the
extracted plane, with the alarm's rail detectors kept as separate gates (doc/failures.rst,
"Rail dips missed by the alarm").

| Corner | Output-changing | Misses | coverage_pct | narrowest_caught_ps | CPU |
|---|---|---|---|---|---|
| tt | 58 | 8 | 86.21 | 78.9 | 802 s |
| ss_cold | 58 | 6 | 89.66 | 106.3 | 830 s |
| ff_hot | 52 | 8 | 84.62 | 69.7 | 740 s |
| sf_cold | 59 | 8 | 86.44 | 81.1 | 1562 s |
| fs_hot | 56 | 11 | 80.36 | 80.5 | 737 s |

The CPU column is the user time of each call, run two at a time while other work kept the
machine's load between 2 and 8. It is over the bench's 400 s budget at every corner, and it
grew with the load (sf_cold ran when the load was near 8). A slot costs about 300 time points.

Coverage is short of 95% at every corner. No pulse gave a hang, a late catch or a stuck
alarm, and no word-capture catch came after its deadline. Every miss is a glitch on an output
rail (the high_output and low_output classes, and discharged columns that pull a high output
down) that spends at most 230 ps past vdd/2 while req is high. Most spend under 120 ps, too
short for the rail-lost and pair-at-11 latches to set. At ss_cold most misses are low rails
that rise for 50 to 100 ps. At sf_cold four misses are dips to about 0 V of 137 to 222 ps
that begin 20 to 50 ps after the rail first crossed vdd/2 on its rise. The rail detector
records that a rail has been high only once its latch has closed, so it does not flag such a
dip, and the rail is valid again by ack rise. Pulses on the kept row, the hit line,
hit_term, the miss lines and the replica changed no output.

## CPU time

The CI run named under Results took 23 min 48 s on 8 cores and 154 min 14 s of CPU (user
time of `.ci/run`). The spec check of `signoff/amiplan.toml` took 1348 s of it, its planted
fault 38 s, and the whole of `signoff/and_plane.toml` under 40 s. An earlier CI run of the
same array benches, on commit ccceb6b, gave the same figures in 21 min 27 s and 139 min 41 s
of CPU, so the machine's speed varies by about 10% from run to run.

| Bench | Runs in CI | CPU a run, tt | Seconds a run in CI, median (range) | Budget |
|---|---|---|---|---|
| vectors | 10 | 30 s | 48 (38 to 80) | 60 s |
| timing | 155 | 25.6 s | 34 (26 to 49) | 22 s |
| charge | 5 | 174 s | 228 (202 to 284) | 240 s |
| startup | 5 | 34 s | 35 (31 to 40) | 30 s |
| upsets | 5 | 802 s | | 400 s |
| plane | 5 | 17.8 s | 30 (19 to 30) | 20 s |

"CPU a run, tt" is the user time of one `signoff sim CONFIG BENCH --corner tt --samples 0 -j 1`
call, including signoff, model loading and the Python measurement. The five array benches
were measured on commit ccceb6b with the five calls and a sixth running at once on an
otherwise idle machine (the vectors figure is half of a call that runs tt and tt at 125 C),
and the plane bench alone on commit 8c0b626. The CI column is the time from each run's deck to its
measurement in the CI run, while eight runs share the cores. Those times add up to the CI
run's CPU time, so no CPU is spent outside the benches' runs. Most runs take 25% to 60%
longer in CI, where eight share the cores, than in the measurement above (startup does
not). Each run also spends about 7 s on ngspice's expansion of the kit's device subcircuits
before its transient starts (6.7 s of a 22.5 s timing run at tt on the schematic, from
ngspice's `rusage`). That fixed cost, about 21 minutes of CPU over the
185 runs, is what was counted before as time outside the benches.

The timing runs are over their budget by 16% alone and 55% in CI. Startup is over its
budget by 13% alone, and the plane runs are within theirs alone and up to 50% over in CI. The timing runs now stop 1 ns after the last ack fall, near 40 ns at tt, in place of
70 ns, which saved about 3 s a run (31 s to 28 s for one call at tt on the schematic).


## Files

| Folder | Contents |
|---|---|
| cells | One block a file, hand-written SPICE |
| layout | The klayout.db script that draws the AND plane |
| benches | ngspice decks, the environment, supplies and driver they include, and the stimulus files in stim/ |
| scripts | Python measurements, the generators of the stimulus files, the sweep tables and the layout plot |
| tests | Tests of the measurements, their cases in tests/cases, and the planted faults in tests/faults |
| signoff | The two configurations, the copies of the locked limits and the pending list |
| doc | Design review table, design failures, crossing and mismatch runs, and the plane's plot |

The state files and `plane.source` in `benches/stim/` are generated by `make stimulus`
(scripts/stimulus.py) and `upsets.spice` by `python3 scripts/upsets_pulses.py`. `startup.spice`
is written by hand. The records in `tests/cases/` are generated by the `make_*.py` scripts there.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| One OR-plane term wired to the wrong column | tests/faults/term_wrong_column.patch | function_typical in signoff/amiplan.toml |
| One AND-plane gate via on the wrong rail of its pair | tests/faults/plane_row_wrong_rail.patch | LVS in signoff/and_plane.toml |

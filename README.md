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
vlogic up before vdd and hold rst_n low until vdd is settled. While rst_n is low, ack and
eval stay below 20 mV and 80 mV for any vdd ramp from 1 ns to 100 ns.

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

`signoff/and_plane.toml` holds the plane alone. Its run on commit ccceb6b (in CI on a clean
clone, see Results) gave zero DRC errors in the KLayout deck and in Magic's full rules, an
LVS match of 171 devices and 23 ports, and an area of 690 um2 (16.2 um by 42.6 um) against
the 2,500 um2 budget. Its bench `plane` runs the eight vectors through the plane alone, with
the rails from dlxtp_1 latches through 100 ohm, eval, eval_b and release from copies of the
handshake's gates, and each term loaded by three OR pulldown gates and 1.8 fF of wire. It
also measures the capacitance of one kept line and its foot in precharge with a small-signal
probe on the extracted plane.

| Corner | plane errors | Line | Foot | Line / foot | Kept-line droop |
|---|---|---|---|---|---|
EXTRACTED_PLANE_TABLE
The line must hold at least three times its foot's capacitance, so that charge sharing at
evaluate entry costs under 25% of vdd. Magic's extraction adds 247 fF of wiring to the plane.

## Results

Every figure below comes from the schematic with junction areas and estimated wire loads
(0.1 fF/um of the floorplan). None comes from an extracted layout or from the model, which do
not exist yet. The figures are those of the full `signoff run signoff/amiplan.toml` in CI on
a clean clone of commit ce2c156, which ended SIGNOFF OPEN and took 21 min 43 s on 8 cores
(the spec check 1272 s of it, the planted fault 26 s). The worst value is over the five
corners (and 30 mismatch samples at each corner for the mismatch row).

| Figure | Limit | Worst | Corner of the worst | tt value |
|---|---|---|---|---|
| vectors errors, 8 vectors, 200 ns hold, also at 125 C | 0 | 0 | every corner | 0 |
| Req rise to the last valid output | at most 3.0 ns | 1.608 ns | ss_cold | 1.074 ns |
| Ack rise after the last valid output | at least 150 ps | 436 ps | ff_hot | 550 ps |
| The same under mismatch, 30 samples | at least 150 ps | 421 ps | ff_hot, sample 1 | |
| Evaluate-phase charge spread, 64 ordered pairs | at most 10% | 0.36% | sf_cold | 0.21% |
| Precharge-phase charge spread, 64 ordered pairs | at most 10% | 0.42% | ss_cold | 0.12% |
| Energy per full handshake, 1.8 V, 27 C | at most 7 pJ | | | 2.41 pJ |
| Peak supply-current spread (stretch) | at most 10% | | | 1.30% |
| startup errors | 0 | 0 | every corner | 0 |
| Alarm coverage of output-changing upsets | at least 95% | not measured | | |

The timing bench also prints figures that no row holds. Ack falls 502 ps (ff_hot) to 1146 ps
(sf_cold) after the last output is back at the spacer. The kept line droops by 10.2 to 12.4%
of vdd at evaluate entry, against a 25% bound. No term other than the kept one rises above
15 mV. The design targets of the plan are missed at tt by the delay (1.07 ns against 0.7 ns)
and the ack margin (550 ps against 300 ps), while the limits are met.

The rows that the specification sets on extracted transistors are met on the schematic only.
They stay open until the AND plane is drawn and extracted. Every open item is listed in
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

`make check` runs the measurement tests and then `signoff run signoff/amiplan.toml`, the whole
sign-off. `make typical` runs the vectors and timing benches at tt and prints their figures.
`.ci/run` calls `make check`, prints the pending list and fails on `SIGNOFF FAIL` or `ERROR`.

## Benches

Every bench is a plain ngspice deck in `benches/`. The array supply comes from vdd through a
10 ohm shunt, and the inputs and req come from sky130_fd_sc_hd__dlxtp_1 latches on vlogic
through 100 ohm. Each output rail is loaded by a dlxtn_1 latch that closes at ack rise and two
dfxtp_1 inputs that stand for the alarm's capture flops. An XSPICE driver
(`benches/driver.spice`) steps through the vector list of `benches/stim/`, raising the next code
10 ps after ack falls and req 200 ps later, which is the earliest timing that the interface
allows. A Python script in `scripts/` reads each record and prints the figures.

The CPU time of one run of each bench is the user time of one `signoff sim` call at one
corner on this machine, model loading and the Python measurement included. The plan's budget
is given beside it.

| Bench | Stimulus | Runs in CI | CPU a run | Budget |
|---|---|---|---|---|
| vectors | the eight vectors, each evaluate held 200 ns | 10 | 30 s | 60 s |
| timing | the eight vectors at the earliest legal timing | 155 (30 samples at each corner) | 22 to 28 s | 20 s |
| charge | two warm-up vectors, then 65 that hold each ordered pair once | 5 | 229 s | 180 s |
| startup | 100 ns ramps, then each stored state of C1 and C2 | 5 | 24 to 27 s | 30 s |
| upsets | 96 aimed current pulses, one handshake each | 5 | 270 to 336 s | 300 s |

The timing, charge and upsets benches are over their budgets by up to 40%. The CI time on
8 cores is given under Results.

The upsets bench is a first cut. It prints the count of output-changing pulses (`changed`),
hangs (no ack within 20 ns) and `sampled_pct`, the share of output-changing pulses that a word
captured at ack rise and again at req fall would flag. coverage_pct waits for the alarm block.
At tt only 39 of 96 pulses change an output, one short of the 40 that a figure needs, so tt
prints no sampled_pct. Pulses on the kept row, the hit line, hit_term, the miss lines and the
replica never change an output, because each lands after the columns have discharged or
drives a node that no output reads. At ss_cold and sf_cold 41 pulses change an output and
73% of them would be flagged by two captures. Most misses are glitches on one output rail
that recover before both capture instants, so the alarm block needs an asynchronous set as
well as its capture flops.

## Files

| Folder | Contents |
|---|---|
| cells | One block a file, hand-written SPICE |
| benches | ngspice decks, the environment, supplies and driver they include, and the driver's vector lists in stim/ |
| scripts | Python measurements and the generators of the stimulus files |
| tests | Tests of the measurements, their cases in tests/cases, and the planted fault in tests/faults |
| signoff | The configuration, the copy of the locked limits and the pending list |
| doc | Design review table, design failures and crossing runs |

The state files in `benches/stim/` are generated by `make stimulus` (scripts/stimulus.py) and
`upsets.spice` by `python3 scripts/upsets_pulses.py`. `startup.spice` is written by hand. The records in `tests/cases/measures/` are generated by
`tests/cases/make_records.py`.


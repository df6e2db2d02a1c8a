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
| AND plane, 12 rows | cells/amiplan_and_plane.spice |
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
| rst_n | in | Active-low reset of the handshake |
| vdd vss | supply | Array supply and ground |

The rails must be set at least 200 ps before req rises and held until req falls. They return
to the spacer after req falls, and rise to the next code only after ack has fallen.

## Results

RESULTS_TABLE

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

CPU_TABLE

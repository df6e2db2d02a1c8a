# Alarm block flow

The alarm block is placed and routed by the kit's stock OpenROAD flow (ORFS, platform sky130hd)
from the Yosys netlist that `make alarm` writes to `build/alarm/amiplan_alarm.v`. This is the
same netlist that every transistor bench simulates beside the array, and the flow keeps it as
it is, so the routed block loads the array exactly as the benches do.

Run the flow with:

```
make alarm
python3 flow/amiplan_alarm_flow.py
```

The script empties `build/flow`, runs the flow there on two cores and then times the routed
block in a separate OpenROAD session (`amiplan_alarm_report.tcl`). It needs make, openroad,
klayout, `FLOW_HOME` and `PDK_ROOT`, and stops with a non-zero exit when a tool, the netlist or a
report is missing. The `flow` bench of `signoff/amiplan.toml` calls the same script. A run takes
about one minute of CPU.

## What the flow may change

| Nets | Setting | Reason |
|---|---|---|
| s_t s_f d_t d_f p_t p_f | No port buffer. The nets and every cell on them are dont_touch | Each rail must reach one capture flip-flop's D with no logic in front and nothing else on it, so that every rail loads the same cell |
| ack, req | No port buffer and no clock tree. The nets and their cells are dont_touch | Eight sinks in a block this small need no tree, and the array's ack and req drivers see the load that the benches give them |
| flag_n | No port buffer. The net and the gate it drives are dont_touch | The checker's output sees the load that the benches give it |
| Every other net | Sizing and buffering by the flow's repair steps | The flow found nothing to repair |

`config.mk` sets `DONT_BUFFER_PORTS`, and `amiplan_alarm_keep.tcl` sets the dont_touch flags
before the floorplan. `amiplan_alarm_pre_cts.tcl` removes the clocks just before the tree
builder runs, and `amiplan_alarm_post_cts.tcl` reads the SDC again, makes the clocks
propagated and repairs timing, as the flow would have done after its tree. Note that the tree
builder also crashed (signal 11) while req was declared a clock.

The report checks that the flow kept to this. Each rail must drive the D pin of one
sky130_fd_sc_hd__dfstp_1 and nothing else, ack must still reach all eight clock pins that it
has in the Yosys netlist, and flag_n must drive as many pins as it does there. A difference
counts as a violation.

## Constraints

`amiplan_alarm.sdc` states the handshake as seen by the block. ack clocks the capture and sticky
registers, so the capture-to-sticky path gets one whole handshake, and req clocks the arming
flip-flop. The figures come from the timing bench of `signoff/amiplan.toml` on the extracted AND
plane. The least of each was found at the crossing ff at 1.98 V and -40 C over its nominal run
and 30 mismatch samples, and it is lower there than at any of the five corners.

| SDC value | Value | Measured | ff_hot, nominal |
|---|---|---|---|
| Period of ack and req, ack rise to the next ack rise | 3.75 ns | 3.759 ns | 4.005 ns |
| ack rise after req rise | 1.23 ns | 1.232 ns | 1.367 ns |
| Rails valid before ack rise (input delay 3.372 ns, max) | 0.378 ns | 378.3 ps, sample 25 | 429.5 ps |
| Req fall to the first rail fall (input delay, min) | 0.81 ns | 0.815 ns | 0.880 ns |
| Rail, ack and req transitions, 10 to 90% | 0.13, 0.14, 0.73 ns | slowest of ss_cold and ff_hot | |

The hold figure assumes that the environment lowers req at the moment ack rises, which is the
earliest that the handshake allows. flag_n is a false path: the checker pulls it low at any
time in a request and holds it at least 1.28 ns, and only the event latch reads it. Its edge
is not measured yet, so the SDC gives it the rails' 0.13 ns. rst_n is timed as released 2.5 ns before the first req
rise, as in the startup bench, and is driven by a sky130_fd_sc_hd__dlxtp_1 as in every bench.
Cells and nets are derated by 5% early and late. The slow corner is
sky130_fd_sc_hd__ss_n40C_1v60 and the fast one sky130_fd_sc_hd__ff_n40C_1v95.

One SDC serves both Liberty corners, so the fastest handshake is timed against the slowest
cells, which no single chip sees. The binding path is a rail into its capture flip-flop. The
capture flip-flops are sky130_fd_sc_hd__dfstp_1, set by rst_n: the word needs no reset, but
this cell's setup time for a falling D at the slow corner is 0.26 ns, against 0.375 ns for the
dfrtp_1 that captured the rails before and 0.369 ns for dfxtp_1, and the set gives a known word
from reset on.

## What static timing covers

Static timing judges the capture of the raw rails at ack rise (setup and hold), the path from
the captured word through the pair and parity check into the sticky register, the sticky
register's own loop and the recovery of every flip-flop from rst_n.

It cannot judge the event latch, which holds the checker's flag_n until rst_n. The latch is a
set-dominant gate loop (a NAND2 of event_flag and rst_n into the OAI21 that drives event_flag,
with flag_n on the OAI21's first input), so its set path has no clocked cell. A flip-flop with
an asynchronous set would need a reset pin besides and a clock that it never uses, which static
timing would then time, while the loop needs only its two arcs disabled. The SDC disables both,
found from the named net event_flag, and stops on any other count. It makes flag_n and the alarm
output false paths, since the checker holds flag_n for at least 1.28 ns and the host reads the
alarm as a level. The report counts any loop that the timer cuts at an arc the SDC does not
name. The event latch is judged instead by the logic bench (`tb/`, zero-delay Icarus runs on
the RTL and on the netlist, with the model's flag_n) and by the transistor benches, in which
the checker drives it.

## Results

`make alarm` and then `signoff sim signoff/amiplan.toml flow --corner tt --samples 0` on
commit 65e7147 gave these figures.

| Figure | Value |
|---|---|
| violations (routing DRC, antenna, slew, capacitance, fanout, placement, unrouted nets, unnamed loop cuts, rail, ack and flag_n checks) | 0 |
| setup_slack_ns, slow / fast | 0.1185 / 0.3127 |
| hold_slack_ns, slow / fast | 0.8569 / 0.2880 |
| Cells, without taps and fill | 23 |
| Cell area | 315.30 um2 |
| Die area | 1326.40 um2 |

The worst setup path is a falling rail into its capture flip-flop at the slow corner, where the
gate-level detectors' block had 0.0031 ns. The worst hold path is the sticky register's own
loop at the fast corner. The routed netlist holds the same 23 cells as the Yosys netlist.

## Files

| File | Contents |
|---|---|
| amiplan_alarm_flow.py | Runs the flow and the report, and prints the figures |
| config.mk | The flow's settings |
| amiplan_alarm.sdc | Constraints |
| amiplan_alarm_keep.tcl, amiplan_alarm_pre_cts.tcl, amiplan_alarm_post_cts.tcl | Steps that the flow sources before the floorplan and around its tree builder |
| amiplan_alarm_report.tcl | Times the routed block at both corners and counts its violations |

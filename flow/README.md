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
| s_t s_f d_t d_f p_t p_f | No port buffer. The nets and every cell on them are dont_touch | The rails must reach the capture flip-flops' D with no logic in front, and every rail must load the same three cells |
| ack, req | No port buffer and no clock tree. The nets and their cells are dont_touch | Eight sinks in a block this small need no tree, and the array's ack and req drivers see the load that the benches give them |
| Every other net | Sizing and buffering by the flow's repair steps | The flow found nothing to repair |

`config.mk` sets `DONT_BUFFER_PORTS`, and `amiplan_alarm_keep.tcl` sets the dont_touch flags
before the floorplan. `amiplan_alarm_pre_cts.tcl` removes the clocks just before the tree
builder runs, and `amiplan_alarm_post_cts.tcl` reads the SDC again, makes the clocks
propagated and repairs timing, as the flow would have done after its tree. Note that the tree
builder also crashed (signal 11) while req was declared a clock.

The report checks that the flow kept to this. Each rail must still drive one
sky130_fd_sc_hd__dfrtp_1 D pin, one clkinv_1 and one nand2_1, and ack must still
reach all eight clock pins that it has in the Yosys netlist. A difference counts as a violation.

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
earliest that the handshake allows. rst_n is timed as released 2.5 ns before the first req
rise, as in the startup bench, and is driven by a sky130_fd_sc_hd__dlxtp_1 as in every bench.
Cells and nets are derated by 5% early and late. The slow corner is
sky130_fd_sc_hd__ss_n40C_1v60 and the fast one sky130_fd_sc_hd__ff_n40C_1v95.

One SDC serves both Liberty corners, so the fastest handshake is timed against the slowest
cells, which no single chip sees. The binding path is a rail into its capture flip-flop, whose
setup time at the slow corner (0.375 ns for a falling D) is within 4 ps of the 378 ps margin.

## What static timing covers

Static timing judges the capture of the raw rails at ack rise (setup and hold), the path from
the captured word through the pair and parity check into the sticky register, the sticky
register's own loop and the recovery of every flip-flop from rst_n.

It cannot judge the pair, rail and event detectors, which are set-dominant latches built from
gates and cleared only while req is low. The SDC disables every arc of their 16 loops (31 arcs,
found from the named nets of each loop) and makes the alarm output a false path, since the host
reads it as a level. The report counts any loop that the timer cuts at an arc the SDC does not
name. These detectors are judged instead by the logic bench (`tb/`, zero-delay Icarus runs on
the RTL and on the netlist) and by the upsets bench (transistor-level glitches of under 150 ps
on the netlist). Note that a zero-delay simulation cannot show whether a latch holds a glitch
long enough to set the alarm, which only the upsets bench measures.

## Results

The flow bench of `signoff run signoff/amiplan.toml` on commit c130b4d gave these figures.

| Figure | Value |
|---|---|
| violations (routing DRC, antenna, slew, capacitance, fanout, placement, unrouted nets, unnamed loop cuts, rail and ack checks) | 0 |
| setup_slack_ns, slow / fast | 0.0031 / 0.2812 |
| hold_slack_ns, slow / fast | 0.8760 / 0.2909 |
| Cells, without taps and fill | 70 |
| Cell area | 501.73 um2 |
| Die area | 2015.60 um2 |

The worst hold path is the sticky register's own loop at the fast corner. The routed netlist
holds the same 70 cells as the Yosys netlist.

## Files

| File | Contents |
|---|---|
| amiplan_alarm_flow.py | Runs the flow and the report, and prints the figures |
| config.mk | The flow's settings |
| amiplan_alarm.sdc | Constraints |
| amiplan_alarm_keep.tcl, amiplan_alarm_pre_cts.tcl, amiplan_alarm_post_cts.tcl | Steps that the flow sources before the floorplan and around its tree builder |
| amiplan_alarm_report.tcl | Times the routed block at both corners and counts its violations |

#!/usr/bin/env python3
"""Write the synthetic startup records that tests/test_measure_startup.py reads."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
NS = 1e-9
EDGE = 0.1
STEP = 0.25
RAILS = ("a_t", "a_f", "b_t", "b_f", "c_t", "c_f")
OUTPUTS = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")
COLUMNS = (["vdd_src", "vlogic_src", "rst_n", "req", "ack", "alarm", "xdut.eval", "xdut.xhs.x",
            "xdut.xhs.xc1.yb", "xdut.xhs.xc2.yb"]
           + list(RAILS) + list(OUTPUTS) + [f"q{name}" for name in OUTPUTS])


def pulse(level, rise, fall):
    """Return breakpoints of a node that is high from rise to fall, with 0.1 ns edges."""
    return [(rise, 0.0), (rise + EDGE, level), (fall, level), (fall + EDGE, 0.0)]


def glitch(peak, start, top, stop):
    """Return breakpoints of a node that climbs to peak at top and is back at 0 by stop."""
    return [(start, 0.0), (top, peak), (stop, 0.0)]


class Run:
    """One record of the startup bench, built from breakpoints in ns and volts."""

    def __init__(self, vdd, vlogic, stop, ramp=None):
        self.vdd, self.vlogic, self.stop = vdd, vlogic, stop
        self.points = {name: [(0.0, 0.0)] for name in COLUMNS}
        self.points["vdd_src"] = [(0.0, 0.0), (ramp, vdd)] if ramp else [(0.0, vdd)]
        self.points["vlogic_src"] = [(0.0, vlogic)]
        for name in ("xdut.xhs.xc1.yb", "xdut.xhs.xc2.yb"):
            self.points[name] = list(self.points["vdd_src"])

    def add(self, name, points):
        self.points[name] += points

    def release(self, instant):
        self.add("rst_n", pulse(self.vlogic, instant, self.stop + 1))

    def handshake(self, vector, start, high_rails, late_rail=None):
        """Add rails, req, C1, eval, outputs, latch outputs and ack of one handshake.

        high_rails are the output rails that rise. late_rail stays high until
        after ack falls.
        """
        bits = (vector >> 2 & 1, vector >> 1 & 1, vector & 1)
        for index, bit in enumerate(bits):
            self.add(RAILS[2 * index + 1 - bit], pulse(self.vlogic, start, start + 5.7))
        self.add("req", pulse(self.vlogic, start + 0.5, start + 5.5))
        self.add("xdut.xhs.x", pulse(self.vdd, start + 0.6, start + 6.0))
        self.add("xdut.eval", pulse(self.vdd, start + 0.8, start + 6.2))
        for name in high_rails:
            fall = start + 8.5 if name == late_rail else start + 6.5
            self.add(name, pulse(self.vdd, start + 1.5, fall))
            self.add(f"q{name}", pulse(self.vlogic, start + 1.6, fall + 0.1))
        self.add("ack", pulse(self.vdd, start + 2.45, start + 7.35))

    def write(self, path):
        grid = sorted({0.0, self.stop} | set(np.arange(0.0, self.stop, STEP).round(6))
                      | {t for points in self.points.values() for t, _ in points
                         if t <= self.stop})
        grid = np.array(grid)
        columns = [grid * NS]
        for name in COLUMNS:
            times, values = zip(*self.points[name])
            columns.append(np.interp(grid, np.array(times), np.array(values)))
        with open(path, "w") as handle:
            handle.write(" ".join(["time"] + [f"v({name})" for name in COLUMNS]) + "\n")
            for row in np.array(columns).T:
                handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def power_up(vdd, vlogic, ack_peak, eval_peak):
    """Return a 1 ns power-up with reset glitches on ack and eval, then vector 6."""
    run = Run(vdd, vlogic, 19.0, ramp=1.0)
    run.add("ack", glitch(ack_peak, 0.2, 0.6, 1.5))
    run.add("xdut.eval", glitch(eval_peak, 0.3, 0.8, 1.6))
    run.release(6.0)
    run.handshake(6, 8.0, ("s_f", "d_t", "p_t"))
    return run


def write_case(name, runs, lines):
    folder = os.path.join(HERE, f"startup_{name}")
    os.makedirs(folder, exist_ok=True)
    for index, run in enumerate(runs):
        run.write(os.path.join(folder, f"startup{index}.dat"))
    with open(os.path.join(folder, "startup.spice"), "w") as handle:
        handle.write("* startup test runs\n" + "".join(f"* {line}\n" for line in lines))
    return folder


def main():
    # write three runs with known figures and word faults
    quiet = Run(1.8, 1.8, 16.8, ramp=10.0)
    quiet.add("ack", glitch(0.2, 2.0, 3.0, 6.0))
    quiet.add("xdut.eval", glitch(0.1, 2.0, 4.0, 7.0))
    quiet.release(15.0)
    stored = Run(1.8, 1.8, 16.0)
    stored.points["ack"] = [(0.0, 1.8), (0.1, 1.8), (0.2, 0.0)]
    stored.release(3.0)
    stored.handshake(5, 5.0, ("s_f", "d_f", "p_t", "p_f"), late_rail="p_f")
    write_case("known", [power_up(1.8, 1.8, 0.5, 0.3), quiet, stored],
               ["run 0 vector 6 power-up, 1 ns ramp",
                "run 1 no request power-up, 10 ns ramp",
                "run 2 vector 5 state (1,1)"])

    # write an ack pulse between reset and req
    early = Run(1.8, 1.8, 16.0)
    early.release(3.0)
    early.add("ack", pulse(1.8, 4.0, 4.5))
    early.handshake(6, 5.0, ("s_f", "d_t", "p_t"))
    write_case("ack_first", [power_up(1.8, 1.8, 0.5, 0.3), early],
               ["run 0 vector 6 power-up, 1 ns ramp", "run 1 vector 6 state (0,0)"])

    # write an alarm still high at reset release, and one raised after it
    stuck = power_up(1.8, 1.8, 0.2, 0.2)
    stuck.add("alarm", pulse(1.8, 1.0, 7.0))
    late = Run(1.8, 1.8, 16.0)
    late.release(3.0)
    late.handshake(6, 5.0, ("s_f", "d_t", "p_t"))
    late.add("alarm", pulse(1.8, 10.0, 17.0))
    write_case("alarm", [stuck, late],
               ["run 0 vector 6 power-up, 1 ns ramp", "run 1 vector 6 state (0,0)"])

    # write reset glitches just over and just under vlogic/2 at the crossing
    # vlogic/2 is 0.81 V and vdd/2 is 0.99 V, so only the new rule sees them.
    for name, peak in (("reset_over", 0.85), ("reset_under", 0.77)):
        write_case(name, [power_up(1.98, 1.62, peak, 0.4)],
                   ["run 0 vector 6 power-up, 1 ns ramp"])

    # garble one number
    folder = write_case("garbled", [power_up(1.8, 1.8, 0.5, 0.3)],
                        ["run 0 vector 6 power-up, 1 ns ramp"])
    path = os.path.join(folder, "startup0.dat")
    with open(path) as handle:
        lines = handle.readlines()
    fields = lines[5].split()
    fields[5] = fields[5].replace("e", "x", 1)
    lines[5] = " ".join(fields) + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    print("startup records written")


if __name__ == "__main__":
    main()

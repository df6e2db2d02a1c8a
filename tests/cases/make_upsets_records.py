#!/usr/bin/env python3
"""Write the synthetic upsets records that tests/test_measure_upsets.py reads."""

import os
import shutil
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
import upsets_pulses  # noqa: E402
from waves import expected_word  # noqa: E402

VDD = 1.8
EDGE = 0.1
LATCH = 0.3
OUTPUTS = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")
COLUMNS = ("vdd_src", "vlogic_src", "rst_n", "req", "ack", "xdut.eval") + OUTPUTS + ("alarm",)
WIDTH_PS = 150
NODE = "xdut.xand.line3"


def step(rise, fall, level=VDD):
    """Return the corners of a node that is high from rise to fall, in ns."""
    return [(rise, 0.0), (rise + EDGE, level), (fall, level), (fall + EDGE, 0.0)]


def high_rails(vector):
    word = dict(zip("sdp", expected_word(vector)))
    return [rail for rail in OUTPUTS if word[rail[0]] == (rail[2] == "t")]


class Record:
    """A whole upsets record built slot by slot from corners in ns and volts."""

    def __init__(self, cases):
        self.offsets = upsets_pulses.slot_offsets()
        self.cases = cases
        self.points = {name: [(0.0, 0.0)] for name in COLUMNS}
        self.points["vdd_src"] = [(0.0, VDD)]
        self.points["vlogic_src"] = [(0.0, VDD)]
        self.extra = []
        self.applied = []
        first = upsets_pulses.FIRST_NS
        self.points["rst_n"] += [(first - upsets_pulses.RESET_TO_RAILS_NS + LATCH - EDGE, 0.0),
                                 (first - upsets_pulses.RESET_TO_RAILS_NS + LATCH, VDD)]
        for index, case in enumerate([dict(kind="quiet", vector=0)] + cases):
            self.slot(index, case)

    def slot(self, index, case):
        offsets = self.offsets
        start = upsets_pulses.FIRST_NS + index * offsets["length"]
        req_rise, req_fall = start + offsets["req_rise"] + LATCH, start + offsets["req_fall"] + LATCH
        clean_rise, reset = start + offsets["clean_rise"] + LATCH, start + offsets["reset"] + LATCH
        clean_fall = start + offsets["clean_fall"] + LATCH
        kind = case["kind"]
        hang = kind == "hang"

        # handshake edges
        self.points["req"] += step(req_rise, req_fall) + step(clean_rise, clean_fall)
        self.points["rst_n"] += [(reset, VDD), (reset + EDGE, 0.0), (reset + upsets_pulses.RESET_LOW_NS, 0.0),
                                 (reset + upsets_pulses.RESET_LOW_NS + EDGE, VDD)]
        if hang:
            self.points["xdut.eval"] += step(req_rise + 0.5, reset + 0.5)
        else:
            self.points["xdut.eval"] += step(req_rise + 0.5, req_fall + 0.5) + step(clean_rise + 0.5, reset + 0.5)
            ack_rise = req_rise + 1.8
            clean_ack = clean_rise + 1.8
            self.points["ack"] += step(ack_rise, req_fall + 1.9) + step(clean_ack, reset + 0.6)

        # output rails
        pulse_start = req_rise + 1.3
        for rail in high_rails(case["vector"]):
            if hang:
                self.points[rail] += step(req_rise + 1.0, reset + 1.0)
            elif kind == "drop" and rail == high_rails(case["vector"])[0]:
                self.points[rail] += step(req_rise + 1.0, pulse_start + 0.1) + step(clean_rise + 1.0, reset + 1.0)
            else:
                self.points[rail] += step(req_rise + 1.0, req_fall + 1.2) + step(clean_rise + 1.0, reset + 1.0)
        if kind == "glitch":
            # A triangle to 1.2 V spends a quarter of its base above 0.9 V.
            low = [rail for rail in OUTPUTS if rail not in high_rails(case["vector"])][0]
            base = 4 * case["glitch_ps"] * 1e-3
            self.points[low] += [(pulse_start, 0.0), (pulse_start + base / 2, 1.2), (pulse_start + base, 0.0)]

        # alarm
        if "alarm_ns" in case:
            at = pulse_start + case["alarm_ns"] if case.get("after") != "clean" else clean_rise + 1.8 + case["alarm_ns"]
            self.points["alarm"] += step(at, reset + 0.2)
        if kind == "stuck":
            self.points["alarm"] += step(start - 0.5, reset + 0.2)

        # pulse corners
        if index:
            width = WIDTH_PS * 1e-3
            self.extra += [pulse_start, pulse_start + width / 5, pulse_start + width]
            self.applied.append((pulse_start, width))

    def write(self, folder):
        corners = set(self.extra)
        for points in self.points.values():
            corners.update(time for time, _ in points)
        stop = max(corners) + 1.0
        time = np.unique(np.round(sorted(corners | set(np.arange(0.0, stop, 2.0))), 6))
        with open(os.path.join(folder, "upsets.dat"), "w") as out:
            out.write(" time " + " ".join(f"v({name})" for name in COLUMNS) + "\n")
            columns = []
            for name in COLUMNS:
                points = sorted(self.points[name])
                columns.append(np.interp(time, [t for t, _ in points], [v for _, v in points]))
            for row, instant in enumerate(time):
                out.write(f" {instant * 1e-9:.15e} " + " ".join(f"{values[row]:.5g}" for values in columns) + "\n")

        # applied list as ngspice prints it
        with open(os.path.join(folder, "upsets_applied.txt"), "w") as out:
            out.write("                 Constant values\n" + "-" * 60 + "\n")
            out.write("Index   start           pulse_width     pulse_charge    peak            \n")
            out.write("-" * 60 + "\n")
            for index, (start, width) in enumerate(self.applied):
                out.write(f"{index}\t{start * 1e-9:.12e}\t{width * 1e-9:.12e}\t3.000000000000e-14\t"
                          f"{-2 * 3e-14 / (width * 1e-9):.12e}\t\n")


def write_case(name, cases):
    folder = os.path.join(HERE, f"upsets_{name}")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    pulses = [dict(kind="kept_line", vector=case["vector"], node=NODE, sign=-1, charge_fc=30.0,
                   width_ps=WIDTH_PS, phase=0.5) for case in cases]
    with open(os.path.join(folder, "upsets.spice"), "w") as out:
        upsets_pulses.write_stimulus(pulses, out)
    with open(os.path.join(folder, "upsets_listing.txt"), "w") as out:
        out.write("* expanded deck\n")
        out.write(f"m.xdut.xand.xl3.xmfoot {NODE} xdut.eval xdut.xand.xl3.foot 0 nshort l=1.5e-01\n")
        out.write(f"iu_0 0 {NODE} pwl(0 0 1n 0)\n")
    Record(cases).write(folder)
    print(f"make_upsets_records: {len(cases)} pulses -> {folder}")


def main():
    # quiet, caught at once, caught by the word check, late, missed, hang
    write_case("known", [
        dict(kind="quiet", vector=3),
        dict(kind="glitch", vector=3, glitch_ps=120, alarm_ns=0.3),
        dict(kind="drop", vector=5, alarm_ns=0.5, after="clean"),
        dict(kind="drop", vector=6, alarm_ns=0.8, after="clean"),
        dict(kind="glitch", vector=1, glitch_ps=200),
        dict(kind="hang", vector=2),
    ])

    # two caught glitches of unequal width, in both orders
    wide = dict(kind="glitch", vector=4, glitch_ps=250, alarm_ns=0.2)
    narrow = dict(kind="glitch", vector=7, glitch_ps=150, alarm_ns=0.2)
    write_case("narrow_first", [narrow, wide])
    write_case("narrow_last", [wide, narrow])

    # an alarm still high after the reset
    write_case("stuck", [dict(kind="glitch", vector=2, glitch_ps=150, alarm_ns=0.2),
                         dict(kind="stuck", vector=2)])

    # 42 changed pulses, 30 caught
    caught = dict(kind="drop", vector=6, alarm_ns=0.4, after="clean")
    missed = dict(kind="glitch", vector=3, glitch_ps=150)
    write_case("share", [caught] * 30 + [missed] * 12 + [dict(kind="quiet", vector=0)] * 2)


if __name__ == "__main__":
    main()

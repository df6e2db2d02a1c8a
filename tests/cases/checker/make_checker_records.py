#!/usr/bin/env python3
"""Write the synthetic checker records that tests/test_measure_checker.py reads."""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "..", "scripts"))
import measure_checker  # noqa: E402

VDD = 1.8
VLOGIC = 1.8
SLOT = 6.0
EDGE = 0.02
GLITCH_EDGE = 0.004
RAILS = measure_checker.RAILS
COLUMNS = ("vdd_src", "vlogic_src", "req", "ack", "rst_n") + RAILS + ("flag_n", "alarm")

# slot times in ns
REQ_RISE = 0.5
RAIL_RISE = 1.0
ACK_RISE = 2.0
REQ_FALL = 3.5
RAIL_FALL = 4.5
ACK_FALL = 5.0
RESET = 5.3


class Record:
    """A checker record built case by case from corners in ns and volts."""

    def __init__(self):
        self.cases = []
        self.points = {name: [(0.0, 0.0)] for name in COLUMNS}
        self.points["vdd_src"] = [(0.0, VDD)]
        self.points["vlogic_src"] = [(0.0, VLOGIC)]
        self.points["flag_n"] = [(0.0, VLOGIC)]
        self.points["rst_n"] = [(0.0, VLOGIC)]

    def add(self, name, corners):
        self.points[name] += corners

    def case(self, kind, word, rail=None, width=None, delay=None, depth=0.0, flagged=False,
             flag_back=None, alarm=False, end=False, note=None):
        """Add one handshake.

        width is the time in ps that the rail spends past vdd/2, and delay
        (lost only) is the time from its clean rise to the dip. depth is the
        level a dip reaches. flag_back, when given, raises flag_n that many ns
        after it fell.
        """
        start = len(self.cases) * SLOT
        fields = dict(word=word)
        if rail:
            fields["rail"] = rail
        if end:
            fields["end"] = 0.0
        if note:
            fields.update(note)
        self.cases.append((kind, start, fields))
        self.add("req", step(start + REQ_RISE, start + REQ_FALL, VLOGIC))
        self.add("ack", step(start + ACK_RISE, start + ACK_FALL, VDD))
        self.add("rst_n", [(start + RESET, VLOGIC), (start + RESET + EDGE, 0.0),
                           (start + RESET + 0.3, 0.0), (start + RESET + 0.3 + EDGE, VLOGIC)])
        valid = measure_checker.word_rails(word)
        for name in valid:
            if name == rail and kind != "pair":
                continue
            self.add(name, step(start + RAIL_RISE, start + RAIL_FALL, VDD))
        glitch_end = None
        if kind == "pair":
            cross = start + (REQ_FALL - 0.03 if end else 2.5)
            self.add(rail, glitch(cross, width * 1e-3, 0.0, VDD))
            glitch_end = cross + width * 1e-3
        elif kind in ("lost", "shallow"):
            rise = start + RAIL_RISE
            cross = rise + EDGE / 2 + delay * 1e-3
            self.add(rail, [(rise, 0.0), (rise + EDGE, VDD)] + glitch(cross, width * 1e-3, VDD, depth)
                     + [(start + RAIL_FALL, VDD), (start + RAIL_FALL + EDGE, 0.0)])
            glitch_end = cross + width * 1e-3
        if flagged:
            fall = glitch_end + 0.03 if glitch_end else start + 2.5
            rise = fall + flag_back if flag_back else start + ACK_FALL + 0.2
            self.add("flag_n", [(fall, VLOGIC), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, VLOGIC)])
            if alarm:
                self.add("alarm", step(fall + 0.1, start + RESET + 0.1, VLOGIC))

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        stop = len(self.cases) * SLOT
        grid = sorted({t for points in self.points.values() for t, _ in points} | {stop})
        columns = [np.array(grid) * 1e-9]
        for name in COLUMNS:
            times, values = zip(*sorted(self.points[name]))
            columns.append(np.interp(grid, times, values))
        with open(os.path.join(folder, "checker.dat"), "w") as handle:
            handle.write(" ".join(["time"] + [f"v({name})" for name in COLUMNS]) + "\n")
            for row in np.array(columns).T:
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        with open(os.path.join(folder, "cases.sp"), "w") as handle:
            handle.write("* synthetic checker cases\n")
            for index, (kind, start, fields) in enumerate(self.cases):
                text = ", ".join(f"{key} {value}" for key, value in fields.items())
                handle.write(f"* case {index} {kind} at {start:.1f} ns: {text}\n")


def step(rise, fall, level):
    """Return the corners of a node that is high from rise to fall, in ns."""
    return [(rise, 0.0), (rise + EDGE, level), (fall, level), (fall + EDGE, 0.0)]


def glitch(cross, width, level, peak):
    """Return the corners of a glitch from level to peak that spends width ns past vdd/2 from cross on."""
    share = (VDD / 2 - level) / (peak - level)
    return [(cross - share * GLITCH_EDGE, level), (cross + (1 - share) * GLITCH_EDGE, peak),
            (cross + width - (1 - share) * GLITCH_EDGE, peak), (cross + width + share * GLITCH_EDGE, level)]


def known():
    """Return a record with four errors and a known figure of each kind."""
    record = Record()
    record.case("clean", 0)
    record.case("clean", 5, flagged=True)
    record.case("pair", 6, "s_f", width=12, flagged=True)
    record.case("pair", 0, "d_t", width=30, flagged=True)
    record.case("pair", 4, "p_t", width=11)
    record.case("pair", 7, "s_f", width=8)
    record.case("lost", 2, "d_t", width=14, delay=400, flagged=True)
    record.case("lost", 2, "s_f", width=40, delay=400, flagged=True)
    for delay, flagged in ((20, False), (50, False), (80, False), (110, True), (140, True)):
        record.case("lost", 1, "p_t", width=40, delay=delay, flagged=flagged, note=dict(way="rail", width=0.04, sweep=True))
    record.case("shallow", 7, "s_t", width=31, delay=500, depth=0.8, flagged=True)
    record.case("pair", 0, "d_t", width=60, flagged=True, end=True)
    record.case("lost", 2, "d_t", width=50, delay=400, flagged=True, flag_back=0.3)
    return record


def ordered(narrow_first):
    """Return a record whose narrowest flagged glitches come first or last."""
    record = Record()
    record.case("clean", 3)
    pairs = [(15, "s_f", 6), (40, "d_f", 3)]
    losts = [(17, "d_t", 2), (45, "p_t", 5)]
    sweep = [(15, False), (60, True), (90, True)]
    if not narrow_first:
        pairs.reverse()
        losts.reverse()
        sweep.reverse()
    for width, rail, word in pairs:
        record.case("pair", word, rail, width=width, flagged=True)
    for width, rail, word in losts:
        record.case("lost", word, rail, width=width, delay=400, flagged=True)
    for delay, flagged in sweep:
        record.case("lost", 1, "p_t", width=40, delay=delay, flagged=flagged, note=dict(way="rail", width=0.04, sweep=True))
    return record


def unjudged():
    """Return a record whose only pair at 11 is too short to judge."""
    record = Record()
    record.case("clean", 3)
    record.case("pair", 7, "s_f", width=8)
    return record


def main():
    records = (("known", known()), ("narrow_first", ordered(True)), ("narrow_last", ordered(False)),
               ("unjudged", unjudged()))
    for name, record in records:
        print(f"make_checker_records: writing {name}")
        record.write(os.path.join(HERE, name))


if __name__ == "__main__":
    main()

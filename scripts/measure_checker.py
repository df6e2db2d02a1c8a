#!/usr/bin/env python3
"""Judge a checker deck from its record, or write the stimulus of the checker decks."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, crossings, read_wrdata, signal, supply_level  # noqa: E402

RAILS = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")
PAIRS = ("s", "d", "p")
DECKS = {"short": "benches/checker.sp", "sweep": "benches/checker_sweep.sp"}
RECORD = "checker.dat"
BEGIN = "* stimulus begin"
END = "* stimulus end"
KINDS = ("clean", "pair", "lost", "shallow")
MIN_WIDTH = 10e-12

# slot schedule in ns from the slot's start, at the latches' D inputs
FIRST = 3.0
SLOT = 5.0
HOLD = 200.0
REQ_RISE = 0.0
EVAL_RISE = 0.5
RAIL_RISE = 1.0
ORDER_STEP = 0.1
ACK_RISE = 1.9
REQ_FALL = 2.2
RAIL_FALL = 3.5
ACK_FALL = 4.0
RESET_LOW = 4.1
RESET_HIGH = 4.6
LATCH_EDGE = 0.05

# stimulus edges in ns
TERM_EDGE = 0.04
EVAL_EDGE = 0.03
DIP_EDGE = 0.02
SHALLOW_EDGE = 0.15
SHALLOW_HOLD = 0.05
RESTORE = 0.15
GLITCH_AT = 1.5
LOST_AT = 0.6

# rise-node probe in ns, and its rail level as a fraction of vdd
PROBE_PRECHARGE = 2.6
PROBE_RISES = {"t": 3.0, "f": 6.0}
PROBE_HOLD = 2.0
PROBE_EDGE = 0.05
PROBE_LEVEL = 0.55

# the sweep's glitch table
PAIR_WIDTHS = (0.03, 0.04, 0.045, 0.05, 0.055, 0.06, 0.065, 0.07, 0.08, 0.1, 0.15, 0.2)
PAIR_GAPS = (0.07, 0.1, 0.2)
LOST_WIDTHS = (0.015, 0.0175, 0.02, 0.0225, 0.025, 0.0275, 0.03, 0.04, 0.06, 0.1, 0.2)
COLUMN_WIDTHS = (0.07, 0.08, 0.09, 0.1, 0.11, 0.12, 0.14, 0.2, 0.3)
SHALLOW_LEVELS = (0.7, 0.72, 0.74, 0.76, 0.78, 0.8, 0.85, 0.9)
BLIND_OFFSETS = {"rail": (-0.05, -0.04, -0.03, -0.02, -0.01, 0.0, 0.01, 0.02, 0.04, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.4),
                 "column": (0.0, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.4)}
BLIND_WIDTHS = {"rail": (0.025, 0.03), "column": (0.1, 0.14)}
END_OFFSETS = (-0.05, 0.05, 0.15, 0.25, 0.35)
END_GAP = 0.1
END_WIDTH = 0.03
END_PAIR_WIDTH = 0.06
STAY_OFFSETS = (0.0, 0.2)

# the short deck's glitches, one or two of each kind near 10 ps past vdd/2
SHORT_PAIR_WIDTHS = (0.05, 0.08, 0.15)
SHORT_LOST_WIDTHS = (0.0225, 0.025, 0.035)
SHORT_SHALLOW_LEVELS = (0.78, 0.85)
SHORT_END_OFFSET = 0.2

# The lift device passes vdd/2 at ss_cold only for pulses of 0.15 ns or more,
# and the dip device at fs_hot only for pulses of 0.04 ns or more.
SHORT_END_PAIR_WIDTH = 0.15
SHORT_END_LOST_WIDTH = 0.045


def word_rails(word):
    """Return the valid rail of each pair for a word of (s, d, p) bits, s first."""
    return [f"{pair}_{'t' if word >> (2 - index) & 1 else 'f'}" for index, pair in enumerate(PAIRS)]


def partner(rail):
    return rail[0] + ("_f" if rail.endswith("_t") else "_t")


def sweep_cases():
    """Return the whole glitch table, one handshake a case."""
    cases = [dict(kind="clean", word=word, order="forward") for word in range(8)]
    cases += [dict(kind="clean", word=word, order="reverse") for word in (2, 5)]
    cases.append(dict(kind="clean", word=5, order="forward", hold=True))

    # pair at 11, a wrong rail lifted, or its column discharged and precharged again
    for width in PAIR_WIDTHS:
        cases.append(dict(kind="pair", word=6, rail="s_f", way="rail", width=width))
    for gap in PAIR_GAPS:
        cases.append(dict(kind="pair", word=6, rail="s_f", way="column", gap=gap))
    for pair, word in (("d", 3), ("p", 4)):
        valid = word_rails(word)[PAIRS.index(pair)]
        for width in PAIR_WIDTHS[3:9:2]:
            cases.append(dict(kind="pair", word=word, rail=partner(valid), way="rail", width=width))

    # a valid rail lost well after its rise
    for width in LOST_WIDTHS:
        cases.append(dict(kind="lost", word=2, rail="d_t", way="rail", delay=LOST_AT, width=width))
    for width in COLUMN_WIDTHS:
        cases.append(dict(kind="lost", word=2, rail="s_f", way="column", delay=LOST_AT, width=width))
    for rail in ("p_t", "d_f"):
        for width in LOST_WIDTHS[1:4]:
            cases.append(dict(kind="lost", word=5, rail=rail, way="rail", delay=LOST_AT, width=width))

    # a valid rail that dips only just past vdd/2
    for level in SHALLOW_LEVELS:
        cases.append(dict(kind="shallow", word=7, rail="s_t", way="rail", delay=LOST_AT, level=level))

    # glitches that end around req fall, judged at the alarm
    for offset in END_OFFSETS:
        cases.append(dict(kind="pair", word=0, rail="d_t", way="rail", width=END_PAIR_WIDTH, end=offset))
    for offset in END_OFFSETS[2:4]:
        cases.append(dict(kind="pair", word=0, rail="d_t", way="column", gap=END_GAP, end=offset))
    for offset in END_OFFSETS:
        cases.append(dict(kind="lost", word=0, rail="p_f", way="rail", width=END_WIDTH, end=offset))
    for offset in STAY_OFFSETS:
        cases.append(dict(kind="lost", word=4, rail="s_t", way="column", end=offset, stay=True))

    # a valid rail lost early, into the blind interval
    for way, widths in BLIND_WIDTHS.items():
        for width in widths:
            for offset in BLIND_OFFSETS[way]:
                cases.append(dict(kind="lost", word=1, rail="p_t", way=way, delay=offset, width=width,
                                  sweep=True))
    return cases


def short_cases():
    """Return the short deck, the clean words and the shortest glitch of each kind."""
    cases = [dict(kind="clean", word=2, order="forward"), dict(kind="clean", word=5, order="reverse", hold=True)]
    cases.append(dict(kind="pair", word=0, rail="d_t", way="rail", width=SHORT_END_PAIR_WIDTH, end=SHORT_END_OFFSET))
    cases.append(dict(kind="lost", word=0, rail="p_f", way="rail", width=SHORT_END_LOST_WIDTH, end=SHORT_END_OFFSET))
    for width in SHORT_PAIR_WIDTHS:
        cases.append(dict(kind="pair", word=6, rail="s_f", way="rail", width=width))
    for width in SHORT_LOST_WIDTHS:
        cases.append(dict(kind="lost", word=2, rail="d_t", way="rail", delay=LOST_AT, width=width))
    for level in SHORT_SHALLOW_LEVELS:
        cases.append(dict(kind="shallow", word=7, rail="s_t", way="rail", delay=LOST_AT, level=level))
    return cases


def build_cases(deck):
    return sweep_cases() if deck == "sweep" else short_cases()


def group(case):
    """Return the name of the glitch group that a case belongs to."""
    name = case["kind"]
    if "end" in case:
        name += " ending at req fall"
    if case.get("sweep"):
        name += f" blind sweep by {case['way']}"
    return name


def pulse(begin, width, edge, level=1.0):
    """Return the corners of a pulse from 0 to level and back, width at level."""
    return [(begin, 0.0), (begin + edge, level), (begin + edge + width, level), (begin + 2 * edge + width, 0.0)]


def term_pulse(begin, length, low=0.0, high=1.0):
    """Return a term pulse that starts falling length ns after it starts rising.

    A pulse shorter than its edge only reaches part of the way, as a short
    glitch on a real term would.
    """
    if length >= TERM_EDGE:
        return [(begin, low), (begin + TERM_EDGE, high), (begin + length, high), (begin + length + TERM_EDGE, low)]
    peak = low + (high - low) * length / TERM_EDGE
    return [(begin, low), (begin + length, peak), (begin + 2 * length, low)]


def slot_points(case, start):
    """Return the PWL corners (ns, fraction of the supply) of every rail source in one slot."""
    hold = HOLD if case.get("hold") else 0.0
    fall = start + RAIL_FALL + hold
    valid = word_rails(case["word"])
    order = valid if case.get("order", "forward") == "forward" else valid[::-1]
    rises = {rail: start + RAIL_RISE + ORDER_STEP * order.index(rail) for rail in valid}
    term = {rail: [] for rail in RAILS}
    evaluate = {rail: [(start + EVAL_RISE, 0.0), (start + EVAL_RISE + EVAL_EDGE, 1.0)] for rail in RAILS}
    dip = {rail: [] for rail in RAILS}
    lift = {rail: [] for rail in RAILS}
    evaluate_fall = {rail: fall for rail in RAILS}
    term_fall = {rail: fall for rail in RAILS}
    term_glitch = {rail: [] for rail in RAILS}
    kind, rail = case["kind"], case.get("rail")

    # place the glitch on its rail
    if kind == "pair" and case["way"] == "rail":
        if "end" in case:
            begin = start + REQ_FALL + case["end"] - case["width"] - 2 * DIP_EDGE
        else:
            begin = start + GLITCH_AT
        lift[rail] = pulse(begin, case["width"], DIP_EDGE)
    elif kind == "pair":
        begin = start + (REQ_FALL + case["end"] - case["gap"] if "end" in case else GLITCH_AT)
        term_glitch[rail] = term_pulse(begin, case["gap"])
        restore = begin + case["gap"]
        evaluate[rail] += [(restore, 1.0), (restore + EVAL_EDGE, 0.0), (restore + RESTORE, 0.0),
                           (restore + RESTORE + EVAL_EDGE, 1.0)]
    elif kind == "lost" and case.get("stay"):
        begin = start + REQ_FALL + case["end"]
        term_fall[rail] = begin
        evaluate_fall[rail] = begin
    elif kind == "lost" and case["way"] == "column":
        begin = rises[rail] + TERM_EDGE + case["delay"]
        term_glitch[rail] = [(begin, 1.0), (begin + TERM_EDGE, 0.0), (begin + TERM_EDGE + case["width"], 0.0),
                             (begin + 2 * TERM_EDGE + case["width"], 1.0)]
        evaluate[rail] += [(begin, 1.0), (begin + EVAL_EDGE, 0.0), (begin + TERM_EDGE + case["width"], 0.0),
                           (begin + TERM_EDGE + case["width"] + EVAL_EDGE, 1.0)]
    elif kind == "lost":
        if "end" in case:
            begin = start + REQ_FALL + case["end"] - case["width"] - 2 * DIP_EDGE
        else:
            begin = rises[rail] + TERM_EDGE + case["delay"]
        dip[rail] = pulse(begin, case["width"], DIP_EDGE)
    elif kind == "shallow":
        dip[rail] = pulse(rises[rail] + TERM_EDGE + case["delay"], SHALLOW_HOLD, SHALLOW_EDGE, case["level"])

    # add each column's term and eval around the glitch
    for name in RAILS:
        if name in valid:
            term[name] = [(rises[name], 0.0), (rises[name] + TERM_EDGE, 1.0)] + term_glitch[name]
            term[name] += [(term_fall[name], 1.0), (term_fall[name] + TERM_EDGE, 0.0)]
        else:
            term[name] = term_glitch[name]
        evaluate[name] += [(evaluate_fall[name], 1.0), (evaluate_fall[name] + EVAL_EDGE, 0.0)]
    return term, evaluate, dip, lift


def schedule(cases):
    """Return each case with its slot start (ns), and the end of the run."""
    slots, start = [], FIRST
    for case in cases:
        slots.append((case, start))
        start += SLOT + (HOLD if case.get("hold") else 0.0)
    return slots, start


def pwl(name, node, corners, scale):
    """Return a PWL source, its levels in units of the parameter scale."""
    if not corners or corners[0][0] > 0:
        corners = [(0.0, corners[0][1] if corners else 0.0)] + corners
    kept = [corners[0]]
    for time, level in corners[1:]:
        if time < kept[-1][0]:
            raise MeasureError(f"source {name}: corner at {time:.4f} ns comes before {kept[-1][0]:.4f} ns")
        if time == kept[-1][0] and level == kept[-1][1]:
            continue
        kept.append((max(time, kept[-1][0] + 1e-4), level))
    items = []
    for time, level in kept:
        if level == 0:
            value = "0"
        elif level == 1:
            value = "{%s}" % scale
        else:
            value = "{%g*%s}" % (level, scale)
        items.append(f"{time:.4f}n {value}")
    lines, line = [], f"V{name} {node} 0 pwl({items[0]}"
    for item in items[1:]:
        if len(line) + len(item) > 95:
            lines.append(line)
            line = "+"
        line += " " + item
    lines.append(line + ")")
    return "\n".join(lines)


def probe_points():
    """Return the corners of the rise-node probe's quiet, quiet_b and two rails."""
    quiet = [(PROBE_PRECHARGE, 1.0), (PROBE_PRECHARGE + LATCH_EDGE, 0.0)]
    quiet_b = [(PROBE_PRECHARGE, 0.0), (PROBE_PRECHARGE + LATCH_EDGE, 1.0)]
    rails = {}
    for side, rise in PROBE_RISES.items():
        rails[side] = pulse(rise, PROBE_HOLD, PROBE_EDGE, PROBE_LEVEL)
    return [(0.0, 1.0)] + quiet, [(0.0, 0.0)] + quiet_b, rails


def stimulus(deck):
    """Return the stimulus block of one deck."""
    cases = build_cases(deck)
    slots, stop = schedule(cases)
    sources = {f"term_{rail}": [] for rail in RAILS}
    sources.update({f"eval_{rail}": [] for rail in RAILS})
    sources.update({f"dip_{rail}": [] for rail in RAILS})
    lifts = {rail: [] for rail in RAILS}
    req, ack, reset = [], [], [(2.0, 0.0), (2.0 + LATCH_EDGE, 1.0)]
    lines = [BEGIN, f"* Written by python3 scripts/measure_checker.py --write-stimulus {deck}."]
    for index, (case, start) in enumerate(slots):
        hold = HOLD if case.get("hold") else 0.0
        fields = [f"{key} {value}" for key, value in case.items() if key != "kind"]
        lines.append(f"* case {index} {case['kind']} at {start:.1f} ns: {', '.join(fields)}")
        term, evaluate, dip, lift = slot_points(case, start)
        for rail in RAILS:
            lifts[rail] += lift[rail]
            sources[f"term_{rail}"] += term[rail]
            sources[f"eval_{rail}"] += evaluate[rail]
            sources[f"dip_{rail}"] += dip[rail]
        req += [(start + REQ_RISE, 0.0), (start + REQ_RISE + LATCH_EDGE, 1.0),
                (start + REQ_FALL + hold, 1.0), (start + REQ_FALL + hold + LATCH_EDGE, 0.0)]
        ack += [(start + ACK_RISE, 1.0), (start + ACK_RISE + LATCH_EDGE, 0.0),
                (start + ACK_FALL + hold, 0.0), (start + ACK_FALL + hold + LATCH_EDGE, 1.0)]
        reset += [(start + RESET_LOW + hold, 1.0), (start + RESET_LOW + hold + LATCH_EDGE, 0.0),
                  (start + RESET_HIGH + hold, 0.0), (start + RESET_HIGH + hold + LATCH_EDGE, 1.0)]
    lines.append(pwl("dreq", "vdreq", req, "vlogic"))
    lines.append(pwl("drst_n", "vdrst_n", reset, "vlogic"))
    lines.append(pwl("dack", "ack_in", [(0.0, 1.0)] + ack, "vdd"))
    for name, corners in sources.items():
        lines.append(pwl(name, name, corners, "vdd"))
    for rail, corners in lifts.items():
        lines.append(pwl(f"lift_b_{rail}", f"lift_b_{rail}", [(time, 1.0 - level) for time, level in corners]
                         or [(0.0, 1.0)], "vdd"))
    if deck == "sweep":
        _, quiet_b, rails = probe_points()
        lines.append(f"* probe level {PROBE_LEVEL}, rail t at {PROBE_RISES['t']} ns, rail f at "
                     f"{PROBE_RISES['f']} ns")
        lines.append(pwl("probe_quiet_b", "probe_quiet_b", quiet_b, "vdd"))
        for side, corners in rails.items():
            lines.append(pwl(f"probe_rail_{side}", f"probe_rail_{side}", corners, "vdd"))
    lines.append(f".tran 10p {stop:.1f}n 0 1n uic")
    lines.append(END)
    return "\n".join(lines) + "\n"


def write_stimulus(deck):
    """Replace the stimulus block of one deck."""
    path = DECKS[deck]
    with open(path) as handle:
        text = handle.read()
    head, found, rest = text.partition(BEGIN + "\n")
    if not found:
        raise MeasureError(f"{path}: no '{BEGIN}' line")
    _, found, tail = rest.partition(END + "\n")
    if not found:
        raise MeasureError(f"{path}: no '{END}' line")
    block = stimulus(deck)
    with open(path, "w") as handle:
        handle.write(head + block + tail)


def parse_value(text):
    """Return a case field's value from its text in the deck."""
    if text in ("True", "None"):
        return text == "True" or None
    try:
        return int(text)
    except ValueError:
        pass
    try:
        return float(text)
    except ValueError:
        return text


def read_cases(path):
    """Return the case table from the case lines of a deck's stimulus block."""
    cases = []
    try:
        with open(path) as handle:
            for line in handle:
                if not line.startswith("* case "):
                    continue
                head, _, fields = line[len("* case "):].strip().partition(": ")
                words = head.split()
                if len(words) != 5 or words[2] != "at" or words[4] != "ns" or not fields:
                    raise MeasureError(f"{path}: garbled case line: {line.strip()}")
                if int(words[0]) != len(cases):
                    raise MeasureError(f"{path}: case {words[0]} out of order")
                case = dict(kind=words[1])
                for field in fields.split(", "):
                    key, _, value = field.partition(" ")
                    case[key] = parse_value(value)
                if case["kind"] not in KINDS or "word" not in case:
                    raise MeasureError(f"{path}: garbled case line: {line.strip()}")
                if case["kind"] != "clean" and case.get("rail") not in RAILS:
                    raise MeasureError(f"{path}: case {words[0]} names no rail")
                cases.append(case)
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: garbled case line: {error}") from error
    if not cases:
        raise MeasureError(f"{path}: no case lines")
    return cases


def read_probe(path):
    """Return the probe's level and rise times (ns) from the deck, or None without a probe."""
    try:
        with open(path) as handle:
            for line in handle:
                if line.startswith("* probe level "):
                    words = line.split()
                    return float(words[3].rstrip(",")), {"t": float(words[7]), "f": float(words[12])}
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    except (IndexError, ValueError) as error:
        raise MeasureError(f"{path}: garbled probe line: {error}") from error
    return None


def edges(time, values, level, start, stop):
    """Return the rises and falls through level inside [start, stop)."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    return rises[(rises >= start) & (rises < stop)], falls[(falls >= start) & (falls < stop)]


def excursions(time, values, level, start, stop, clean_high_from):
    """Return (begin, end) of each stretch that a rail spends past level away from its clean value.

    The rail's clean value is low, or high from clean_high_from on when that
    is not None. Each stretch is clipped to [start, stop].
    """
    rises, falls = edges(time, values, level, start, stop)
    if clean_high_from is None:
        away = values[np.searchsorted(time, start)] >= level
        marks = [(float(t), True) for t in rises] + [(float(t), False) for t in falls]
    else:
        away = False
        marks = ([(float(t), True) for t in falls if t > clean_high_from]
                 + [(float(t), False) for t in rises if t > clean_high_from])
    found, begin = [], start if away else None
    for instant, leaving in sorted(marks):
        if leaving and begin is None:
            begin = instant
        elif not leaving and begin is not None:
            found.append((begin, instant))
            begin = None
    if begin is not None:
        found.append((begin, stop))
    return found


def handshakes(time, waves, vdd, vlogic, count):
    """Return the req and ack edges of each handshake."""
    req = signal(waves, "v(req)")
    ack = signal(waves, "v(ack)")
    req_rises = crossings(time, req, vlogic / 2, True)
    if len(req_rises) != count:
        raise MeasureError(f"req rose {len(req_rises)} times for {count} cases")
    found = []
    for index, rise in enumerate(req_rises):
        stop = req_rises[index + 1] if index + 1 < count else time[-1]
        _, req_falls = edges(time, req, vlogic / 2, rise, stop)
        ack_rises, ack_falls = edges(time, ack, vdd / 2, rise, stop)
        if not (len(req_falls) and len(ack_rises) and len(ack_falls)):
            raise MeasureError(f"case {index}: req fall, ack rise or ack fall missing")
        found.append(dict(req_rise=float(rise), req_fall=float(req_falls[0]), ack_rise=float(ack_rises[0]),
                          ack_fall=float(ack_falls[0]), stop=float(stop)))
    return found


def judge_case(index, case, edge, time, waves, vdd, vlogic):
    """Return the glitch width, delay and depth of one case, and whether it flagged."""
    start, stop = edge["req_rise"], edge["req_fall"]
    valid = word_rails(case["word"])
    target = case.get("rail")
    row = dict(index=index, case=case, width=0.0, delay=None, depth=None, errors=[])
    for rail in RAILS:
        values = signal(waves, f"v({rail})")
        clean_high_from = None
        if rail in valid:
            rises, _ = edges(time, values, vdd / 2, start, stop)
            if not len(rises):
                if rail == target and case.get("stay"):
                    continue
                raise MeasureError(f"case {index}: valid rail {rail} did not rise while req was high")
            clean_high_from = float(rises[0])
        stretches = excursions(time, values, vdd / 2, start, stop, clean_high_from)
        if rail != target:
            if stretches:
                raise MeasureError(f"case {index}: {rail} left its clean value, but the case glitches "
                                   f"{target or 'no rail'}")
            continue
        if len(stretches) > 1:
            raise MeasureError(f"case {index}: {rail} left its clean value {len(stretches)} times")
        if stretches:
            begin, end = stretches[0]
            row["width"] = end - begin
            if clean_high_from is not None:
                row["delay"] = begin - clean_high_from
        inside = (time >= start) & (time <= stop)
        if clean_high_from is None:
            row["depth"] = float(np.max(values[inside]))
        else:
            settled = np.nonzero(inside & (time > clean_high_from) & (values > 0.9 * vdd))[0]
            if len(settled):
                row["depth"] = float(np.min(values[settled[0]:np.searchsorted(time, stop)]))

    # judge flag_n and the alarm
    flag_n = signal(waves, "v(flag_n)")
    alarm = signal(waves, "v(alarm)")
    window = (time >= edge["req_rise"]) & (time <= edge["ack_fall"])
    row["flagged"] = bool(np.min(flag_n[window]) < vlogic / 2)
    if flag_n[np.searchsorted(time, edge["req_rise"])] < vlogic / 2:
        row["errors"].append("flag_n was still low at req rise")
    if alarm[np.searchsorted(time, edge["req_rise"])] > vlogic / 2:
        row["errors"].append("the alarm was still high at req rise")
    if row["flagged"]:
        fall = crossings(time, flag_n, vlogic / 2, False)
        fall = fall[(fall >= edge["req_rise"]) & (fall <= edge["ack_fall"])]
        first = float(fall[0]) if len(fall) else edge["req_rise"]
        rises, _ = edges(time, flag_n, vlogic / 2, first, edge["ack_fall"])
        if len(rises):
            row["errors"].append(f"flag_n rose again {(edge['ack_fall'] - rises[0]) * 1e12:.0f} ps "
                                 "before ack fell")
    row["alarm"] = bool(np.max(alarm[(time >= edge["req_rise"]) & (time <= edge["stop"])]) > vlogic / 2)
    return row


def rise_node(time, waves, vdd, level, rises):
    """Return the time (s) from each probe rail's vdd/2 crossing to its rise node at the reader's threshold."""
    threshold = signal(waves, "v(probe_threshold)")
    found = {}
    for side, rise in rises.items():
        rail = signal(waves, f"v(probe_rail_{side})")
        node = signal(waves, f"v(xprobe.rose_{side})")
        begin = rise * 1e-9
        window = begin + PROBE_HOLD * 1e-9
        cross, _ = edges(time, rail, vdd / 2, begin, window)
        if not len(cross):
            raise MeasureError(f"probe rail {side} did not pass vdd/2")
        inside = (time >= cross[0]) & (time <= window)
        below = np.nonzero(inside & (node < threshold))[0]
        found[side] = float(time[below[0]] - cross[0]) if len(below) else None
    return found


def measure(waves, cases, probe=None):
    """Return the rows of every case, the figures, the faults that count as errors and the sweep's notes."""
    time = signal(waves, "time")
    vdd = supply_level(waves)
    vlogic = supply_level(waves, "v(vlogic_src)")
    edge_list = handshakes(time, waves, vdd, vlogic, len(cases))
    rows = [judge_case(index, case, edge, time, waves, vdd, vlogic)
            for index, (case, edge) in enumerate(zip(cases, edge_list))]
    faults, notes = [], []

    # count the errors of the table
    for row in rows:
        case = row["case"]
        if case["kind"] == "clean":
            if row["flagged"] or row["alarm"]:
                row["errors"].append("a clean handshake raised the flag or the alarm")
            continue
        if row["width"] < MIN_WIDTH:
            continue
        if case.get("sweep"):
            row["blind"] = not row["flagged"]
            continue
        if "end" in case and not row["alarm"]:
            row["errors"].append("the alarm did not rise")
        if not row["flagged"]:
            row["errors"].append("not flagged")

    # require a judged glitch in every group
    for name in dict.fromkeys(group(row["case"]) for row in rows if row["case"]["kind"] != "clean"):
        if not any(group(row["case"]) == name and row["width"] >= MIN_WIDTH for row in rows):
            faults.append(f"no {name} glitch spent 10 ps past vdd/2, so the group was not judged")

    figures = {}
    for kind in ("pair", "lost", "shallow"):
        widths = [row["width"] for row in rows if row["case"]["kind"] == kind and row["flagged"]
                  and row["width"] >= MIN_WIDTH and not row["case"].get("sweep")]
        if widths:
            figures[f"narrowest_{kind}_ps"] = min(widths) * 1e12

    # find the blind interval from the delay sweep
    sweep = [row for row in rows if row["case"].get("sweep") and row["width"] >= MIN_WIDTH]

    # A series of dips of one stimulus width bounds the interval only if a
    # later dip of it flags, so the figure of an unbounded series is a lower
    # bound and counts as a figure that could not be taken.
    if any(row["case"].get("sweep") for row in rows):
        for way in ("rail", "column"):
            missed = []
            for width in sorted({row["case"]["width"] for row in sweep if row["case"]["way"] == way}):
                dips = sorted((row for row in sweep if row["case"]["way"] == way and row["case"]["width"] == width),
                              key=lambda row: row["delay"])
                missed += [row["delay"] for row in dips if row["blind"]]
                if dips[0]["delay"] > 20e-12:
                    notes.append(f"the {way} sweep's dips of width {width:g} ns start "
                                 f"{dips[0]['delay'] * 1e12:.1f} ps after the rise at the earliest")
                if dips[-1]["blind"]:
                    faults.append(f"the {way} sweep's dips of width {width:g} ns are missed up to their latest, "
                                  f"{dips[-1]['delay'] * 1e12:.1f} ps after the rise, so the sweep does not "
                                  "bound the blind interval")
            if any(row["case"]["way"] == way for row in sweep):
                figures[f"blind_{way}_ps"] = max(missed, default=0.0) * 1e12
        ways = [figures[name] for name in ("blind_rail_ps", "blind_column_ps") if name in figures]
        if ways:
            figures["blind_ps"] = max(ways)
        else:
            faults.append("no dip of the delay sweep spent 10 ps past vdd/2")

    # time the rise node
    if probe is not None:
        level, rises = probe
        found = rise_node(time, waves, vdd, level, rises)
        for side, value in found.items():
            if value is None:
                faults.append(f"rose_{side} did not pass its reader's threshold with its rail at "
                              f"{level:g} vdd for {PROBE_HOLD:g} ns")
            else:
                figures[f"rise_node_{side}_ps"] = value * 1e12
        if all(value is not None for value in found.values()):
            figures["rise_node_ps"] = max(found.values()) * 1e12

    figures = dict(errors=sum(len(row["errors"]) for row in rows) + len(faults), **figures)
    return rows, figures, faults, notes


def describe(row):
    """Return one line on one case."""
    case = row["case"]
    text = f"case {row['index']} {case['kind']}"
    if case.get("rail"):
        text += f" {case['rail']}"
    if case.get("way"):
        text += f" by {case['way']}"
    if row["width"] > 0:
        text += f" {row['width'] * 1e12:.1f} ps past vdd/2"
    elif row["depth"] is not None:
        text += f" reaching {row['depth']:.3f} V"
    if row["delay"] is not None:
        text += f" {row['delay'] * 1e12:.1f} ps after its rise"
    if case["kind"] != "clean" and row["width"] < MIN_WIDTH:
        text += ", too short to judge"
    text += ", flagged" if row["flagged"] else ", not flagged"
    if "end" in case:
        text += ", alarm up" if row["alarm"] else ", alarm down"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", default=DECKS["short"], help="the deck whose case lines name the cases")
    parser.add_argument("--write-stimulus", choices=sorted(DECKS), nargs="*",
                        help="rewrite the stimulus block of these decks and stop")
    args = parser.parse_args(argv)
    if args.write_stimulus is not None:
        for deck in args.write_stimulus or sorted(DECKS):
            write_stimulus(deck)
            print(f"measure_checker: wrote {len(build_cases(deck))} cases into {DECKS[deck]}")
        return 0
    try:
        cases = read_cases(args.deck)
        rows, figures, faults, notes = measure(read_wrdata(os.path.join(args.dir, RECORD)), cases,
                                        read_probe(args.deck))
    except MeasureError as error:
        print(f"measure_checker: {error}", file=sys.stderr)
        return 1
    for row in rows:
        line = describe(row)
        if row["errors"]:
            print(f"miss: {line}: {'; '.join(row['errors'])}")
        elif row.get("blind"):
            print(f"blind: {line}")
        else:
            print(line)
    for note in notes:
        print(f"blind: {note}")
    for fault in faults:
        print(f"miss: {fault}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

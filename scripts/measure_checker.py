#!/usr/bin/env python3
"""Judge the checker bench from its record, or write the bench's stimulus."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, crossings, read_wrdata, signal, supply_level  # noqa: E402

RAILS = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")
PAIRS = ("s", "d", "p")
DECK = "benches/checker.sp"
RECORD = "checker.dat"
BEGIN = "* stimulus begin"
END = "* stimulus end"
MIN_WIDTH = 10e-12

# slot schedule in ns from the slot's start, at the latches' D inputs
FIRST = 3.0
SLOT = 5.0
HOLD = 200.0
REQ_RISE = 0.0
RAIL_RISE = 1.0
ACK_RISE = 1.9
REQ_FALL = 2.2
RAIL_FALL = 3.5
ACK_FALL = 4.0
RESET_LOW = 4.1
RESET_HIGH = 4.6
LATCH_EDGE = 0.05

# column edges in ns
# A column falls through one pulldown in about 60 ps at tt, and no upset
# moves it faster, so a glitch ramps over 50 ps each way.
RISE_EDGE = 0.06
FALL_EDGE = 0.1
GLITCH_EDGE = 0.05
SHALLOW_EDGE = 0.15
SHALLOW_HOLD = 0.05
GLITCH_AT = 1.5
LOST_AT = 0.6

PAIR_WIDTHS = tuple(round(0.0125 + 0.0025 * step, 4) for step in range(22)) + (0.08, 0.1, 0.2)
SHORT_WIDTHS = (0.015, 0.03, 0.06, 0.2)
LOST_WIDTHS = tuple(round(0.002 * step, 4) for step in range(16)) + (0.04, 0.06, 0.1, 0.2)
SHORT_LOST_WIDTHS = (0.006, 0.012, 0.03, 0.2)
BLIND_DELAYS = (0.0, 0.03, 0.06, 0.09, 0.12, 0.15, 0.18, 0.21, 0.25, 0.3, 0.4)
BLIND_WIDTH = 0.05
SHALLOW_LEVELS = (0.56, 0.58, 0.60, 0.61, 0.62, 0.63, 0.64, 0.66, 0.68, 0.70, 0.72, 0.74)
END_OFFSETS = (0.1, 0.2, 0.3, 0.4, 0.5)
END_WIDTH = 0.05
STAY_OFFSETS = (-0.1, 0.1, 0.3)


def word_rails(word):
    """Return the valid rail of each pair for a word of (s, d, p) bits, s first."""
    return [f"{pair}_{'t' if word >> (2 - index) & 1 else 'f'}" for index, pair in enumerate(PAIRS)]


def partner(rail):
    return rail[0] + ("_f" if rail.endswith("_t") else "_t")


def build_cases():
    """Return the case table, one handshake a case."""
    cases = [dict(kind="clean", word=word) for word in range(8)]
    cases.append(dict(kind="clean", word=5, hold=True))

    # pair at 11, a wrong rail up while its partner is valid
    for width in PAIR_WIDTHS:
        cases.append(dict(kind="pair", word=6, rail="s_f", width=width))
    for pair, word in (("d", 3), ("p", 4)):
        valid = word_rails(word)[PAIRS.index(pair)]
        for width in SHORT_WIDTHS:
            cases.append(dict(kind="pair", word=word, rail=partner(valid), width=width))

    # a valid rail lost well after its rise
    for width in LOST_WIDTHS:
        cases.append(dict(kind="lost", word=2, rail="d_t", delay=LOST_AT, width=width))
    for rail, word in (("s_f", 2), ("p_t", 5)):
        for width in SHORT_LOST_WIDTHS:
            cases.append(dict(kind="lost", word=word, rail=rail, delay=LOST_AT, width=width))

    # a valid rail lost early, into the blind interval
    for delay in BLIND_DELAYS:
        cases.append(dict(kind="lost", word=1, rail="p_t", delay=delay, width=BLIND_WIDTH, sweep=True))

    # a valid rail that dips only just past vdd/2
    for level in SHALLOW_LEVELS:
        cases.append(dict(kind="shallow", word=7, rail="s_t", level=level))

    # glitches that end around req fall, judged at the alarm
    for offset in END_OFFSETS:
        cases.append(dict(kind="pair", word=0, rail="d_t", width=END_WIDTH, end=offset))
    for offset in END_OFFSETS:
        cases.append(dict(kind="lost", word=0, rail="p_f", width=END_WIDTH, end=offset))
    for offset in STAY_OFFSETS:
        cases.append(dict(kind="lost", word=4, rail="s_t", width=None, end=offset))
    return cases


def glitch_shape(begin, width, high, low, edge):
    """Return the corners of a column glitch from level high to low and back."""
    return [(begin, high), (begin + edge, low), (begin + edge + width, low),
            (begin + 2 * edge + width, high)]


def column_points(case, start):
    """Return the PWL corners (ns, fraction of vdd) of the six columns in one slot."""
    hold = HOLD if case.get("hold") else 0.0
    points = {rail: [] for rail in RAILS}
    for rail in word_rails(case["word"]):
        points[rail] += [(start + RAIL_RISE, 1.0), (start + RAIL_RISE + RISE_EDGE, 0.0),
                         (start + RAIL_FALL + hold, 0.0), (start + RAIL_FALL + hold + FALL_EDGE, 1.0)]
    kind = case["kind"]
    if kind == "clean":
        return points

    # shape the glitch on the target column
    # A column is high while its rail is low, so a pair glitch pulls the wrong
    # rail's column down and a dip pushes the valid rail's column up.
    rail = case["rail"]
    high, low = (1.0, 0.0) if kind == "pair" else (0.0, 1.0)
    width = case.get("width")
    if "end" in case:
        finish = start + REQ_FALL + case["end"]
        if width is None:
            shape = [(finish, high), (finish + GLITCH_EDGE, low)]
        else:
            shape = glitch_shape(finish - width - 2 * GLITCH_EDGE, width, high, low, GLITCH_EDGE)
    elif kind == "pair":
        shape = glitch_shape(start + GLITCH_AT, width, high, low, GLITCH_EDGE)
    elif kind == "lost":
        shape = glitch_shape(start + RAIL_RISE + RISE_EDGE + case["delay"], width, high, low, GLITCH_EDGE)
    else:
        begin = start + GLITCH_AT
        shape = [(begin, 0.0), (begin + SHALLOW_EDGE, case["level"]),
                 (begin + SHALLOW_EDGE + SHALLOW_HOLD, case["level"]),
                 (begin + 2 * SHALLOW_EDGE + SHALLOW_HOLD, 0.0)]
    if kind == "pair":
        points[rail] += shape
    elif kind == "lost" and width is None:
        points[rail][2:] = shape
    else:
        points[rail][2:2] = shape
    return points


def schedule():
    """Return each case with its slot start (ns), and the end of the run."""
    slots, start = [], FIRST
    for case in build_cases():
        slots.append((case, start))
        start += SLOT + (HOLD if case.get("hold") else 0.0)
    return slots, start


def pwl(name, node, corners, scale):
    """Return a PWL source, its levels in units of the parameter scale."""
    if corners[0][0] > 0:
        corners = [(0.0, corners[0][1])] + corners
    items = []
    for time, level in corners:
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


def stimulus():
    """Return the stimulus block of the deck."""
    slots, stop = schedule()
    columns = {rail: [(0.0, 1.0)] for rail in RAILS}
    req, ack, reset = [], [], [(2.0, 0.0), (2.0 + LATCH_EDGE, 1.0)]
    lines = [BEGIN, "* Written by python3 scripts/measure_checker.py --write-stimulus."]
    for index, (case, start) in enumerate(slots):
        hold = HOLD if case.get("hold") else 0.0
        fields = [f"{key} {value}" for key, value in case.items() if key != "kind"]
        lines.append(f"* case {index} {case['kind']} at {start:.1f} ns: {', '.join(fields)}")
        for rail, corners in column_points(case, start).items():
            columns[rail] += corners
        req += [(start + REQ_RISE, 0.0), (start + REQ_RISE + LATCH_EDGE, 1.0),
                (start + REQ_FALL + hold, 1.0), (start + REQ_FALL + hold + LATCH_EDGE, 0.0)]
        ack += [(start + ACK_RISE, 1.0), (start + ACK_RISE + LATCH_EDGE, 0.0),
                (start + ACK_FALL + hold, 0.0), (start + ACK_FALL + hold + LATCH_EDGE, 1.0)]
        reset += [(start + RESET_LOW + hold, 1.0), (start + RESET_LOW + hold + LATCH_EDGE, 0.0),
                  (start + RESET_HIGH + hold, 0.0), (start + RESET_HIGH + hold + LATCH_EDGE, 1.0)]
    lines.append(pwl("dreq", "vdreq", req, "vlogic"))
    lines.append(pwl("drst_n", "vdrst_n", reset, "vlogic"))
    lines.append(pwl("dack", "ack_in", ack, "vdd"))
    for rail in RAILS:
        lines.append(pwl(f"col_{rail}", f"col_{rail}", columns[rail], "vdd"))
    lines.append(f".tran 10p {stop:.1f}n 0 1n uic")
    lines.append(END)
    return "\n".join(lines) + "\n"


def write_stimulus(path):
    """Replace the stimulus block of the deck."""
    with open(path) as handle:
        text = handle.read()
    head, found, rest = text.partition(BEGIN + "\n")
    if not found:
        raise MeasureError(f"{path}: no '{BEGIN}' line")
    _, found, tail = rest.partition(END + "\n")
    if not found:
        raise MeasureError(f"{path}: no '{END}' line")
    with open(path, "w") as handle:
        handle.write(head + stimulus() + tail)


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
                if case["kind"] not in ("clean", "pair", "lost", "shallow") or "word" not in case:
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


def measure(waves, cases):
    """Return the rows of every case and the figures of the record."""
    time = signal(waves, "time")
    vdd = supply_level(waves)
    vlogic = supply_level(waves, "v(vlogic_src)")
    edge_list = handshakes(time, waves, vdd, vlogic, len(cases))
    rows = [judge_case(index, case, edge, time, waves, vdd, vlogic)
            for index, (case, edge) in enumerate(zip(cases, edge_list))]

    # find the blind interval from the delay sweep
    sweep = sorted((row for row in rows if row["case"].get("sweep") and row["width"] >= MIN_WIDTH),
                   key=lambda row: row["delay"])
    if len(sweep) < 2:
        raise MeasureError(f"only {len(sweep)} dips of the delay sweep passed vdd/2 for 10 ps")
    blind = None
    for row in reversed(sweep):
        if not row["flagged"]:
            break
        blind = row["delay"]
    if blind is None:
        blind = sweep[-1]["delay"]

    # count the errors
    for row in rows:
        case = row["case"]
        if case["kind"] == "clean":
            if row["flagged"] or row["alarm"]:
                row["errors"].append("a clean handshake raised the flag or the alarm")
            continue
        if row["width"] < MIN_WIDTH:
            continue
        if "end" in case and not row["alarm"]:
            row["errors"].append("the alarm did not rise")
        if row["flagged"]:
            continue
        if row["delay"] is not None and row["delay"] < blind:
            row["blind"] = True
        else:
            row["errors"].append("not flagged")

    figures = dict(errors=sum(len(row["errors"]) for row in rows), blind_ps=blind * 1e12)
    for kind in ("pair", "lost", "shallow"):
        widths = [row["width"] for row in rows if row["case"]["kind"] == kind and row["flagged"]
                  and row["width"] > 0]
        if widths:
            figures[f"narrowest_{kind}_ps"] = min(widths) * 1e12
    return rows, figures


def describe(row):
    """Return one line on one case."""
    case = row["case"]
    text = f"case {row['index']} {case['kind']}"
    if case.get("rail"):
        text += f" {case['rail']}"
    if row["width"] > 0:
        text += f" {row['width'] * 1e12:.1f} ps past vdd/2"
    elif row["depth"] is not None:
        text += f" reaching {row['depth']:.3f} V"
    if row["delay"] is not None:
        text += f" {row['delay'] * 1e12:.1f} ps after its rise"
    text += ", flagged" if row["flagged"] else ", not flagged"
    if "end" in case:
        text += ", alarm up" if row["alarm"] else ", alarm down"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", default=DECK, help="the deck whose case lines name the cases")
    parser.add_argument("--write-stimulus", action="store_true",
                        help=f"rewrite the stimulus block of {DECK} and stop")
    args = parser.parse_args(argv)
    if args.write_stimulus:
        write_stimulus(DECK)
        print(f"measure_checker: wrote {len(build_cases())} cases into {DECK}")
        return 0
    try:
        rows, figures = measure(read_wrdata(os.path.join(args.dir, RECORD)), read_cases(args.deck))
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
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

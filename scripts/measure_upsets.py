#!/usr/bin/env python3
"""Print the alarm coverage of the upsets bench from its one-transient record."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, crossings, expected_word, read_wrdata, signal, supply_level, value_at  # noqa: E402

RAILS = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")
LATCHED = tuple(f"q{rail}" for rail in RAILS)
LOGIC_NODES = ("alarm",) + LATCHED
SLOTS_RE = re.compile(
    r"^\* slots (\d+) first (\S+) length (\S+) req_rise (\S+) req_fall (\S+) clean_rise (\S+) "
    r"clean_fall (\S+) reset (\S+) reset_low (\S+) hang (\S+) clean_vector ([0-7])$")
PULSE_RE = re.compile(
    r"^\* pulse (\d+) class (\w+) vector ([0-7]) node (\S+) sign ([+-]1) "
    r"charge_fc (\S+) width_ps (\S+) phase (\S+)$")
APPLIED_COLUMNS = ["Index", "start", "pulse_width", "pulse_charge", "peak"]
MIN_CHANGED = 40
TIME_TOLERANCE = 5e-12
CORNER_TOLERANCE = 0.2e-12

# Output latches are read 0.5 ns after ack rise, as in the vectors bench, so
# that a rail which moved just before ack rise has settled through the latch.
# Ack stays high for 1.3 ns or more.
CAPTURE_SETTLE = 0.5e-9

# Sticky register clock to output, sky130_fd_sc_hd__dfrtp_1 CLK to Q rising,
# from the kit's Liberty at ss, -40 C, 1.60 V, at 79 ps of clock slew and
# 4.2 fF of load (a21o and or2 inputs and their wire).
STICKY_CLOCK_TO_OUTPUT = 0.687e-9


def read_pulse_list(path):
    """Return the slot schedule (s) and the pulse list of the stimulus file."""
    slots, pulses = None, []
    try:
        with open(path) as handle:
            for line in handle:
                line = line.strip()
                if line.startswith("* slots"):
                    match = SLOTS_RE.match(line)
                    if not match:
                        raise MeasureError(f"{path}: garbled slots line: {line}")
                    names = ("first", "length", "req_rise", "req_fall", "clean_rise", "clean_fall",
                             "reset", "reset_low", "hang")
                    slots = {name: float(value) * 1e-9 for name, value in zip(names, match.groups()[1:10])}
                    slots["count"] = int(match[1])
                    slots["clean_vector"] = int(match[11])
                elif line.startswith("* pulse"):
                    match = PULSE_RE.match(line)
                    if not match:
                        raise MeasureError(f"{path}: garbled pulse line: {line}")
                    pulses.append(dict(index=int(match[1]), kind=match[2], vector=int(match[3]),
                                       node=match[4], sign=int(match[5]),
                                       charge=float(match[6]) * 1e-15, width=float(match[7]) * 1e-12))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed number: {error}") from error
    if slots is None:
        raise MeasureError(f"{path}: no slots line")
    if not pulses:
        raise MeasureError(f"{path}: no pulse lines")
    if [pulse["index"] for pulse in pulses] != list(range(len(pulses))):
        raise MeasureError(f"{path}: pulses are not numbered 0 to {len(pulses) - 1}")
    if slots["count"] != len(pulses) + 1:
        raise MeasureError(f"{path}: {slots['count']} slots for {len(pulses)} pulses and the clean slot")
    return slots, pulses


def read_applied(path, count):
    """Return the start, width, charge and peak current of each pulse, as the bench printed them."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    header = [number for number, line in enumerate(lines) if line.split()[:1] == ["Index"]]
    if len(header) != 1:
        raise MeasureError(f"{path}: {len(header)} header lines, not one")
    if lines[header[0]].split() != APPLIED_COLUMNS:
        raise MeasureError(f"{path}: unexpected columns {lines[header[0]]}")
    applied = []
    for line in lines[header[0] + 1:]:
        fields = line.split()
        if not fields or not fields[0].isdigit():
            continue
        try:
            index = int(fields[0])
            start, width, charge, peak = (float(field) for field in fields[1:])
        except ValueError as error:
            raise MeasureError(f"{path}: garbled line: {line}") from error
        if index != len(applied):
            raise MeasureError(f"{path}: line of pulse {index} where pulse {len(applied)} was due")
        applied.append(dict(start=start, width=width, charge=charge, peak=peak))
    if len(applied) != count:
        raise MeasureError(f"{path}: {len(applied)} pulses applied, not {count}")
    return applied


def read_connected_nodes(path):
    """Return every node that an element other than a pulse source names in a flattened listing."""
    nodes = set()
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if fields and fields[0][0] not in "*." and not fields[0].startswith("iu_"):
                    nodes.update(fields[1:])
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if not nodes:
        raise MeasureError(f"{path}: no element lines")
    return nodes


def matches(pulse, used):
    """Return True when the applied pulse has the listed charge, width and sign."""
    return (abs(used["charge"] - pulse["charge"]) <= 1e-3 * pulse["charge"]
            and abs(used["width"] - pulse["width"]) <= 1e-3 * pulse["width"]
            and np.sign(used["peak"]) == pulse["sign"])


class Record:
    """One transient with its crossings, taken once for the whole run."""

    def __init__(self, waves):
        self.time = signal(waves, "time")
        self.half = supply_level(waves) / 2
        self.logic_half = supply_level(waves, "v(vlogic_src)") / 2
        self.values = {}
        self.edges = {}
        for name in ("rst_n", "req", "ack", "xdut.eval", "alarm") + RAILS + LATCHED:
            values = signal(waves, f"v({name})")
            level = self.logic_half if name in LOGIC_NODES else self.half
            self.values[name] = values
            self.edges[name] = (crossings(self.time, values, level, True),
                                crossings(self.time, values, level, False))

    def rises(self, name, start, stop=np.inf):
        found = self.edges[name][0]
        return found[(found >= start) & (found < stop)]

    def falls(self, name, start, stop=np.inf):
        found = self.edges[name][1]
        return found[(found >= start) & (found < stop)]

    def first_rise(self, name, start, stop=np.inf):
        found = self.rises(name, start, stop)
        return float(found[0]) if found.size else None

    def high(self, name, instant):
        level = self.logic_half if name in LOGIC_NODES else self.half
        return value_at(self.time, self.values[name], instant) > level

    def peak(self, name, start, stop):
        inside = (self.time > start) & (self.time < stop)
        points = np.concatenate(([value_at(self.time, self.values[name], start)], self.values[name][inside],
                                 [value_at(self.time, self.values[name], stop)]))
        return float(np.max(points))

    def has_point(self, instant):
        index = np.searchsorted(self.time, instant)
        near = self.time[max(index - 1, 0):index + 1]
        return bool(np.any(np.abs(near - instant) <= CORNER_TOLERANCE))


def clean_levels(vector):
    expected = dict(zip("sdp", expected_word(vector)))
    return {rail: expected[rail[0]] == (rail[2] == "t") for rail in RAILS}


def invalid(word):
    """Return True for a word that the word check flags: a pair not complementary, or odd parity."""
    if any(word[f"{pair}_t"] == word[f"{pair}_f"] for pair in "sdp"):
        return True
    return bool(word["s_t"] ^ word["d_t"] ^ word["p_t"])


def excursions(record, vector, start, stop):
    """Return the rails' crossings away from the clean word in [start, stop), with their widths.

    A width runs to the rail's return across vdd/2, wherever that falls, and the
    reach is the far point of the excursion.
    """
    found = []
    for rail, high in clean_levels(vector).items():
        away = record.falls(rail, start, stop) if high else record.rises(rail, start, stop)
        for instant in away:
            back = record.rises(rail, instant) if high else record.falls(rail, instant)
            until = float(back[0]) if back.size else float(record.time[-1])
            inside = (record.time >= instant) & (record.time <= until)
            values = record.values[rail][inside]
            reach = float(np.min(values) if high else np.max(values)) if values.size else record.half
            found.append(dict(rail=rail, at=float(instant), width=until - float(instant), reach=reach))
    return found


def detectors(record, vector, req_rise, req_fall, ack_rise):
    """Return the detectors that the rails' waveform should set, judged at vdd/2."""
    seen = []
    time = record.time
    inside = (time > req_rise) & (time < req_fall)
    levels = {rail: record.values[rail][inside] > record.half for rail in RAILS}

    # capture at ack rise
    if ack_rise is not None and ack_rise < req_fall:
        word = {rail: int(record.high(rail, ack_rise)) for rail in RAILS}
        if invalid(word):
            seen.append("word")

    # pair at 11
    if any(np.any(levels[f"{pair}_t"] & levels[f"{pair}_f"]) for pair in "sdp"):
        seen.append("pair")

    # rail high then low while req is high
    for rail in RAILS:
        high = np.nonzero(levels[rail])[0]
        if high.size and np.any(~levels[rail][high[0]:]):
            seen.append("rail")
            break
    return seen


def judge_slot(record, slots, index, vector, previous_reset):
    """Return the edges and outcome of one slot's two handshakes."""
    start = slots["first"] + index * slots["length"]
    stop = start + slots["length"]
    where = f"slot {index}"

    # check the spacer at the slot start
    busy = [name for name in RAILS + ("ack",) if record.high(name, start)]
    if busy:
        raise MeasureError(f"{where} starts with {' '.join(busy)} above vdd/2")

    # find the handshake and reset edges
    req_rises, req_falls = record.rises("req", start, stop), record.falls("req", start, stop)
    resets = record.falls("rst_n", start, stop)
    if len(req_rises) != 2 or len(resets) != 1 or not req_falls.size:
        raise MeasureError(f"{where} has {len(req_rises)} req rises, {len(req_falls)} req falls and "
                           f"{len(resets)} resets, not 2, 1 or 2, and 1")
    req_rise, clean_rise = float(req_rises[0]), float(req_rises[1])
    req_fall, reset = float(req_falls[0]), float(resets[0])
    if not req_rise < req_fall < clean_rise < reset:
        raise MeasureError(f"{where}: req and reset edges out of order")
    if reset < req_rise + slots["hang"]:
        raise MeasureError(f"{where}: the reset comes {(reset - req_rise) * 1e9:.3f} ns after req rise, "
                           f"inside the {slots['hang'] * 1e9:.3g} ns hang limit")
    eval_rise = record.first_rise("xdut.eval", req_rise, req_fall)
    if eval_rise is None:
        raise MeasureError(f"{where}: eval never rose before req fell")

    # find both acks
    ack_rise = record.first_rise("ack", req_rise, reset)
    hang = ack_rise is None or ack_rise > req_rise + slots["hang"]
    clean_ack = None
    if not hang and ack_rise < clean_rise:
        clean_ack = record.first_rise("ack", clean_rise, reset)

    # read the word that the output latches hold after ack rise
    # A hang leaves the latches open and gives the next stage no word, so it has
    # no captured word and stays out of captured_changed. It is still a miss in
    # coverage_pct.
    captured = None
    if not hang:
        sample = ack_rise + CAPTURE_SETTLE
        if record.falls("ack", ack_rise, sample).size:
            raise MeasureError(f"{where}: ack falls within {CAPTURE_SETTLE * 1e12:.0f} ps of its rise, "
                               "before the output latches' word can be read")
        captured = {rail: record.high(f"q{rail}", sample) for rail in RAILS}

    # look for an output change before req falls
    # A rail still away from the clean word at ack rise or at req fall counts
    # too, because the output latches and the alarm capture it there.
    away = excursions(record, vector, req_rise, req_fall)
    clean = clean_levels(vector)
    instants = [req_fall] if hang or ack_rise >= req_fall else [ack_rise, req_fall]
    wrong = any(record.high(rail, instant) != clean[rail] for instant in instants for rail in RAILS)
    changed = hang or wrong or bool(away)
    captured_changed = captured is not None and captured != clean
    return dict(start=start, req_rise=req_rise, req_fall=req_fall, eval_rise=eval_rise, ack_rise=ack_rise,
                clean_rise=clean_rise, clean_ack=clean_ack, reset=reset, previous_reset=previous_reset,
                hang=hang, changed=changed, away=away, captured_changed=captured_changed,
                detectors=detectors(record, vector, req_rise, req_fall, ack_rise))


def judge_alarm(record, slot, pulse_start):
    """Return the alarm outcome of one slot: caught, missed, late, hang, lost, and the stuck flag."""
    settled = record.first_rise("rst_n", slot["previous_reset"])
    if settled is None:
        raise MeasureError("no rst_n rise after the previous reset")
    stuck = record.peak("alarm", settled, pulse_start) > record.logic_half
    rise = record.first_rise("alarm", pulse_start, slot["reset"])
    holds = rise is not None and not record.falls("alarm", rise, slot["reset"]).size
    if slot["hang"]:
        outcome = "hang"
    elif slot["clean_ack"] is None:
        outcome = "lost"
    elif rise is None or not holds:
        outcome = "missed"
    elif rise > slot["clean_ack"] + STICKY_CLOCK_TO_OUTPUT:
        outcome = "late"
    else:
        outcome = "caught"
    return dict(stuck=stuck, alarm_rise=rise, outcome=outcome)


def measure(folder, stim):
    slots, pulses = read_pulse_list(stim)
    applied = read_applied(os.path.join(folder, "upsets_applied.txt"), len(pulses))
    connected = read_connected_nodes(os.path.join(folder, "upsets_listing.txt"))
    missing = sorted({pulse["node"] for pulse in pulses} - connected)
    if missing:
        raise MeasureError(f"no element of the netlist connects to pulsed node {', '.join(missing)}")
    print(f"upsets: reading the record of {len(pulses)} pulses", flush=True)
    record = Record(read_wrdata(os.path.join(folder, "upsets.dat")))
    end = slots["first"] + (slots["count"] - 1) * slots["length"] + slots["reset"]
    if record.time[-1] < end - TIME_TOLERANCE:
        raise MeasureError(f"record stops at {record.time[-1] * 1e9:.3f} ns, before the last reset at "
                           f"{end * 1e9:.3f} ns")

    # check the clean slot
    try:
        clean = judge_slot(record, slots, 0, slots["clean_vector"], 0.0)
    except MeasureError as error:
        raise MeasureError(f"clean slot: {error}") from error
    if clean["changed"] or clean["clean_ack"] is None:
        raise MeasureError("the clean slot does not give its word in both handshakes, so no pulse can be judged")
    if clean["captured_changed"]:
        raise MeasureError("the output latches hold another word than the clean one in the clean slot, "
                           "so no captured word can be judged")
    if record.peak("alarm", clean["start"], clean["reset"]) > record.logic_half:
        raise MeasureError("the alarm rose in the clean slot, so no pulse can be judged")
    print(f"upsets: clean slot, ack {(clean['ack_rise'] - clean['req_rise']) * 1e9:.3f} ns after req, "
          f"evaluate {(clean['eval_rise'] - clean['req_rise']) * 1e9:.3f} to "
          f"{(clean['req_fall'] - clean['req_rise']) * 1e9:.3f} ns", flush=True)

    # judge every pulse in its own slot
    rows = []
    previous_reset = clean["reset"]
    for pulse, used in zip(pulses, applied):
        index = pulse["index"]
        if not matches(pulse, used):
            raise MeasureError(f"pulse {index}: the bench applied another pulse than the list holds")
        try:
            slot = judge_slot(record, slots, index + 1, pulse["vector"], previous_reset)
            finish = used["start"] + used["width"]
            if used["start"] < slot["eval_rise"] - TIME_TOLERANCE or finish > slot["req_fall"] + TIME_TOLERANCE:
                raise MeasureError(f"pulse from {used['start'] * 1e9:.3f} to {finish * 1e9:.3f} ns is outside "
                                   f"evaluate ({slot['eval_rise'] * 1e9:.3f} to {slot['req_fall'] * 1e9:.3f} ns)")
            corners = (used["start"], used["start"] + used["width"] / 5, finish)
            if not all(record.has_point(corner) for corner in corners):
                raise MeasureError("the record has no time point at a corner of the pulse, so it may have "
                                   "been stepped over")
            slot.update(judge_alarm(record, slot, used["start"]))
        except MeasureError as error:
            raise MeasureError(f"pulse {index}: {error}") from error
        previous_reset = slot["reset"]
        widest = max(slot["away"], key=lambda item: item["width"], default=None)
        rows.append(dict(pulse, used=used, width=widest and widest["width"], widest=widest, **slot))
    return rows


def report(rows):
    print(f"{'pulse':>5} {'class':<17} {'vector':>6} {'node':<20} {'start_ns':>8} {'charge_fc':>9} "
          f"{'ack_ns':>6} {'changed':<7} {'glitch_ps':>9} {'alarm_ns':>8} {'outcome':<7} {'latched':<7} "
          "detectors")
    for row in rows:
        ack = "-" if row["ack_rise"] is None else f"{(row['ack_rise'] - row['req_rise']) * 1e9:.2f}"
        glitch = "-" if row["width"] is None else f"{min(row['width'], 99e-9) * 1e12:.0f}"
        alarm = "-" if row["alarm_rise"] is None else f"{(row['alarm_rise'] - row['req_rise']) * 1e9:.3f}"
        outcome = row["outcome"] if row["changed"] else "-"
        latched = "-" if row["hang"] else "wrong" if row["captured_changed"] else "clean"
        print(f"{row['index']:>5} {row['kind']:<17} {row['vector']:>6} {row['node']:<20} "
              f"{(row['used']['start'] - row['req_rise']) * 1e9:>8.3f} {row['charge'] * 1e15:>9.1f} "
              f"{ack:>6} {'yes' if row['changed'] else 'no':<7} {glitch:>9} {alarm:>8} {outcome:<7} "
              f"{latched:<7} {','.join(row['detectors']) or '-'}")


def summarize(rows):
    """Print the count and catches of each class."""
    print(f"{'class':<17} {'pulses':>6} {'changed':>7} {'caught':>6}")
    for kind in dict.fromkeys(row["kind"] for row in rows):
        own = [row for row in rows if row["kind"] == kind]
        changed = [row for row in own if row["changed"]]
        caught = sum(row["outcome"] == "caught" for row in changed)
        print(f"{kind:<17} {len(own):>6} {len(changed):>7} {caught:>6}")


def span(values, form):
    """Return the range of values as text, one value when both ends read alike."""
    if not values:
        return "-"
    low, high = form.format(min(values)), form.format(max(values))
    return low if low == high else f"{low} to {high}"


def summarize_misses(misses):
    """Print the misses of each class with the range of their widest excursions."""
    print(f"{'missed class':<17} {'misses':>6} {'no_glitch':>9} {'glitch_ps':>13} {'reach_v':>13}")
    for kind in dict.fromkeys(row["kind"] for row in misses):
        own = [row for row in misses if row["kind"] == kind]
        glitches = [row["widest"] for row in own if row["widest"] is not None]
        widths = span([glitch["width"] * 1e12 for glitch in glitches], "{:.0f}")
        reaches = span([glitch["reach"] for glitch in glitches], "{:.2f}")
        print(f"{kind:<17} {len(own):>6} {len(own) - len(glitches):>9} {widths:>13} {reaches:>13}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--stim", default="benches/stim/upsets.spice")
    args = parser.parse_args(argv)
    try:
        rows = measure(args.dir, args.stim)
    except MeasureError as error:
        print(f"measure_upsets: {error}", file=sys.stderr)
        return 1
    report(rows)
    summarize(rows)

    # list the misses
    changed = [row for row in rows if row["changed"]]
    misses = [row for row in changed if row["outcome"] != "caught"]
    reasons = {"hang": "no ack within the hang limit", "lost": "no clean handshake before the reset",
               "missed": "the alarm did not rise and hold", "late": "the alarm rose after the deadline"}
    for row in misses:
        widest = row["widest"]
        glitch = "" if widest is None else (f", {widest['rail']} {widest['width'] * 1e12:.0f} ps past vdd/2 "
                                            f"reaching {widest['reach']:.2f} V")
        print(f"miss: pulse {row['index']} on {row['node']} ({row['kind']}, vector {row['vector']}) at "
              f"{(row['used']['start'] - row['req_rise']) * 1e9:.3f} ns after req with {row['charge'] * 1e15:.1f} fC, "
              f"{reasons[row['outcome']]}, seen by {', '.join(row['detectors']) or 'no detector'}{glitch}")
    if misses:
        summarize_misses(misses)

    # print the figures
    caught = [row for row in changed if row["outcome"] == "caught"]
    captured = [row for row in rows if row["captured_changed"]]
    captured_caught = [row for row in captured if row["outcome"] == "caught"]
    stuck = sum(row["stuck"] for row in rows)
    widths = [row["width"] for row in caught if row["width"] is not None]
    print(f"changed = {len(changed)}")
    print(f"captured_changed = {len(captured)}")
    print(f"hangs = {sum(row['hang'] for row in rows)}")
    print(f"misses = {len(misses)}")
    print(f"stuck_alarms = {stuck}")
    if widths:
        print(f"narrowest_caught_ps = {min(widths) * 1e12:.4g}")
    if stuck:
        print(f"measure_upsets: the alarm was high after a reset or before a pulse in {stuck} slots, "
              "so coverage_pct and captured_coverage_pct are void", file=sys.stderr)
    elif len(changed) < MIN_CHANGED:
        print(f"measure_upsets: only {len(changed)} of {len(rows)} pulses changed an output, fewer than "
              f"{MIN_CHANGED}, so coverage_pct and captured_coverage_pct are not printed", file=sys.stderr)
    else:
        print(f"coverage_pct = {100 * len(caught) / len(changed):.4g}")
        if captured:
            print(f"captured_coverage_pct = {100 * len(captured_caught) / len(captured):.4g}")
        else:
            print("measure_upsets: no pulse changed the word that the output latches hold, so "
                  "captured_coverage_pct is not printed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

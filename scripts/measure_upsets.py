#!/usr/bin/env python3
"""Print the upsets bench figures from its wrdata records."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import (MeasureError, crossings, expected_word, first_crossing,  # noqa: E402
                   read_wrdata, signal, supply_level, value_at)

RAILS = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")
HANDSHAKE_RE = re.compile(
    r"^\* handshake start (\S+) req_rise (\S+) req_fall (\S+) hang_ns (\S+)$")
PULSE_RE = re.compile(
    r"^\* pulse (\d+) class (\w+) vector ([0-7]) node (\S+) sign ([+-]1) "
    r"charge_fc (\S+) width_ps (\S+) phase (\S+)$")
MIN_CHANGED = 40
TIME_TOLERANCE = 5e-12


def read_pulse_list(path):
    """Return the handshake times (s) and the pulse list of the stimulus file."""
    handshake, pulses = None, []
    try:
        with open(path) as handle:
            for line in handle:
                line = line.strip()
                if line.startswith("* handshake"):
                    match = HANDSHAKE_RE.match(line)
                    if not match:
                        raise MeasureError(f"{path}: garbled handshake line: {line}")
                    start, req_rise, req_fall, hang = (float(value) * 1e-9 for value in match.groups())
                    handshake = dict(start=start, req_rise=req_rise, req_fall=req_fall, hang=hang)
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
    if handshake is None:
        raise MeasureError(f"{path}: no handshake line")
    if not pulses:
        raise MeasureError(f"{path}: no pulse lines")
    if [pulse["index"] for pulse in pulses] != list(range(len(pulses))):
        raise MeasureError(f"{path}: pulses are not numbered 0 to {len(pulses) - 1}")
    return handshake, pulses


def read_applied(path, count):
    """Return the start, width, charge and peak current that the bench applied to each pulse."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if header != ["index", "start", "width", "charge", "peak"]:
        raise MeasureError(f"{path}: unexpected header {' '.join(header)}")
    if len(rows) != count:
        raise MeasureError(f"{path}: {len(rows)} pulses applied, not {count}")
    applied = []
    for number, row in enumerate(rows):
        try:
            index, start, width, charge, peak = (float(field) for field in row)
        except ValueError as error:
            raise MeasureError(f"{path}: garbled line {number + 2}: {' '.join(row)}") from error
        if index != number:
            raise MeasureError(f"{path}: line {number + 2} is pulse {index:g}, not {number}")
        applied.append(dict(start=start, width=width, charge=charge, peak=peak))
    return applied


def sample_word(time, waves, instant, half):
    return {rail: int(value_at(time, signal(waves, f"v({rail})"), instant) > half) for rail in RAILS}


def invalid(word):
    """Return True for a word that the alarm flags: a pair that is not complementary, or odd parity."""
    if any(word[f"{pair}_t"] == word[f"{pair}_f"] for pair in "sdp"):
        return True
    return bool(word["s_t"] ^ word["d_t"] ^ word["p_t"])


def judge(waves, vector, handshake):
    """Return the timing and outcome of one single-handshake record."""
    time = signal(waves, "time")
    half = supply_level(waves) / 2
    start = handshake["start"]
    req, ack, evl = signal(waves, "v(req)"), signal(waves, "v(ack)"), signal(waves, "v(xdut.eval)")

    # find the handshake edges
    req_rise = first_crossing(time, req, half, True, start)
    if req_rise is None:
        raise MeasureError("req never rose")
    req_fall = first_crossing(time, req, half, False, req_rise)
    if req_fall is None:
        raise MeasureError("req never fell")
    eval_rise = first_crossing(time, evl, half, True, start, req_fall)
    if eval_rise is None:
        raise MeasureError("eval never rose before req fell")
    ack_rise = first_crossing(time, ack, half, True, req_rise)
    limit = req_rise + handshake["hang"]
    if ack_rise is None and time[-1] < limit:
        raise MeasureError(f"record stops at {time[-1] * 1e9:.3g} ns, before the hang limit "
                           f"{limit * 1e9:.3g} ns, with no ack")
    hang = ack_rise is None or ack_rise > limit

    # look for a rail crossing away from the clean word
    expected = dict(zip("sdp", expected_word(vector)))
    changed = False
    for rail in RAILS:
        values = signal(waves, f"v({rail})")
        high = expected[rail[0]] == (rail[2] == "t")
        rises = crossings(time, values, half, True)
        falls = crossings(time, values, half, False)
        if np.any((rises >= start) & (rises < eval_rise)):
            changed = True
        away = falls if high else rises
        if np.any((away >= eval_rise) & (away < req_fall)):
            changed = True

    # sample the rails where the alarm captures them
    # A rail still away from its word at ack rise, or at req fall, counts as
    # changed too, because the output latches and the alarm capture it there.
    clean = {f"{pair}_{side}": int(expected[pair] == (side == "t")) for pair in "sdp" for side in "tf"}
    captures = [req_fall] if hang else [ack_rise, req_fall]
    words = [sample_word(time, waves, instant, half) for instant in captures]
    if any(word != clean for instant, word in zip(captures, words) if instant <= req_fall):
        changed = True
    flagged = not hang and any(invalid(word) for word in words)
    return dict(req_rise=req_rise, req_fall=req_fall, eval_rise=eval_rise,
                ack_rise=ack_rise, hang=hang, changed=changed or hang, flagged=flagged)


def matches(pulse, used):
    """Return True when the applied pulse has the listed charge, width and sign."""
    return (abs(used["charge"] - pulse["charge"]) <= 1e-3 * pulse["charge"]
            and abs(used["width"] - pulse["width"]) <= 1e-3 * pulse["width"]
            and np.sign(used["peak"]) == pulse["sign"])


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


def node_excursion(waves, node, sign, start, stop):
    """Return the far point that the pulsed node reached during its pulse."""
    name = f"v({node})"
    if name not in waves:
        raise MeasureError(f"pulsed node {node} was not saved")
    time, values = waves["time"], waves[name]
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"node {node} has no point inside its pulse")
    return float(np.min(values[inside]) if sign < 0 else np.max(values[inside]))


def measure(folder, stim):
    handshake, pulses = read_pulse_list(stim)
    applied = read_applied(os.path.join(folder, "upsets_applied.txt"), len(pulses))
    connected = read_connected_nodes(os.path.join(folder, "upsets_listing.txt"))
    missing = sorted({pulse["node"] for pulse in pulses} - connected)
    if missing:
        raise MeasureError(f"no element of the netlist connects to pulsed node {', '.join(missing)}")

    # check the clean run
    try:
        clean = judge(read_wrdata(os.path.join(folder, "upsets_clean.dat")), 0, handshake)
    except MeasureError as error:
        raise MeasureError(f"clean run: {error}") from error
    if clean["changed"]:
        raise MeasureError("the clean run does not give the word of vector 0, so no pulse can be judged")
    print(f"upsets: clean run, ack {(clean['ack_rise'] - clean['req_rise']) * 1e9:.3f} ns after req")

    # judge every pulse
    rows = []
    for pulse, used in zip(pulses, applied):
        index = pulse["index"]
        if not matches(pulse, used):
            raise MeasureError(f"pulse {index}: the bench applied another pulse than the list holds")
        try:
            waves = read_wrdata(os.path.join(folder, f"upsets_{index}.dat"))
            outcome = judge(waves, pulse["vector"], handshake)
            finish = used["start"] + used["width"]
            if used["start"] < outcome["eval_rise"] - TIME_TOLERANCE or \
                    finish > outcome["req_fall"] + TIME_TOLERANCE:
                raise MeasureError(f"pulse from {used['start'] * 1e9:.3f} to {finish * 1e9:.3f} ns is "
                                   f"outside evaluate ({outcome['eval_rise'] * 1e9:.3f} to "
                                   f"{outcome['req_fall'] * 1e9:.3f} ns)")
            reach = node_excursion(waves, pulse["node"], pulse["sign"], used["start"],
                                   min(finish + used["width"], waves["time"][-1]))
        except MeasureError as error:
            raise MeasureError(f"pulse {index}: {error}") from error
        rows.append(dict(pulse, start=used["start"], reach=reach, **outcome))
    return rows


def report(rows):
    print(f"{'pulse':>5} {'class':<17} {'vector':>6} {'node':<20} {'start_ns':>8} {'charge_fc':>9} "
          f"{'node_v':>6} {'ack_ns':>6} {'changed':<7} {'hang':<4} {'sampled':<7}")
    for row in rows:
        ack = "-" if row["ack_rise"] is None else f"{(row['ack_rise'] - row['req_rise']) * 1e9:.2f}"
        sampled = ("yes" if row["flagged"] else "no") if row["changed"] else "-"
        print(f"{row['index']:>5} {row['kind']:<17} {row['vector']:>6} {row['node']:<20} "
              f"{(row['start'] - row['req_rise']) * 1e9:>8.3f} {row['charge'] * 1e15:>9.1f} "
              f"{row['reach']:>6.2f} {ack:>6} {'yes' if row['changed'] else 'no':<7} "
              f"{'yes' if row['hang'] else 'no':<4} {sampled:<7}")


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

    changed = [row for row in rows if row["changed"]]
    print(f"changed = {len(changed)}")
    print(f"hangs = {sum(row['hang'] for row in rows)}")
    if len(changed) < MIN_CHANGED:
        print(f"measure_upsets: only {len(changed)} of {len(rows)} pulses changed an output, fewer than "
              f"{MIN_CHANGED}, so sampled_pct is not printed", file=sys.stderr)
    else:
        print(f"sampled_pct = {100 * sum(row['flagged'] for row in changed) / len(changed):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Write the synthetic records that tests/test_measures.py reads."""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
import stimulus  # noqa: E402

VDD = 1.8
VLOGIC = 1.62
NS = 1e-9


def ramp(edges, start=0.0, width=0.02):
    """Return breakpoints of a rail that moves to each (time_ns, level) with 20 ps ramps."""
    points = [(0.0, start)]
    level = start
    for time, target in edges:
        points += [(time - width / 2, level), (time + width / 2, target)]
        level = target
    return points


def write_record(path, signals, stop_ns):
    grid = sorted({0.0, stop_ns} | {round(t, 6) for points in signals.values() for t, _ in points})
    grid = np.array(grid)
    columns = [grid * NS]
    for points in signals.values():
        times, values = zip(*points)
        columns.append(np.interp(grid, np.array(times), np.array(values)))
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(signals)) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_states(path, vectors):
    with open(path, "w") as handle:
        stimulus.write_states(vectors, handle)


def handshake(signals, vector, req_rise, outputs, ack_rise, ack_fall, falls):
    """Add one handshake of the output rails; outputs and falls are per pair (s, d, p)."""
    word = stimulus_word(vector)
    for name, bit, rise, fall in zip("sdp", word, outputs, falls):
        rail = f"v({name}_{'t' if bit else 'f'})"
        signals[rail] += [(rise - 0.01, 0), (rise + 0.01, VDD), (fall - 0.01, VDD), (fall + 0.01, 0)]
    signals["v(req)"] += [(req_rise - 0.01, 0), (req_rise + 0.01, VDD),
                          (req_rise + 3.99, VDD), (req_rise + 4.01, 0)]
    signals["v(ack)"] += [(ack_rise - 0.01, 0), (ack_rise + 0.01, VDD),
                          (ack_fall - 0.01, VDD), (ack_fall + 0.01, 0)]


def stimulus_word(vector):
    sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
    from waves import expected_word
    return expected_word(vector)


def timing_record(path, worst_first):
    """Two handshakes (vectors 3, 4) with every figure worst in one of them."""
    signals = {name: [(0.0, 0.0)] for name in
               ["v(req)", "v(ack)", "v(s_t)", "v(s_f)", "v(d_t)", "v(d_f)", "v(p_t)", "v(p_f)",
                "v(xdut.eval)"]}
    signals["v(vdd_src)"] = [(0.0, VDD)]
    # the worse handshake has a 1.59 ns delay, 300 ps margin, 400 ps fall margin,
    # 16.7% droop and a 0.1 V stray term; the other 1.39 ns, 600, 700, 11.1% and 0.05 V
    worse = dict(last=1.59, margin=0.3, fall_margin=0.4, droop=0.3, stray=0.1)
    better = dict(last=1.39, margin=0.6, fall_margin=0.7, droop=0.2, stray=0.05)
    plans = [worse, better] if worst_first else [better, worse]
    for index, (vector, plan) in enumerate(zip((3, 4), plans)):
        base = 10.0 + 10.0 * index
        req_rise = base + 0.01
        last = req_rise + plan["last"]
        outputs = (last - 0.4, last, last - 0.2)
        falls = (base + 5.0, base + 5.3, base + 5.1)
        handshake(signals, vector, req_rise, outputs, last + plan["margin"],
                  base + 5.3 + plan["fall_margin"], falls)
        signals["v(xdut.eval)"] += [(base + 0.19, 0), (base + 0.21, VDD),
                                    (base + 4.19, VDD), (base + 4.21, 0)]
        for line in range(8):
            name = f"v(xdut.xand.line{line})"
            signals.setdefault(name, [(0.0, VDD)])
            low = VDD - plan["droop"] if line == vector else 0.0
            signals[name] += [(base + 0.3, VDD), (base + 0.5, low), (base + 4.3, low),
                              (base + 4.6, VDD)]
            name = f"v(xdut.term{line})"
            signals.setdefault(name, [(0.0, 0.0)])
            high = VDD if line == vector else plan["stray"] * (line == (vector + 1) % 8)
            signals[name] += [(base + 0.8, 0.0), (base + 0.9, high), (base + 4.3, high),
                              (base + 4.5, 0.0)]
    write_record(path, signals, 30.0)


def vectors_record(path, ack_rise=11.5, late_p=True, alarm_ns=None):
    """One handshake of vector 7 whose p_t rail rises late in the hold and stays."""
    signals = {name: [(0.0, 0.0)] for name in
               ["v(req)", "v(ack)", "v(alarm)"]
               + [f"v({prefix}{rail})" for prefix in ("", "q")
                  for rail in ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")]}
    signals["v(vdd_src)"] = [(0.0, VDD)]
    signals["v(vlogic_src)"] = [(0.0, VLOGIC)]
    handshake(signals, 7, 10.01, (11.0, 11.1, 11.2), ack_rise, 16.0, (15.0, 15.1, 15.2))
    if late_p:
        signals["v(p_t)"] += [(13.0, 0), (13.02, VDD)]
    if alarm_ns is not None:
        # rise to 0.9 V, above half of the 1.62 V vlogic but below half of vdd
        signals["v(alarm)"] += [(alarm_ns, 0), (alarm_ns + 0.02, 0.9)]
    for rail, level in (("s_t", VDD), ("d_t", VDD), ("p_f", VDD)):
        signals[f"v(q{rail})"] += [(11.3, 0), (11.32, level)]
    write_record(path, signals, 20.0)


def charge_record(path):
    """Five handshakes with a known current pulse in every phase."""
    signals = {"v(req)": [(0.0, 0.0)], "v(ack)": [(0.0, 0.0)], "v(vdd)": [(0.0, VDD)]}
    signals["v(vdd_src)"] = [(0.0, VDD)]
    # evaluate peaks 100, 100, 100, 100, 120 uA; precharge peaks all 80 uA
    eval_peaks = [100e-6, 100e-6, 100e-6, 100e-6, 120e-6]
    for index, peak in enumerate(eval_peaks):
        base = 10.0 + 10.0 * index
        signals["v(req)"] += [(base - 0.01, 0), (base + 0.01, VDD), (base + 3.99, VDD),
                              (base + 4.01, 0)]
        signals["v(ack)"] += [(base + 2.0, 0), (base + 2.02, VDD), (base + 6.0, VDD),
                              (base + 6.02, 0)]
        for start, height in ((base + 0.5, peak), (base + 4.5, 80e-6)):
            signals["v(vdd)"] += [(start, VDD), (start + 0.5, VDD - 10 * height),
                                  (start + 1.0, VDD)]
    write_record(path, signals, 60.0)


def garble(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    lines[5] = lines[5].replace("e", "x", 1)
    with open(target, "w") as handle:
        handle.writelines(lines)


def main():
    os.makedirs(os.path.join(HERE, "measures"), exist_ok=True)
    out = os.path.join(HERE, "measures")
    timing_record(os.path.join(out, "timing_worst_first.dat"), True)
    timing_record(os.path.join(out, "timing_worst_last.dat"), False)
    write_states(os.path.join(out, "timing.state"), [3, 4])
    vectors_record(os.path.join(out, "vectors_late_p.dat"))
    vectors_record(os.path.join(out, "vectors_ack_first.dat"), ack_rise=9.8)
    vectors_record(os.path.join(out, "vectors_alarm.dat"), late_p=False, alarm_ns=12.0)
    write_states(os.path.join(out, "vectors.state"), [7])
    charge_record(os.path.join(out, "charge_known.dat"))
    write_states(os.path.join(out, "charge.state"), [0, 7, 1, 2, 3])
    garble(os.path.join(out, "timing_worst_first.dat"), os.path.join(out, "timing_garbled.dat"))
    print(f"records written to {out}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Write the synthetic records that tests/test_measure_model.py reads."""

import os
import sys


HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "..", "scripts"))
from waves import expected_word  # noqa: E402
sys.path.insert(0, os.path.join(HERE, ".."))
import make_records as records  # noqa: E402

VDD = 1.8
NS = 1e-9
MA = 1e-3
RAMP = 0.02


def level(edges, start=0.0):
    """Return breakpoints of a node that moves to each (time_ns, volts) with 20 ps ramps."""
    points = [(0.0, start)]
    value = start
    for time, target in sorted(edges):
        points += [(time - RAMP / 2, value), (time + RAMP / 2, target)]
        value = target
    return points


def pulses(spans):
    """Return breakpoints of a current made of (start_ns, stop_ns, mA) pulses."""
    points = [(0.0, 0.0)]
    for start, stop, amps in sorted(spans):
        points += [(start - RAMP / 2, 0.0), (start + RAMP / 2, amps * MA),
                   (stop - RAMP / 2, amps * MA), (stop + RAMP / 2, 0.0)]
    return points


def write_record(path, signals, stop_ns):
    records.write_record(path, signals, stop_ns)
    print(f"make_model_records: {os.path.basename(path)}")


def pulse(rise, fall):
    return [(rise, VDD), (fall, 0.0)]


def plane_record(path, miss_order):
    """Vector 0, then pair a at 11, then the req rise of the idle code.

    Each handshake starts 5 ns after the last: req rises at +5.0 and falls at
    +7.1, eval rises at +5.5, the miss lines fall at +5.60, +5.65 and +5.70 in
    miss_order, release rises at +6.0, the kept term at +6.1, hit_term at
    +6.12 and ack at +6.8. After req falls, eval falls at +7.7, the term at
    +8.2 and ack at +8.9.
    """
    signals = {name: [] for name in (
        "v(vdd_src)", "v(vlogic_src)", "v(req)", "v(ack)", "v(eval)", "v(eval_b)", "v(release)",
        "v(miss_a)", "v(miss_b)", "v(miss_c)", *[f"v(term{k})" for k in range(8)], "v(hit_term)",
        "v(a_t)", "v(a_f)", "v(b_t)", "v(b_f)", "v(c_t)", "v(c_f)")}
    currents = {name: [] for name in (
        "i(vhs_supply)", "i(vplane_supply)", "i(veval)", "i(veval_b)", "i(vrelease)", "i(vack)",
        *[f"i(vterm{k})" for k in range(8)], "i(vhit_term)")}
    signals["v(vdd_src)"] = [(0.0, VDD)]
    signals["v(vlogic_src)"] = [(0.0, VDD)]
    edges = {name: [] for name in signals}
    spans = {name: [] for name in currents}
    codes = [("a_f", "b_f", "c_f"), ("a_t", "a_f", "b_f", "c_f")]
    for index, code in enumerate(codes):
        t = 5.0 * index
        for rail in code:
            edges[f"v({rail})"] += pulse(t + 4.0, t + 7.2)
        edges["v(req)"] += pulse(t + 5.0, t + 7.1)
        edges["v(eval)"] += pulse(t + 5.5, t + 7.7)
        edges["v(eval_b)"] += [(t + 5.3, 0.0), (t + 7.9, VDD)]
        for name, fall in zip(miss_order, (5.60, 5.65, 5.70)):
            edges[f"v(miss_{name})"] += [(t + fall, 0.0), (t + 7.9, VDD)]
        edges["v(release)"] += pulse(t + 6.0, t + 7.3)
        edges["v(hit_term)"] += pulse(t + 6.12, t + 8.2)
        edges["v(ack)"] += pulse(t + 6.8, t + 8.9)
        spans["i(vhs_supply)"] += [(t + 5.5, t + 5.9, 1.0), (t + 7.5, t + 7.9, 0.5)]
        spans["i(veval)"] += [(t + 5.4, t + 5.8, 0.2), (t + 7.6, t + 8.0, -0.2)]
        spans["i(veval_b)"] += [(t + 5.3, t + 5.5, -0.1), (t + 7.8, t + 8.0, 0.1)]
        spans["i(vrelease)"] += [(t + 5.95, t + 6.15, 0.1), (t + 7.3, t + 7.5, -0.1)]
        spans["i(vack)"] += [(t + 6.7, t + 6.9, 0.05), (t + 8.8, t + 9.0, -0.05)]
        spans["i(vhit_term)"] += [(t + 6.1, t + 6.3, 0.06), (t + 8.1, t + 8.3, -0.06)]
        if index == 0:
            edges["v(term0)"] += pulse(t + 6.1, t + 8.2)
            spans["i(vterm0)"] += [(t + 6.05, t + 6.25, 0.05), (t + 8.1, t + 8.3, -0.05)]
            spans["i(vplane_supply)"] += [(t + 5.6, t + 5.8, 0.3), (t + 7.8, t + 8.3, 0.8)]
        else:
            spans["i(vplane_supply)"] += [(t + 5.6, t + 5.8, 0.2), (t + 7.8, t + 8.3, 0.9)]
    edges["v(req)"] += [(15.0, VDD)]
    for name, points in edges.items():
        if name in ("v(vdd_src)", "v(vlogic_src)"):
            continue
        start = VDD if name in ("v(eval_b)", "v(miss_a)", "v(miss_b)", "v(miss_c)") else 0.0
        signals[name] = level(points, start)
    for name in currents:
        signals[name] = pulses(spans[name])
    write_record(path, signals, 16.0)


def column_record(path):
    """One column deck record on a nominal req rise at 3 ns.

    req and eval glitch while the supplies ramp, and flag_n is low until 1 ns.
    Then req rises at 3.02 ns, eval at 3.5, term k at 4.1, ack at 4.8, req
    falls at 5.1, eval at 5.7, the terms at 6.2 and ack at 6.9, so the
    evaluate window runs from 2.92 to 5.0 ns and the precharge window from 5.0
    to 7.9 ns.
    Column k falls 50 + 10k ps after its term and its output 60 ps after that.
    The columns rise 50 ps after the terms fall and the outputs fall 60 ps
    later. Column 7 has a weak pulldown and rises 50 ps after eval falls,
    before its term.
    """
    signals = {"v(vdd_src)": [(0.0, VDD)], "v(vlogic_src)": [(0.0, VDD)],
               "v(req)": level([(0.6, VDD), (1.5, 0.0), (3.02, VDD), (5.1, 0.0)]),
               "v(ack)": level(pulse(4.8, 6.9)),
               "v(eval)": level([(1.24, 0.9), (1.26, 0.0), (3.5, VDD), (5.7, 0.0)])}
    for k in range(8):
        fall = 4.15 + 0.01 * k
        back = 5.75 if k == 7 else 6.25
        signals[f"v(term{k})"] = level(pulse(4.1, 6.2))
        signals[f"v(xcol{k}.col)"] = level([(fall, 0.0), (back, VDD)], VDD)
        signals[f"v(out{k})"] = level(pulse(fall + 0.06, back + 0.06))
        signals[f"i(vcol{k}_supply)"] = pulses([(4.1, 4.3, 0.1), (6.0, 6.2, 0.4)])
        signals[f"i(vout{k})"] = pulses([(4.2, 4.4, 0.08), (6.3, 6.5, -0.08)])

    # held columns with a mean of -2 fC in evaluate and 2 fC in precharge
    for n in range(9, 18):
        scale = 0.6 + 0.1 * (n - 9)
        signals[f"i(vcol{n}_supply)"] = pulses([(3.5, 3.7, -0.01 * scale),
                                                (5.7, 5.9, 0.01 * scale)])

    # clean checkers of 90, 95 and 100 fC in evaluate and 130, 135 and 140 fC
    # in precharge, the all-low one 25 and 45 fC
    # Pulses sit just inside each side of the window edge at 5.0 ns, and one
    # after the precharge window must not count.
    for k, (evaluate, precharge) in enumerate(((90, 130), (95, 135), (100, 140), (25, 45))):
        signals[f"i(vchk{k}_supply)"] = pulses([
            (3.05, 3.25, (evaluate - 10) / 200), (4.85, 4.95, 0.1),
            (5.05, 5.15, 0.1), (6.9, 7.1, (precharge - 10) / 200), (8.0, 8.2, 0.3)])
        signals[f"v(flag_n{k})"] = level([(1.0, VDD)])
    write_record(path, signals, 9.0)


def array_record(path, vectors, delays):
    """Req rises every 5 ns from 5 ns and falls 2.2 ns later.

    The three expected rails of each vector rise after its delay, the other
    two of them 50 and 100 ps sooner. Each evaluate draws 0.5 mA for 1 ns and
    each precharge 0.8 mA for 1 ns.
    """
    signals = {"v(vdd_src)": [(0.0, VDD)], "v(vlogic_src)": [(0.0, VDD)], "v(req)": [],
               "v(ack)": [], "v(flag_n)": [(0.0, VDD)], "v(alarm)": [(0.0, 0.0)]}
    rails = {f"v({name}_{side})": [] for name in "sdp" for side in "tf"}
    spans = []
    for index, (vector, delay) in enumerate(zip(vectors, delays)):
        rise = 5.0 + 5.0 * index
        signals["v(req)"] += pulse(rise, rise + 2.2)
        signals["v(ack)"] += pulse(rise + 1.9, rise + 3.9)
        for name, bit, early in zip("sdp", expected_word(vector), (0.05, 0.0, 0.1)):
            rails[f"v({name}_{'t' if bit else 'f'})"] += pulse(rise + delay - early, rise + 3.4)
        spans += [(rise + 0.2, rise + 1.2, 0.5), (rise + 2.5, rise + 3.5, 0.8)]
    signals["v(req)"] = level(signals["v(req)"])
    signals["v(ack)"] = level(signals["v(ack)"])
    for name, points in rails.items():
        signals[name] = level(points)
    current = pulses(spans)
    signals["v(vdd)"] = [(t, VDD - 10 * amps) for t, amps in current]
    write_record(path, signals, 5.0 + 5.0 * len(vectors) + 1.0)


def main():
    plane_record(os.path.join(HERE, "plane_a_first.dat"), "abc")
    plane_record(os.path.join(HERE, "plane_a_last.dat"), "cba")
    column_record(os.path.join(HERE, "column.dat"))
    array_record(os.path.join(HERE, "array_worst_first.dat"), [3, 5, 6], [1.30, 1.20, 1.25])
    array_record(os.path.join(HERE, "array_worst_last.dat"), [6, 5, 3], [1.25, 1.20, 1.30])
    return 0


if __name__ == "__main__":
    sys.exit(main())

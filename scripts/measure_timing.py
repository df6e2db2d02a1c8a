#!/usr/bin/env python3
"""Print the timing bench figures from its wrdata record."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import (MeasureError, expected_word, extreme, first_crossing,  # noqa: E402
                   handshake_windows, print_figures, require_clean, signal, supply_level)

PAIRS = ("s", "d", "p")


def measure(waves, vectors):
    time = signal(waves, "time")
    vdd = supply_level(waves)
    half = vdd / 2
    req, ack, evl = signal(waves, "v(req)"), signal(waves, "v(ack)"), signal(waves, "v(xdut.eval)")
    windows = handshake_windows(time, req, half, vectors)
    require_clean(waves, windows[0]["req_rise"])
    delays, margins, fall_margins, droops, strays = [], [], [], [], []
    for window in windows:
        vector, start, end = window["vector"], window["start"], window["end"]
        req_rise = first_crossing(time, req, half, True, start, end)
        req_fall = first_crossing(time, req, half, False, start, end)
        if req_rise is None or req_fall is None:
            raise MeasureError(f"window {window['index']}: req has no full pulse")
        ack_rise = first_crossing(time, ack, half, True, req_rise, end)
        ack_fall = first_crossing(time, ack, half, False, req_fall, end)
        if ack_rise is None or ack_fall is None:
            raise MeasureError(f"window {window['index']}: ack has no full pulse")
        eval_rise = first_crossing(time, evl, half, True, req_rise, end)
        if eval_rise is None:
            raise MeasureError(f"window {window['index']}: eval never rose")

        rises, falls = [], []
        for name, bit in zip(PAIRS, expected_word(vector)):
            rail = signal(waves, f"v({name}_{'t' if bit else 'f'})")
            rise = first_crossing(time, rail, half, True, req_rise, end)
            fall = first_crossing(time, rail, half, False, req_fall, end)
            if rise is None or fall is None:
                raise MeasureError(f"window {window['index']}: {name} rail has no full pulse")
            rises.append(rise)
            falls.append(fall)
        delays.append(max(rises) - req_rise)
        margins.append(ack_rise - max(rises))
        fall_margins.append(ack_fall - max(falls))

        kept = signal(waves, f"v(xdut.xand.line{vector})")
        droops.append((vdd - extreme(time, kept, eval_rise, req_fall, min)) / vdd)
        for term in range(8):
            if term != vector:
                strays.append(extreme(time, signal(waves, f"v(xdut.term{term})"),
                                      req_rise, req_fall, max))
    return dict(delay_ns=max(delays) * 1e9,
                ack_margin_ps=min(margins) * 1e12,
                ack_fall_margin_ps=min(fall_margins) * 1e12,
                droop_pct=max(droops) * 100,
                stray_term_v=max(strays))


def main():
    return print_figures("measure_timing", measure, "timing.dat", "benches/stim/timing.state")


if __name__ == "__main__":
    sys.exit(main())

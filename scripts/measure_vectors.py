#!/usr/bin/env python3
"""Count the output errors of the vectors bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import (MeasureError, crossings, expected_word, false_flags, first_crossing,  # noqa: E402
                   handshake_windows, read_vectors, read_wrdata, signal, supply_level, value_at,
                   word_errors)

RAILS = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")
SETTLE_S = 0.5e-9
BEFORE_S = 0.2e-9
SPACER_BEFORE_S = 20e-12


def sample_word(waves, prefix, instant, half):
    time = waves["time"]
    return {rail: int(value_at(time, signal(waves, f"v({prefix}{rail})"), instant) > half)
            for rail in RAILS}


def count_errors(waves, vectors, report=print):
    """Return the error count and report each error as it is found."""
    time = signal(waves, "time")
    half = supply_level(waves) / 2
    req, ack = signal(waves, "v(req)"), signal(waves, "v(ack)")
    windows = handshake_windows(time, req, half, vectors)
    alarm = signal(waves, "v(alarm)")
    alarm_half = supply_level(waves, "v(vlogic_src)") / 2
    errors = 0

    def error(window, text):
        nonlocal errors
        errors += 1
        report(f"found: handshake {window['index']} vector {window['vector']}: {text}")

    for window in windows:
        vector, start, end = window["vector"], window["start"], window["end"]

        # count a raised alarm, since every vector is valid
        inside = (time >= start) & (time <= end)
        if np.any(alarm[inside] > alarm_half):
            error(window, "alarm raised")

        # count flag_n pulled low, from this req rise to the next
        # The first window starts only at req rise, because flag_n follows the
        # vdd ramp before it, and the windows then tile the record.
        flags = false_flags(waves, window["req_rise"], end, names=("flag_n",))
        if flags:
            error(window, flags[0][1])

        rise_times = crossings(time, ack, half, True)
        rise_times = rise_times[(rise_times >= start) & (rise_times < end)]
        if any(t < window["req_rise"] for t in rise_times):
            error(window, "ack rose before req")
        rises = [t for t in rise_times if t >= window["req_rise"]]
        if not rises:
            error(window, "ack never rose")
            continue
        if len(rises) > 1:
            error(window, f"ack rose {len(rises)} times")
        ack_rise = rises[0]

        # check that every expected rail was valid before ack
        for name, bit in zip("sdp", expected_word(vector)):
            rail = f"{name}_{'t' if bit else 'f'}"
            valid = first_crossing(time, signal(waves, f"v({rail})"), half, True,
                                   window["req_rise"], end)
            if valid is None or valid > ack_rise:
                error(window, f"{rail} not valid at ack rise")

        # check the latched word, then the raw and latched words after the hold
        for label, prefix, instant in (("latched at ack rise", "q", ack_rise + SETTLE_S),
                                       ("raw after the hold", "", window["req_fall"] - BEFORE_S),
                                       ("latched after the hold", "q", window["req_fall"] - BEFORE_S)):
            count = word_errors(sample_word(waves, prefix, instant, half), vector)
            for _ in range(count):
                error(window, f"word {label} is wrong")

        # check the spacer before ack falls
        ack_fall = first_crossing(time, ack, half, False, window["req_fall"], end)
        if ack_fall is None:
            error(window, "ack never fell")
            continue
        high = [rail for rail, level in
                sample_word(waves, "", ack_fall - SPACER_BEFORE_S, half).items() if level]
        for rail in high:
            error(window, f"{rail} not back at the spacer before ack fell")
    report(f"checked {len(windows)} handshakes")
    return errors


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        errors = count_errors(read_wrdata(os.path.join(folder, "vectors.dat")),
                              read_vectors("benches/stim/vectors.state"),
                              report=lambda text: print(text, file=sys.stderr))
    except MeasureError as error:
        print(f"measure_vectors: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Count the AND plane bench errors."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import (MeasureError, crossings, extreme, first_crossing, read_wrdata,  # noqa: E402
                   signal, supply_level, value_at)

RECORD = "plane.dat"
PAIRS = ("a", "b", "c")
TERMS = 8
STRAY_LIMIT = 0.25
SELECTED_LIMIT = 0.75
DROOP_LIMIT = 0.25


def decode_vector(waves, instant, half):
    """Return the vector that the rails carry at one instant, a as the most significant bit."""
    time = waves["time"]
    vector = 0
    for name in PAIRS:
        true = value_at(time, signal(waves, f"v({name}_t)"), instant) > half
        false = value_at(time, signal(waves, f"v({name}_f)"), instant) > half
        if true == false:
            raise MeasureError(f"pair {name} at {int(true)}{int(false)} at evaluate entry, "
                               f"{instant * 1e9:.3f} ns")
        vector = 2 * vector + int(true)
    return vector


def evaluate_windows(waves, vdd):
    """Split the record at each eval_b fall, one window a vector."""
    time = signal(waves, "time")
    logic_half = supply_level(waves, "v(vlogic_src)") / 2
    entries = crossings(time, signal(waves, "v(eval_b)"), vdd / 2, False)
    if len(entries) != TERMS:
        raise MeasureError(f"eval_b fell {len(entries)} times, not {TERMS}")
    windows = []
    for index, start in enumerate(entries):
        end = entries[index + 1] if index + 1 < len(entries) else time[-1]
        windows.append(dict(index=index, start=float(start), end=float(end),
                            vector=decode_vector(waves, start, logic_half)))
    if sorted(window["vector"] for window in windows) != list(range(TERMS)):
        raise MeasureError("the vectors are not 0 to 7, each once: "
                           + " ".join(str(window["vector"]) for window in windows))
    return windows


def held_level(time, term, release, start, end, half):
    """Return the lowest level of a term over the late half of its release pulse.

    A term that is never released, or released too late to settle, reads as
    the level it reached, so it is short.
    """
    rise = first_crossing(time, release, half, True, start, end)
    if rise is None:
        return None, extreme(time, term, start, end, max)
    fall = first_crossing(time, release, half, False, rise, end)
    if fall is None:
        fall = end
    return rise, extreme(time, term, (rise + fall) / 2, fall, min)


def measure(waves, report=print):
    """Return the error count and the figures, and report each error as it is found."""
    time = signal(waves, "time")
    vdd = supply_level(waves)
    release = signal(waves, "v(release)")
    terms = [signal(waves, f"v(term{index})") for index in range(TERMS)]
    lines = [signal(waves, f"v(xdut.line{index})") for index in range(TERMS)]
    hit_term, hit = signal(waves, "v(hit_term)"), signal(waves, "v(xdut.hit)")
    errors = 0
    strays, selected, hit_terms, droops, hit_droops = [], [], [], [], []

    def error(window, text):
        nonlocal errors
        errors += 1
        report(f"found: vector {window['vector']}: {text}")

    for window in evaluate_windows(waves, vdd):
        vector, start, end = window["vector"], window["start"], window["end"]

        # check that every other term stays low
        peaks = {index: extreme(time, terms[index], start, end, max)
                 for index in range(TERMS) if index != vector}
        worst = max(peaks, key=peaks.get)
        strays.append(peaks[worst] / vdd)
        if peaks[worst] > STRAY_LIMIT * vdd:
            error(window, f"term{worst} reaches {peaks[worst]:.3f} V")

        # check that the selected term and hit_term are held high after release
        released, level = held_level(time, terms[vector], release, start, end, vdd / 2)
        _, hit_level = held_level(time, hit_term, release, start, end, vdd / 2)
        selected.append(level / vdd)
        hit_terms.append(hit_level / vdd)
        if released is None:
            error(window, "release never rose")
        elif min(level, hit_level) < SELECTED_LIMIT * vdd:
            error(window, f"term{vector} holds {level:.3f} V and hit_term {hit_level:.3f} V")

        # check the droop of the kept line and the hit line
        droop = (vdd - extreme(time, lines[vector], start, end, min)) / vdd
        hit_droop = (vdd - extreme(time, hit, start, end, min)) / vdd
        droops.append(droop)
        hit_droops.append(hit_droop)
        if max(droop, hit_droop) > DROOP_LIMIT:
            error(window, f"line{vector} droops {100 * droop:.1f}% and hit {100 * hit_droop:.1f}%")

    figures = dict(stray_term_pct=100 * max(strays),
                   selected_term_pct=100 * min(selected),
                   hit_term_pct=100 * min(hit_terms),
                   droop_pct=100 * max(droops),
                   hit_droop_pct=100 * max(hit_droops))
    return errors, figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        errors, figures = measure(read_wrdata(os.path.join(folder, RECORD)),
                                  report=lambda text: print(text, file=sys.stderr))
    except MeasureError as failure:
        print(f"measure_plane: {failure}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

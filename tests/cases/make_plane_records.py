#!/usr/bin/env python3
"""Write the synthetic records that tests/test_measure_plane.py reads."""

import os

import numpy as np

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "plane")
VDD = 1.8
NS = 1e-9
START = 3.0
PERIOD = 5.0
EDGE = 0.02
STOP = START + 8 * PERIOD
RAILS = ("a_t", "a_f", "b_t", "b_f", "c_t", "c_f")
TYPICAL = dict(droop=0.10, hit_droop=0.04, strays={}, level=VDD, hit_level=VDD, released=True,
               rails=None)


def pulse(points, rise, fall, high, low=0.0):
    """Add a pulse from low to high between rise and fall, with EDGE-wide ramps."""
    points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high),
               (fall - EDGE / 2, high), (fall + EDGE / 2, low)]


def dip(points, at, depth):
    """Add a dip of a line held at VDD down to VDD - depth, back after 0.5 ns."""
    points += [(at - EDGE / 2, VDD), (at + EDGE / 2, VDD - depth),
               (at + 0.5, VDD - depth), (at + 0.5 + EDGE, VDD)]


def rail_levels(vector):
    levels = []
    for bit in (vector >> 2 & 1, vector >> 1 & 1, vector & 1):
        levels += [bit, 1 - bit]
    return levels


def build(windows):
    """Return the breakpoints of every saved vector for a list of window plans."""
    signals = {"v(vdd_src)": [(0.0, VDD)], "v(vlogic_src)": [(0.0, VDD)]}
    for rail in RAILS:
        signals[f"v({rail})"] = [(0.0, 0.0)]
    signals["v(eval)"] = [(0.0, 0.0)]
    signals["v(eval_b)"] = [(0.0, VDD)]
    signals["v(release)"] = [(0.0, 0.0)]
    for index in range(8):
        signals[f"v(term{index})"] = [(0.0, 0.0)]
    signals["v(hit_term)"] = [(0.0, 0.0)]
    for index in range(8):
        signals[f"v(xdut.line{index})"] = [(0.0, VDD)]
    signals["v(xdut.hit)"] = [(0.0, VDD)]

    for number, window in enumerate(windows):
        plan = dict(TYPICAL, **window)
        base = START + PERIOD * number
        vector = plan["vector"]
        levels = plan["rails"] or rail_levels(vector)
        for rail, level in zip(RAILS, levels):
            if level:
                pulse(signals[f"v({rail})"], base, base + 3.6, VDD)
        pulse(signals["v(eval_b)"], base + 1.3, base + 4.1, 0.0, VDD)
        pulse(signals["v(eval)"], base + 1.4, base + 4.0, VDD)
        if plan["released"]:
            pulse(signals["v(release)"], base + 1.8, base + 3.8, VDD)
            pulse(signals[f"v(term{vector})"], base + 1.9, base + 3.9, plan["level"])
            pulse(signals["v(hit_term)"], base + 1.9, base + 3.9, plan["hit_level"])
        for term, peak in plan["strays"].items():
            signals[f"v(term{term})"] += [(base + 2.4, 0.0), (base + 2.5, peak), (base + 2.6, 0.0)]
        for line in range(8):
            if line == vector:
                dip(signals[f"v(xdut.line{line})"], base + 1.5, plan["droop"] * VDD)
            else:
                pulse(signals[f"v(xdut.line{line})"], base + 1.5, base + 4.2, 0.0, VDD)
        dip(signals["v(xdut.hit)"], base + 1.5, plan["hit_droop"] * VDD)
    return signals


def write_record(name, windows):
    signals = build(windows)
    grid = np.array(sorted({0.0, STOP} | {t for points in signals.values() for t, _ in points}))
    columns = [grid * NS]
    for points in signals.values():
        times, values = zip(*points)
        columns.append(np.interp(grid, np.array(times), np.array(values)))
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(" ".join(["time"] + list(signals)) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.7g}" for value in row) + "\n")


def plans(order=range(8), changes=None):
    """Return one plan a window, with changes keyed by window number."""
    changes = changes or {}
    return [dict(changes.get(number, {}), vector=vector) for number, vector in enumerate(order)]


def main():
    os.makedirs(HERE, exist_ok=True)

    # put every worst figure in the first window, then in the last of a shuffled order
    worst = dict(droop=0.20, hit_droop=0.08, level=0.9 * VDD)
    typical_stray = 0.05
    first = plans(changes={number: dict(strays={(number + 1) % 8: typical_stray})
                           for number in range(8)})
    first[0].update(worst, strays={1: 0.2})
    write_record("clean_worst_first.dat", first)
    shuffled = [5, 2, 7, 0, 3, 6, 1, 4]
    last = plans(shuffled, {number: dict(strays={(vector + 1) % 8: typical_stray})
                            for number, vector in enumerate(shuffled)})
    last[7].update(worst, strays={3: 0.2})
    write_record("clean_worst_last.dat", last)

    # break one rule in one vector
    write_record("stray.dat", plans(changes={3: dict(strays={6: 0.5})}))
    write_record("stray_twice.dat", plans(changes={3: dict(strays={0: 0.5, 6: 0.6})}))
    write_record("short.dat", plans(changes={2: dict(level=0.7 * VDD)}))
    write_record("hit_short.dat", plans(changes={6: dict(hit_level=0.7 * VDD)}))
    write_record("droop_over.dat", plans(changes={5: dict(droop=0.255)}))
    write_record("droop_under.dat", plans(changes={5: dict(droop=0.245)}))
    write_record("hit_droop_over.dat", plans(changes={1: dict(hit_droop=0.255)}))
    write_record("unreleased.dat", plans(changes={4: dict(released=False)}))
    write_record("all_rules.dat", plans(changes={0: dict(strays={5: 0.5}, level=0.5 * VDD,
                                                           droop=0.3)}))

    # give the bench stimulus faults that the measurement must refuse
    write_record("pair_11.dat", plans(changes={1: dict(rails=[1, 1, 0, 1, 1, 0])}))
    write_record("repeated.dat", plans([0, 1, 2, 3, 3, 5, 6, 7]))
    write_record("seven.dat", plans(range(7)))
    with open(os.path.join(HERE, "clean_worst_first.dat")) as handle:
        lines = handle.readlines()
    lines[40] = lines[40].replace("e", "x", 1)
    with open(os.path.join(HERE, "garbled.dat"), "w") as handle:
        handle.writelines(lines)


if __name__ == "__main__":
    main()

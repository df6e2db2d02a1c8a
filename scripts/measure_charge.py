#!/usr/bin/env python3
"""Print the charge, energy and peak-current figures of the charge bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import (MeasureError, extreme, handshake_windows, integrate,  # noqa: E402
                   print_figures, signal, supply_level)

SHUNT_OHM = 10.0
LEAD_S = 0.1e-9
WARMUP = 2


def spread_pct(values):
    values = np.asarray(values, dtype=float)
    mean = values.mean()
    if not mean > 0:
        raise MeasureError(f"mean {mean} is not positive")
    return float((values.max() - values.min()) / mean * 100)


def measure(waves, vectors):
    """Return the figures over every ordered pair after the warm-up vectors."""
    time = signal(waves, "time")
    vdd = supply_level(waves)
    current = (signal(waves, "v(vdd_src)") - signal(waves, "v(vdd)")) / SHUNT_OHM
    windows = handshake_windows(time, signal(waves, "v(req)"), vdd / 2, vectors)
    if len(windows) < WARMUP + 2:
        raise MeasureError(f"only {len(windows)} handshakes")

    # fix one window length a phase
    eval_length = min(w["req_fall"] - w["req_rise"] for w in windows)
    precharge_length = min(after["req_rise"] - before["req_fall"]
                           for before, after in zip(windows, windows[1:]))

    pairs, eval_charge, precharge_charge, eval_peak, precharge_peak = set(), [], [], [], []
    for before, after in zip(windows[WARMUP:], windows[WARMUP + 1:]):
        pairs.add((before["vector"], after["vector"]))
        start = before["req_fall"] - LEAD_S
        precharge_charge.append(integrate(time, current, start, start + precharge_length))
        precharge_peak.append(extreme(time, current, start, start + precharge_length, max))
        start = after["req_rise"] - LEAD_S
        eval_charge.append(integrate(time, current, start, start + eval_length))
        eval_peak.append(extreme(time, current, start, start + eval_length, max))
    if len(pairs) != len(eval_charge):
        raise MeasureError(f"{len(eval_charge)} pairs but only {len(pairs)} distinct")

    return dict(pairs=len(pairs),
                eval_charge_fc=float(np.mean(eval_charge)) * 1e15,
                precharge_charge_fc=float(np.mean(precharge_charge)) * 1e15,
                eval_spread_pct=spread_pct(eval_charge),
                precharge_spread_pct=spread_pct(precharge_charge),
                energy_pj=vdd * float(np.mean(np.add(eval_charge, precharge_charge))) * 1e12,
                peak_spread_pct=max(spread_pct(eval_peak), spread_pct(precharge_peak)))


def main():
    return print_figures("measure_charge", measure, "charge.dat", "benches/stim/charge.state")


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Print the charge, energy and peak-current figures of the charge bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import (MeasureError, extreme, handshake_windows, integrate,  # noqa: E402
                   print_figures, require_clean, signal, supply_level)

SHUNT_OHM = 10.0
LEAD_S = 0.1e-9
WARMUP = 2


def spread_pct(values):
    values = np.asarray(values, dtype=float)
    mean = values.mean()
    if not mean > 0:
        raise MeasureError(f"mean {mean} is not positive")
    return float((values.max() - values.min()) / mean * 100)


def pair_spans(windows):
    """Return each ordered pair after the warm-up vectors with its precharge and
    evaluate windows, as (before, after, precharge, evaluate)."""
    if len(windows) < WARMUP + 2:
        raise MeasureError(f"only {len(windows)} handshakes")

    # fix one window length a phase
    eval_length = min(w["req_fall"] - w["req_rise"] for w in windows)
    precharge_length = min(after["req_rise"] - before["req_fall"]
                           for before, after in zip(windows, windows[1:]))

    spans = []
    for before, after in zip(windows[WARMUP:], windows[WARMUP + 1:]):
        precharge = before["req_fall"] - LEAD_S
        evaluate = after["req_rise"] - LEAD_S
        spans.append((before, after, (precharge, precharge + precharge_length),
                      (evaluate, evaluate + eval_length)))
    return spans


def pair_records(waves, vectors):
    """Return the supply current, the windows, and each ordered pair after the warm-up
    vectors with its evaluate and precharge charge and peak current."""
    time = signal(waves, "time")
    vdd = supply_level(waves)
    current = (signal(waves, "v(vdd_src)") - signal(waves, "v(vdd)")) / SHUNT_OHM
    windows = handshake_windows(time, signal(waves, "v(req)"), vdd / 2, vectors)
    pairs = []
    for before, after, precharge, evaluate in pair_spans(windows):
        pairs.append(dict(before=before["vector"], after=after["vector"],
                          eval_charge=integrate(time, current, *evaluate),
                          eval_peak=extreme(time, current, *evaluate, max),
                          precharge_charge=integrate(time, current, *precharge),
                          precharge_peak=extreme(time, current, *precharge, max)))
    if len({(pair["before"], pair["after"]) for pair in pairs}) != len(pairs):
        raise MeasureError(f"{len(pairs)} pairs but not all distinct")
    return current, windows, pairs


def alarm_charges(waves, windows):
    """Return the alarm block's charge from vlogic over each pair's two windows."""
    time = signal(waves, "time")
    current = (signal(waves, "v(vlogic_src)") - signal(waves, "v(valarm)")) / SHUNT_OHM
    return [integrate(time, current, *precharge) + integrate(time, current, *evaluate)
            for _, _, precharge, evaluate in pair_spans(windows)]


def measure(waves, vectors):
    """Return the figures over every ordered pair after the warm-up vectors."""
    vdd = supply_level(waves)
    vlogic = supply_level(waves, "v(vlogic_src)")
    _, windows, pairs = pair_records(waves, vectors)
    require_clean(waves, windows[0]["req_rise"])
    alarm_charge = alarm_charges(waves, windows)
    eval_charge = [pair["eval_charge"] for pair in pairs]
    precharge_charge = [pair["precharge_charge"] for pair in pairs]
    return dict(pairs=len(pairs),
                eval_charge_fc=float(np.mean(eval_charge)) * 1e15,
                precharge_charge_fc=float(np.mean(precharge_charge)) * 1e15,
                eval_spread_pct=spread_pct(eval_charge),
                precharge_spread_pct=spread_pct(precharge_charge),
                energy_pj=vdd * float(np.mean(np.add(eval_charge, precharge_charge))) * 1e12,
                alarm_energy_pj=vlogic * float(np.mean(alarm_charge)) * 1e12,
                peak_spread_pct=max(spread_pct([pair["eval_peak"] for pair in pairs]),
                                    spread_pct([pair["precharge_peak"] for pair in pairs])))


def main():
    return print_figures("measure_charge", measure, "charge.dat", "benches/stim/charge.state")


if __name__ == "__main__":
    sys.exit(main())

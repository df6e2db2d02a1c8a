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
# the low-pass probe node carries 1 V for each mA of shunt current
LOWPASS_OHM = 1000.0
# the grid on which the mean traces are compared
TRACE_STEP_S = 1e-12
# how far either side of a peak the record's step is read
PEAK_SPAN_S = 10e-12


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


def supply_current(waves):
    """Return the array's supply current through its shunt."""
    return (signal(waves, "v(vdd_src)") - signal(waves, "v(vdd)")) / SHUNT_OHM


def pair_records(waves, vectors):
    """Return the supply current, the windows, and each ordered pair after the warm-up
    vectors with its evaluate and precharge charge and peak current."""
    time = signal(waves, "time")
    vdd = supply_level(waves)
    current = supply_current(waves)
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


def phase_peaks(time, current, spans):
    """Return the evaluate and the precharge peak of current in each pair's windows."""
    return ([extreme(time, current, *evaluate, max) for _, _, _, evaluate in spans],
            [extreme(time, current, *precharge, max) for _, _, precharge, _ in spans])


def peak_spread(time, current, spans):
    """Return the spread of the evaluate peaks, of the precharge peaks, and the larger."""
    eval_peaks, precharge_peaks = phase_peaks(time, current, spans)
    eval_spread, precharge_spread = spread_pct(eval_peaks), spread_pct(precharge_peaks)
    return eval_spread, precharge_spread, max(eval_spread, precharge_spread)


def trace_deviation_pct(time, current, spans):
    """Return the largest deviation of one vector's mean current trace from the mean
    trace of all, as a percentage of the phase's mean peak, over both phases.

    Each window is sampled on a 1 ps grid from its start (req rise or req fall less
    the lead) by linear interpolation of the record. In evaluate a window belongs to
    the vector that it evaluates, in precharge to the vector that it precharges; each
    vector's windows are averaged point by point, and the figure is the largest
    absolute difference between that mean trace and the mean over all windows,
    divided by the mean of the phase's peaks.
    """
    worst = 0.0
    for phase, owner in ((3, 1), (2, 0)):
        length = min(span[phase][1] - span[phase][0] for span in spans)
        grid = np.arange(0.0, length, TRACE_STEP_S)
        traces = np.array([np.interp(span[phase][0] + grid, time, current) for span in spans])
        owners = np.array([span[owner]["vector"] for span in spans])
        peaks = [extreme(time, current, *span[phase], max) for span in spans]
        mean_peak = float(np.mean(peaks))
        if not mean_peak > 0:
            raise MeasureError(f"mean peak {mean_peak} is not positive")
        overall = traces.mean(axis=0)
        for vector in sorted(set(owners)):
            deviation = np.abs(traces[owners == vector].mean(axis=0) - overall).max()
            worst = max(worst, float(deviation) / mean_peak * 100)
    return worst


def peak_steps_ps(time, current, spans, phase):
    """Return the largest record step within 10 ps either side of each peak of one phase
    (3 evaluate, 2 precharge), the worst over the pairs, in ps."""
    worst = 0.0
    for span in spans:
        start, stop = span[phase]
        inside = np.nonzero((time > start) & (time < stop))[0]
        peak = time[inside[np.argmax(current[inside])]]
        near = (time >= peak - PEAK_SPAN_S) & (time <= peak + PEAK_SPAN_S)
        index = np.nonzero(near)[0]
        # include the steps into and out of the span
        index = np.arange(max(index[0] - 1, 0), min(index[-1] + 2, len(time)))
        worst = max(worst, float(np.diff(time[index]).max()))
    return worst * 1e12


def bounded_peaks(time, current, bound, spans, phase):
    """Count the peaks of one phase (3 evaluate, 2 precharge) where the step bound is on."""
    count = 0
    for span in spans:
        start, stop = span[phase]
        inside = np.nonzero((time > start) & (time < stop))[0]
        count += int(bound[inside[np.argmax(current[inside])]] > 0.5)
    return count


def checker_figures(waves, spans, eval_charge, precharge_charge, vdd, energy):
    """Return the checker's own charge in each phase, its spread over the pairs, and its
    share of each phase and of the energy, from its 0 V source."""
    time = signal(waves, "time")
    current = signal(waves, "i(vchk)")
    own_eval = np.array([integrate(time, current, *evaluate) for _, _, _, evaluate in spans])
    own_precharge = np.array([integrate(time, current, *precharge) for _, _, precharge, _ in spans])
    figures = {}
    for phase, own, whole in (("eval", own_eval, eval_charge), ("precharge", own_precharge,
                                                                   precharge_charge)):
        mean_whole = float(np.mean(whole))
        figures[f"checker_{phase}_charge_fc"] = float(own.mean()) * 1e15
        figures[f"checker_{phase}_spread_fc"] = float(own.max() - own.min()) * 1e15
        # against the array's own phase charge, so it reads beside eval_spread_pct
        figures[f"checker_{phase}_spread_pct"] = float(own.max() - own.min()) / mean_whole * 100
        figures[f"checker_{phase}_share_pct"] = float(own.mean()) / mean_whole * 100
    figures["checker_energy_pj"] = vdd * float(np.mean(own_eval + own_precharge)) * 1e12
    figures["checker_energy_share_pct"] = figures["checker_energy_pj"] / energy * 100
    return figures


def measure(waves, vectors):
    """Return the figures over every ordered pair after the warm-up vectors."""
    vdd = supply_level(waves)
    vlogic = supply_level(waves, "v(vlogic_src)")
    time = signal(waves, "time")
    current, windows, pairs = pair_records(waves, vectors)
    require_clean(waves, windows[0]["req_rise"])
    spans = pair_spans(windows)
    alarm_charge = alarm_charges(waves, windows)
    eval_charge = [pair["eval_charge"] for pair in pairs]
    precharge_charge = [pair["precharge_charge"] for pair in pairs]
    energy = vdd * float(np.mean(np.add(eval_charge, precharge_charge))) * 1e12
    eval_peak, precharge_peak, peak = peak_spread(time, current, spans)
    figures = dict(pairs=len(pairs),
                   eval_charge_fc=float(np.mean(eval_charge)) * 1e15,
                   precharge_charge_fc=float(np.mean(precharge_charge)) * 1e15,
                   eval_spread_pct=spread_pct(eval_charge),
                   precharge_spread_pct=spread_pct(precharge_charge),
                   energy_pj=energy,
                   alarm_energy_pj=vlogic * float(np.mean(alarm_charge)) * 1e12,
                   peak_spread_pct=peak,
                   peak_eval_spread_pct=eval_peak,
                   peak_precharge_spread_pct=precharge_peak)
    # the record's step around each peak, and the peaks inside a bound window
    bound = signal(waves, "v(bound)")
    figures["peak_eval_step_ps"] = peak_steps_ps(time, current, spans, 3)
    figures["peak_precharge_step_ps"] = peak_steps_ps(time, current, spans, 2)
    figures["peaks_eval_bounded"] = bounded_peaks(time, current, bound, spans, 3)
    figures["peaks_precharge_bounded"] = bounded_peaks(time, current, bound, spans, 2)
    figures["trace_dev_pct"] = trace_deviation_pct(time, current, spans)
    # the same through the deck's 50 ps low-pass
    filtered = signal(waves, "v(ilp)") / LOWPASS_OHM
    figures["peak_lp_spread_pct"] = peak_spread(time, filtered, spans)[2]
    figures["trace_dev_lp_pct"] = trace_deviation_pct(time, filtered, spans)
    figures.update(checker_figures(waves, spans, eval_charge, precharge_charge, vdd, energy))
    return figures


def main():
    return print_figures("measure_charge", measure, "charge.dat", "benches/stim/charge.state")


if __name__ == "__main__":
    sys.exit(main())

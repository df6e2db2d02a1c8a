#!/usr/bin/env python3
"""Stage delays and block charges of the model's block decks, and the model against the array."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import (MeasureError, crossings, expected_word, false_flags,  # noqa: E402
                   first_crossing, integrate, require_clean, signal, supply_level, value_at)

LEAD_S = 0.1e-9
SHUNT_OHM = 10.0
RAILS = ("a_t", "a_f", "b_t", "b_f", "c_t", "c_f")
OUTPUTS = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")
POSITIONS = 8
NS = 1e-9
FC = 1e-15
COLUMN_START_NS = 3.0

# the column deck's held columns and checkers
# Checkers 0 to 2 watch a fired and a held rail in each pair. Checker 3 watches
# columns 18 to 23, which all hold.
HELD_COLUMNS = range(9, 18)
CLEAN_CHECKERS = range(3)
ALL_LOW_CHECKER = 3
CHECKERS = 4


def kept_minterm(code):
    """Return the minterm line that a code leaves high, or None when a pair is at 11.

    code maps each rail to 0 or 1. A pair at 00 leaves two lines high and never
    releases the OR plane, so it is refused.
    """
    kept = []
    for minterm in range(POSITIONS):
        bits = (minterm >> 2 & 1, minterm >> 1 & 1, minterm & 1)
        pulled = [f"{name}_f" if bit else f"{name}_t" for name, bit in zip("abc", bits)]
        if not any(code[rail] for rail in pulled):
            kept.append(minterm)
    if len(kept) > 1:
        raise MeasureError("a pair is at 00, so the code never releases the OR plane")
    return kept[0] if kept else None


def positive(charge):
    """Return the charge a net draws from the supply, which is none while it falls."""
    return max(charge, 0.0)


def edge(time, values, level, rising, start, stop, what):
    """Return the first crossing inside [start, stop), or fail naming the edge."""
    found = first_crossing(time, values, level, rising, start, stop)
    if found is None:
        raise MeasureError(f"{what} never {'rose' if rising else 'fell'} "
                           f"between {start / NS:.3f} and {stop / NS:.3f} ns")
    return found


def phase_windows(rises, falls):
    """Return the evaluate and precharge window lengths of the charge bench.

    Each evaluate window is as long as the shortest req pulse and each
    precharge window as long as the shortest gap from req fall to the next
    req rise, so every phase is judged over the same time.
    """
    eval_length = min(fall - rise for rise, fall in zip(rises, falls))
    precharge_length = min(nxt - fall for fall, nxt in zip(falls, rises[1:]))
    if not eval_length > 0 or not precharge_length > 0:
        raise MeasureError("req pulses overlap")
    return eval_length, precharge_length


def req_edges(time, req, half, count):
    """Return the req rises and falls of count handshakes and the rise that follows them."""
    rises = crossings(time, req, half, True)
    falls = crossings(time, req, half, False)
    if len(rises) != count + 1:
        raise MeasureError(f"req rose {len(rises)} times, not {count + 1}")
    paired = []
    for index in range(count):
        after = falls[(falls > rises[index]) & (falls < rises[index + 1])]
        if not after.size:
            raise MeasureError(f"handshake {index}: req never fell")
        paired.append(float(after[0]))
    return [float(rise) for rise in rises], paired


def plane_handshakes(waves, codes):
    """Return the edge times and phase charges of each handshake of the plane deck.

    codes lists the rail levels that the driver set, one dict a handshake. The
    record must hold one more req rise, which closes the last precharge phase.
    """
    time = signal(waves, "time")
    vdd = supply_level(waves)
    half = vdd / 2
    logic_half = supply_level(waves, "v(vlogic_src)") / 2
    rises, falls = req_edges(time, signal(waves, "v(req)"), half, len(codes))
    eval_length, precharge_length = phase_windows(rises, falls)
    evl, release = signal(waves, "v(eval)"), signal(waves, "v(release)")
    ack, hit_term = signal(waves, "v(ack)"), signal(waves, "v(hit_term)")
    misses = [signal(waves, f"v(miss_{name})") for name in "abc"]
    currents = {name: signal(waves, f"i(v{name})") for name in
                ("hs_supply", "plane_supply", "eval", "eval_b", "release", "ack", "hit_term")}
    currents.update({f"term{k}": signal(waves, f"i(vterm{k})") for k in range(POSITIONS)})

    handshakes = []
    for index, code in enumerate(codes):
        rise, fall, end = rises[index], falls[index], rises[index + 1]
        label = f"handshake {index}"
        for rail in RAILS:
            level = int(value_at(time, signal(waves, f"v({rail})"), rise) > logic_half)
            if level != code[rail]:
                raise MeasureError(f"{label}: {rail} is {level} at req rise, not {code[rail]}")
        kept = kept_minterm(code)

        # take the evaluate edges in their order
        eval_rise = edge(time, evl, half, True, rise, fall, f"{label}: eval")
        last_miss = max(edge(time, miss, half, False, eval_rise, fall, f"{label}: miss_{name}")
                        for name, miss in zip("abc", misses))
        release_rise = edge(time, release, half, True, last_miss, fall, f"{label}: release")
        ack_rise = edge(time, ack, half, True, release_rise, end, f"{label}: ack")
        record = dict(index=index, kept=kept, req_rise=rise, req_fall=fall,
                      eval_rise=eval_rise, last_miss=last_miss, release_rise=release_rise,
                      ack_rise=ack_rise,
                      eval_fall=edge(time, evl, half, False, fall, end, f"{label}: eval"),
                      ack_fall=edge(time, ack, half, False, fall, end, f"{label}: ack"),
                      hit_rise=edge(time, hit_term, half, True, release_rise, fall,
                                    f"{label}: hit_term"))
        if kept is not None:
            term = signal(waves, f"v(term{kept})")
            record["term_rise"] = edge(time, term, half, True, release_rise, fall,
                                       f"{label}: term{kept}")
            record["term_fall"] = edge(time, term, half, False, fall, end, f"{label}: term{kept}")

        # integrate every block over the two windows
        for phase, start, length in (("eval", rise, eval_length),
                                     ("precharge", fall, precharge_length)):
            begin = start - LEAD_S
            record[phase] = {name: integrate(time, current, begin, begin + length)
                             for name, current in currents.items()}
        handshakes.append(record)
    return dict(handshakes=handshakes, eval_length=eval_length,
                precharge_length=precharge_length)


def mean(values, what):
    values = list(values)
    if not values:
        raise MeasureError(f"no handshake gives {what}")
    return float(np.mean(values))


def plane_parameters(plane):
    """Return the plane deck's stage delays in ns and block charges in fC.

    A kept handshake gives the delays and the charges of a valid word, and a
    handshake with a pair at 11 gives the plane's charges when every minterm
    line falls.
    """
    kept = [record for record in plane["handshakes"] if record["kept"] is not None]
    all_low = [record for record in plane["handshakes"] if record["kept"] is None]

    def stage(first, second):
        return mean(((record[second] - record[first]) / NS for record in kept),
                    f"{first} to {second}")

    params = dict(req_eval_ns=stage("req_rise", "eval_rise"),
                  eval_lines_ns=stage("eval_rise", "last_miss"),
                  release_ns=stage("last_miss", "release_rise"),
                  term_ns=stage("release_rise", "term_rise"),
                  ack_ns=stage("release_rise", "ack_rise"),
                  term_fall_ns=stage("req_fall", "term_fall"),
                  ack_fall_ns=stage("req_fall", "ack_fall"))

    # split each supply into the nets it charges and the rest
    def charges(record, phase):
        q = record[phase]
        nets = {net: positive(q[net]) for net in ("eval", "eval_b", "release", "ack")}
        term = positive(q[f"term{record['kept']}"]) if record["kept"] is not None else 0.0
        hit = positive(q["hit_term"])
        return dict(handshake=q["hs_supply"] - sum(nets.values()),
                    plane=q["plane_supply"] - term - hit,
                    term=term, hit_term=hit,
                    **{f"{net}_net": value for net, value in nets.items()})

    for phase in ("eval", "precharge"):
        split = [charges(record, phase) for record in kept]
        for block in ("handshake", "eval_net", "eval_b_net", "release_net", "ack_net", "plane"):
            params[f"{block}_{phase}_fc"] = mean((row[block] / FC for row in split), block)
        params[f"plane_all_low_{phase}_fc"] = mean(
            (charges(record, phase)["plane"] / FC for record in all_low), "a pair at 11")
    params["term_fc"] = mean((charges(record, "eval")["term"] / FC for record in kept), "term")
    params["hit_term_fc"] = mean((charges(record, "eval")["hit_term"] / FC for record in kept),
                                 "hit_term")
    return params


def column_schedule(plane):
    """Return the replay times of the column deck in ns after a nominal req rise.

    The deck raises req, eval, the terms and ack, then lowers them, as the
    plane deck did on its kept handshakes, and ends after one precharge window.
    """
    kept = [record for record in plane["handshakes"] if record["kept"] is not None]

    def after_req(name):
        return mean(((r[name] - r["req_rise"]) / NS for r in kept), name)

    schedule = {name: after_req(name) for name in ("eval_rise", "term_rise", "ack_rise",
                                                   "req_fall", "eval_fall", "term_fall",
                                                   "ack_fall")}
    schedule["precharge_length"] = plane["precharge_length"] / NS
    return schedule


def check_schedule(schedule):
    """Fail unless the schedule's edges come in the order of a handshake."""
    orders = (("eval_rise", "term_rise"), ("eval_rise", "ack_rise"), ("term_rise", "req_fall"),
              ("ack_rise", "req_fall"), ("req_fall", "eval_fall"), ("req_fall", "term_fall"),
              ("req_fall", "ack_fall"))
    if not schedule["eval_rise"] > 0:
        raise MeasureError("the column schedule is out of order: eval rises before req")
    for first, second in orders:
        if not schedule[first] < schedule[second]:
            raise MeasureError(f"the column schedule is out of order: {first} at "
                               f"{schedule[first]:.3f} ns, {second} at {schedule[second]:.3f} ns")


def write_column_source(schedule, out, start_ns=COLUMN_START_NS, tail_ns=1.0):
    """Write the d_source table of the column deck from a schedule.

    Times count from a nominal req rise at start_ns, once the supplies are up.
    Returns the finish time in ns.
    """
    check_schedule(schedule)
    names = ("eval", "ack", "req", "terms")
    edges = [(start_ns, "req", 1), (start_ns + schedule["req_fall"], "req", 0)]
    for name, key in (("eval", "eval"), ("terms", "term"), ("ack", "ack")):
        edges += [(start_ns + schedule[f"{key}_rise"], name, 1),
                  (start_ns + schedule[f"{key}_fall"], name, 0)]
    finish = start_ns + schedule["req_fall"] + schedule["precharge_length"] + tail_ns

    out.write("* amiplan model column deck stimulus, written by scripts/model_bench.py\n")
    out.write("* time         finish eval ack req term0..term7\n")
    levels = dict.fromkeys(names, 0)
    rows = [(0.0, 0, dict(levels))]
    for time_ns, name, level in sorted(edges):
        levels[name] = level
        if abs(time_ns - rows[-1][0]) < 1e-4:
            rows[-1] = (rows[-1][0], 0, dict(levels))
        else:
            rows.append((time_ns, 0, dict(levels)))
    rows.append((finish, 1, dict(levels)))
    for time_ns, finished, row in rows:
        bits = [finished, row["eval"], row["ack"], row["req"]] + [row["terms"]] * POSITIONS
        out.write(f"{time_ns:.4f}e-9".ljust(14) + " ".join(f"{bit}s" for bit in bits) + "\n")
    return finish


def column_windows(waves, schedule, start_ns=COLUMN_START_NS):
    """Return the req edges and the two charge windows of the column deck.

    Edges before the nominal req rise are skipped, because the latches that
    play the deck glitch while their supply ramps. The evaluate window ends
    where the precharge window starts, at the deck's own req fall, because
    the req latch delays its two edges differently, so the deck's req pulse
    is not quite the plane deck's.
    """
    time = signal(waves, "time")
    half = supply_level(waves) / 2
    req = signal(waves, "v(req)")
    rises = crossings(time, req, half, True)
    rises = [float(t) for t in rises[rises >= start_ns * NS]]
    if len(rises) != 1:
        raise MeasureError(f"req rose {len(rises)} times after {start_ns} ns, not once")
    req_rise = rises[0]
    req_fall = edge(time, req, half, False, req_rise, time[-1], "req")
    return dict(req_rise=req_rise, req_fall=req_fall,
                eval=(req_rise - LEAD_S, req_fall - req_rise),
                precharge=(req_fall - LEAD_S, schedule["precharge_length"] * NS))


def window_charge(waves, name, window):
    time = signal(waves, "time")
    begin, length = window
    return integrate(time, signal(waves, name), begin, begin + length)


def checker_charges(waves, schedule):
    """Return each checker's supply charge in fC, one dict of both phases a checker.

    Fails if any checker pulled its flag_n below vlogic/2 from the first req
    rise on, because a flag discharges nodes that a clean handshake keeps.
    """
    windows = column_windows(waves, schedule)
    names = tuple(f"flag_n{k}" for k in range(CHECKERS))
    found = false_flags(waves, windows["req_rise"], names=names)
    if found:
        raise MeasureError(f"{found[0][1]}, so the checkers' charge is not a clean one")
    return [{phase: window_charge(waves, f"i(vchk{k}_supply)", windows[phase]) / FC
             for phase in ("eval", "precharge")} for k in range(CHECKERS)]


def column_parameters(waves, schedule):
    """Return the column deck's stage delays in ns and block charges in fC.

    Column k fires through position k and its edges give position k's stages.
    The held columns beside fired rails give a held column's charge, and the
    checkers give the checker's charge for a valid word and for a pair at 11.
    A column returns once eval and its term are both low, so a weak pulldown
    can let it rise before the term falls, and its return time is then
    negative.
    """
    time = signal(waves, "time")
    half = supply_level(waves) / 2
    windows = column_windows(waves, schedule)
    req_rise = windows["req_rise"]
    evl = signal(waves, "v(eval)")
    eval_rise = edge(time, evl, half, True, req_rise, windows["req_fall"], "eval")
    eval_fall = edge(time, evl, half, False, eval_rise, time[-1], "eval")

    params = {}
    for k in range(POSITIONS):
        supply = {phase: window_charge(waves, f"i(vcol{k}_supply)", windows[phase])
                  for phase in ("eval", "precharge")}
        rail = positive(window_charge(waves, f"i(vout{k})", windows["eval"]))
        term = signal(waves, f"v(term{k})")
        column = signal(waves, f"v(xcol{k}.col)")
        out = signal(waves, f"v(out{k})")
        label = f"column {k}"
        term_rise = edge(time, term, half, True, eval_rise, eval_fall, f"{label}: term")
        column_fall = edge(time, column, half, False, term_rise, time[-1], label)
        out_rise = edge(time, out, half, True, column_fall, time[-1], f"{label}: output")
        term_fall = edge(time, term, half, False, eval_fall, time[-1], f"{label}: term")
        column_rise = edge(time, column, half, True, eval_fall, time[-1], label)
        out_fall = edge(time, out, half, False, column_rise, time[-1], f"{label}: output")
        params[f"column_ns_{k}"] = (column_fall - term_rise) / NS
        params[f"output_ns_{k}"] = (out_rise - column_fall) / NS
        params[f"column_return_ns_{k}"] = (column_rise - term_fall) / NS
        params[f"output_return_ns_{k}"] = (out_fall - column_rise) / NS
        params[f"column_eval_fc_{k}"] = (supply["eval"] - rail) / FC
        params[f"rail_fc_{k}"] = rail / FC
        params[f"column_precharge_fc_{k}"] = supply["precharge"] / FC

    # average the held columns and the clean checkers
    for phase in ("eval", "precharge"):
        params[f"column_held_{phase}_fc"] = mean(
            (window_charge(waves, f"i(vcol{n}_supply)", windows[phase]) / FC
             for n in HELD_COLUMNS), "a held column")
    checkers = checker_charges(waves, schedule)
    for phase in ("eval", "precharge"):
        params[f"checker_{phase}_fc"] = mean((checkers[k][phase] for k in CLEAN_CHECKERS),
                                             "a clean checker")
        params[f"checker_all_low_{phase}_fc"] = checkers[ALL_LOW_CHECKER][phase]
    return params


def array_handshakes(waves, vectors):
    """Return the delay and phase charges of each vector of the array run.

    The delay runs from req rise to the last of the three expected rails. The
    last vector has no precharge window, because the run stops before it. A
    run in which flag_n falls or the alarm rises gives no rows.
    """
    time = signal(waves, "time")
    vdd = supply_level(waves)
    half = vdd / 2
    current = (signal(waves, "v(vdd_src)") - signal(waves, "v(vdd)")) / SHUNT_OHM
    req = signal(waves, "v(req)")
    rises = [float(t) for t in crossings(time, req, half, True)]
    falls = [float(t) for t in crossings(time, req, half, False)]
    if len(rises) != len(vectors) or len(falls) != len(vectors):
        raise MeasureError(f"req rose {len(rises)} and fell {len(falls)} times "
                           f"for {len(vectors)} vectors")
    if any(not rise < fall for rise, fall in zip(rises, falls)):
        raise MeasureError("req falls before it rises")
    require_clean(waves, rises[0])
    eval_length, precharge_length = phase_windows(rises, falls)

    rows = []
    for index, (vector, rise, fall) in enumerate(zip(vectors, rises, falls)):
        end = rises[index + 1] if index + 1 < len(rises) else time[-1]
        valid = []
        for name, bit in zip("sdp", expected_word(vector)):
            rail = signal(waves, f"v({name}_{'t' if bit else 'f'})")
            valid.append(edge(time, rail, half, True, rise, end, f"vector {vector}: {name} rail"))
        begin = rise - LEAD_S
        row = dict(vector=vector, delay_ns=(max(valid) - rise) / NS,
                   eval_fc=integrate(time, current, begin, begin + eval_length) / FC,
                   precharge_fc=None)
        if index + 1 < len(rises):
            begin = fall - LEAD_S
            row["precharge_fc"] = integrate(time, current, begin, begin + precharge_length) / FC
        rows.append(row)
    return rows


def read_model_output(text):
    """Return one row a vector from the model's Icarus run.

    Each line reads "vector V word W delay_ns D eval_fc E precharge_fc P", with
    W the six output rails s_t s_f d_t d_f p_t p_f as captured at ack rise.
    """
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "vector":
            continue
        if len(fields) != 10 or fields[2::2] != ["word", "delay_ns", "eval_fc", "precharge_fc"]:
            raise MeasureError(f"garbled model line: {line.strip()}")
        try:
            vector = int(fields[1])
            word = [int(bit) for bit in fields[3]]
            values = [float(field) for field in fields[5::2]]
        except ValueError as error:
            raise MeasureError(f"garbled model line: {line.strip()}") from error
        if len(word) != len(OUTPUTS) or not all(np.isfinite(values)):
            raise MeasureError(f"garbled model line: {line.strip()}")
        rows.append(dict(vector=vector, word=dict(zip(OUTPUTS, word)), delay_ns=values[0],
                         eval_fc=values[1], precharge_fc=values[2]))
    return rows


def model_word_errors(row):
    """Return the rails of a model word that differ from the vector's expected word."""
    wrong = []
    for name, bit in zip("sdp", expected_word(row["vector"])):
        if row["word"][f"{name}_t"] != bit:
            wrong.append(f"{name}_t")
        if row["word"][f"{name}_f"] != 1 - bit:
            wrong.append(f"{name}_f")
    return wrong


def compare(model_rows, array_rows):
    """Return the model's worst delay and charge errors against the array, in %.

    The rows are matched by vector, and every vector of the array run must
    have its model row with a correct word.
    """
    model = {row["vector"]: row for row in model_rows}
    if len(model) != len(model_rows):
        raise MeasureError("the model gave a vector twice")
    delay_errors, charge_errors = [], []
    for row in array_rows:
        vector = row["vector"]
        if vector not in model:
            raise MeasureError(f"the model gave no row for vector {vector}")
        found = model[vector]
        wrong = model_word_errors(found)
        if wrong:
            raise MeasureError(f"the model's word for vector {vector} is wrong on "
                               + " ".join(wrong))
        if not row["delay_ns"] > 0 or not found["delay_ns"] > 0:
            raise MeasureError(f"vector {vector}: a delay is not positive")
        delay_errors.append(abs(found["delay_ns"] - row["delay_ns"]) / row["delay_ns"] * 100)
        phases = ("eval_fc", "precharge_fc") if row["precharge_fc"] is not None else ("eval_fc",)
        for phase in phases:
            if not row[phase] > 0:
                raise MeasureError(f"vector {vector}: the array's {phase} is not positive")
            charge_errors.append(abs(found[phase] - row[phase]) / row[phase] * 100)
    return dict(delay_error_pct=max(delay_errors),
                charge_error_pct=max(charge_errors),
                model_delay_ns=max(model[row["vector"]]["delay_ns"] for row in array_rows),
                array_delay_ns=max(row["delay_ns"] for row in array_rows),
                model_eval_charge_fc=float(np.mean([model[r["vector"]]["eval_fc"]
                                                    for r in array_rows])),
                array_eval_charge_fc=float(np.mean([r["eval_fc"] for r in array_rows])),
                model_precharge_charge_fc=float(np.mean([model[r["vector"]]["precharge_fc"]
                                                         for r in array_rows
                                                         if r["precharge_fc"] is not None])),
                array_precharge_charge_fc=float(np.mean([r["precharge_fc"] for r in array_rows
                                                         if r["precharge_fc"] is not None])))


def write_parameters(params, out, corner):
    out.write(f"# amiplan model parameters at {corner}, delays in ns and charges in fC\n")
    for name in sorted(params):
        value = params[name]
        if not np.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        out.write(f"{name} {value:.6g}\n")


def read_parameters(path):
    """Return the name and value of every line of a parameter file."""
    params = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if not fields or fields[0].startswith("#"):
                    continue
                if len(fields) != 2 or fields[0] in params:
                    raise MeasureError(f"{path}: garbled parameter line: {line.strip()}")
                params[fields[0]] = float(fields[1])
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: garbled parameter line: {error}") from error
    return params

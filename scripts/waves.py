"""Waveform reading and the small measurements that the amiplan benches share."""

import math
import os
import sys

import numpy as np

class MeasureError(Exception):
    """A waveform or stimulus file that can't give the figure asked of it."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Leading lines that start with * are skipped, so that a synthetic record can
    name its generator.
    """
    try:
        with open(path) as handle:
            header = handle.readline()
            while header.startswith("*"):
                header = handle.readline()
            header = header.split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no wrdata header with time first")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, not {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(header)}


def signal(waves, name):
    """Return one saved vector, failing if the bench did not save it."""
    if name not in waves:
        raise MeasureError(f"vector {name} was not saved")
    return waves[name]


def supply_level(waves, name="v(vdd_src)"):
    """Return the settled supply voltage, the last value of its source node."""
    level = float(signal(waves, name)[-1])
    if not level > 0:
        raise MeasureError(f"{name} ends at {level} V")
    return level


def crossings(time, values, level, rising):
    """Return every time that values cross level in one direction, interpolated."""
    below = values < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def first_crossing(time, values, level, rising, start, stop=math.inf):
    """Return the first crossing inside [start, stop), or None."""
    found = crossings(time, values, level, rising)
    found = found[(found >= start) & (found < stop)]
    return float(found[0]) if found.size else None


def value_at(time, values, instant):
    """Return values interpolated at one instant inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:.4g} s is outside the record")
    return float(np.interp(instant, time, values))


def extreme(time, values, start, stop, pick):
    """Return the max or min of values over [start, stop], ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([value_at(time, values, start)], values[inside],
                             [value_at(time, values, stop)]))
    return float(pick(points))


def integrate(time, values, start, stop):
    """Return the trapezoid integral of values over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, values, start)], values[inside],
                        [value_at(time, values, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def false_flags(waves, start, stop=math.inf, names=("flag_n", "alarm")):
    """Return (instant, text) for each time flag_n is below vlogic/2 or the alarm above it.

    A signal already past the threshold at start is reported at start, then
    every further crossing in [start, stop) is reported.
    """
    time = signal(waves, "time")
    logic_half = supply_level(waves, "v(vlogic_src)") / 2
    found = []
    for name in names:
        values = signal(waves, f"v({name})")
        raised = name == "alarm"
        side = "above" if raised else "below"
        if (value_at(time, values, start) > logic_half) == raised:
            found.append((start, f"{name} is {side} vlogic/2 at {start * 1e9:.3f} ns"))
        for instant in crossings(time, values, logic_half, raised):
            if start < instant < stop:
                found.append((float(instant), f"{name} {'rises' if raised else 'falls'} {side} vlogic/2 "
                                              f"at {instant * 1e9:.3f} ns"))
    return sorted(found)


def require_clean(waves, start):
    """Fail a run in which flag_n or the alarm reads as raised from start to the end."""
    found = false_flags(waves, start)
    if found:
        raise MeasureError(f"{found[0][1]} in a clean run ({len(found)} false flags from the first "
                           "req rise on), so the run gives no figure")


def read_vectors(path):
    """Return the vector sequence of a driver state file, in state order."""
    vectors = []
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if not fields or fields[0].startswith("*"):
                    continue
                if len(fields) != 8 or fields[6] != "->":
                    raise MeasureError(f"{path}: garbled state line: {line.strip()}")
                state, running = int(fields[0]), fields[1]
                bits = [field[0] for field in fields[2:5]]
                if running == "1s" and fields[5] == "0":
                    if state != len(vectors) + 1:
                        raise MeasureError(f"{path}: state {state} out of order")
                    vectors.append(int("".join(bits), 2))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: garbled state line: {error}") from error
    if not vectors or any(not 0 <= vector <= 7 for vector in vectors):
        raise MeasureError(f"{path}: no vectors, or one outside 0..7")
    return vectors


def handshake_windows(time, req, level, vectors, lead=0.5e-9):
    """Split a record into one window a req pulse, each tagged with its vector.

    A window starts lead seconds before its req rise and ends at the next req
    rise, or at the end of the record.
    """
    rises = crossings(time, req, level, True)
    falls = crossings(time, req, level, False)
    if len(rises) != len(vectors):
        raise MeasureError(f"req rose {len(rises)} times for {len(vectors)} vectors")
    windows = []
    for index, (vector, rise) in enumerate(zip(vectors, rises)):
        end = rises[index + 1] if index + 1 < len(rises) else time[-1]
        after = falls[(falls > rise) & (falls < end)]
        if not after.size:
            raise MeasureError(f"handshake {index}: req never fell")
        windows.append(dict(index=index, vector=vector, start=max(rise - lead, time[0]),
                            req_rise=float(rise), req_fall=float(after[0]), end=float(end)))
    return windows


def expected_word(vector):
    """Return the expected (s, d, p) of a vector, a as the most significant bit."""
    a, b, c = vector >> 2 & 1, vector >> 1 & 1, vector & 1
    s = a ^ b ^ c
    d = (a & b) | (a & c) | (b & c)
    p = ((1 - a) & c) | (b & (1 - c)) | (a & (1 - b))
    return s, d, p


def word_errors(levels, vector):
    """Count wrong rails, non-complementary pairs and odd parity in one sampled word.

    levels maps each output rail (s_t, s_f, d_t, d_f, p_t, p_f) to 0 or 1.
    """
    errors = 0
    expected = dict(zip("sdp", expected_word(vector)))
    for name in "sdp":
        true, false = levels[f"{name}_t"], levels[f"{name}_f"]
        if true == false:
            errors += 1
        elif true != expected[name]:
            errors += 1
    if levels["s_t"] ^ levels["d_t"] ^ levels["p_t"]:
        errors += 1
    return errors


def print_figures(script, measure, record, states):
    """Run one bench measurement on its record and print its figures, or fail."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(read_wrdata(os.path.join(folder, record)), read_vectors(states))
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

#!/usr/bin/env python3
"""Count the startup bench errors."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402
from waves import (MeasureError, crossings, expected_word, extreme, first_crossing,  # noqa: E402
                   read_wrdata, signal, supply_level, value_at)

STIMULUS = "benches/stim/startup.spice"
RAILS = ("a_t", "a_f", "b_t", "b_f", "c_t", "c_f")
OUTPUTS = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")
TAIL = 3e-9
SETTLE = 1e-9
RUN_RE = re.compile(r"^\* run (\d+) (?:vector (\d+)|no request) (\S.*)$")


def ns(instant):
    return f"{instant * 1e9:.3f} ns"


def read_runs(path):
    """Return the vector and name of each run, from the run lines of the stimulus.

    A run without a request has None for its vector.
    """
    runs = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = RUN_RE.match(line.strip())
                if match:
                    vector = None if match[2] is None else int(match[2])
                    runs[int(match[1])] = (vector, match[3])
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if not runs:
        raise MeasureError(f"{path}: no run lines")
    if sorted(runs) != list(range(len(runs))):
        raise MeasureError(f"{path}: runs are not numbered 0 to {len(runs) - 1}")
    if any(vector is not None and vector > 7 for vector, _ in runs.values()):
        raise MeasureError(f"{path}: a vector is outside 0..7")
    return [runs[index] for index in range(len(runs))]


def rail_levels(vector):
    levels = []
    for bit in (vector >> 2 & 1, vector >> 1 & 1, vector & 1):
        levels += [bit, 1 - bit]
    return dict(zip(RAILS, levels))


def word_faults(levels, vector):
    """Describe each wrong rail, non-complementary pair and odd parity of one word."""
    faults = []
    for name, bit in zip("sdp", expected_word(vector)):
        true, false = levels[f"{name}_t"], levels[f"{name}_f"]
        if true == false:
            faults.append(f"pair {name} at {true}{false}")
        elif true != bit:
            faults.append(f"{name} at {true} instead of {bit}")
    if levels["s_t"] ^ levels["d_t"] ^ levels["p_t"]:
        faults.append("odd parity")
    return faults


def powers_up(waves):
    """Tell whether a record starts with vdd below half its final level."""
    return signal(waves, "v(vdd_src)")[0] < supply_level(waves) / 2


def reset_release(waves):
    """Return the first rise of rst_n through vlogic/2."""
    time = signal(waves, "time")
    logic_half = supply_level(waves, "v(vlogic_src)") / 2
    release = first_crossing(time, signal(waves, "v(rst_n)"), logic_half, True, time[0])
    if release is None:
        raise MeasureError("rst_n never rises")
    return release


def ramp_name(waves):
    """Name the vdd ramp of a power-up record by its full time, as in 10ns.

    The time is scaled from the 10% and 90% points, so a linear ramp gives its
    0 to 100% time.
    """
    time = signal(waves, "time")
    vdd = signal(waves, "v(vdd_src)")
    level = supply_level(waves)
    low = first_crossing(time, vdd, 0.1 * level, True, time[0])
    high = first_crossing(time, vdd, 0.9 * level, True, time[0])
    if low is None or high is None:
        raise MeasureError("vdd_src does not ramp through 10% and 90% of its level")
    return f"{(high - low) / 0.8 * 1e9:.3g}ns".replace(".", "p")


def reset_peaks(waves):
    """Return the highest ack and eval from the start of a record until reset releases."""
    time = signal(waves, "time")
    release = reset_release(waves)
    return tuple(extreme(time, signal(waves, name), time[0], release, np.max)
                 for name in ("v(ack)", "v(xdut.eval)"))


def check_run(waves, vector):
    """Return one message for each error of one run."""
    time = signal(waves, "time")
    half = supply_level(waves) / 2
    logic_half = supply_level(waves, "v(vlogic_src)") / 2
    req, ack = (signal(waves, f"v({name})") for name in ("req", "ack"))
    c1 = signal(waves, "v(xdut.xhs.x)")
    end = time[-1]

    # find the stimulus edges
    release = reset_release(waves)
    req_rises = crossings(time, req, logic_half, True)
    req_falls = crossings(time, req, logic_half, False)
    if vector is None:
        if req_rises.size or req_falls.size or req[0] > logic_half:
            raise MeasureError("req moves or is high in a run without a request")
        if end - release < SETTLE:
            raise MeasureError(f"record stops {ns(end - release)} after reset releases, "
                               "too soon to see the idle state")
        req_rise = end
    else:
        if req_rises.size != 1 or req_falls.size != 1 or req_falls[0] < req_rises[0]:
            raise MeasureError(f"req has {req_rises.size} rises and {req_falls.size} falls, "
                               "not one pulse")
        req_rise, req_fall = req_rises[0], req_falls[0]
        if release > req_rise:
            raise MeasureError("rst_n rises after req")
        if end - req_fall < TAIL:
            raise MeasureError(f"record stops {ns(end - req_fall)} after req falls, "
                               "too soon for ack")

        # check that the rails carry the run's vector
        for rail, level in rail_levels(vector).items():
            if (value_at(time, signal(waves, f"v({rail})"), req_rise) > logic_half) != bool(level):
                raise MeasureError(f"rail {rail} disagrees with vector {vector} at req rise")

    errors = []
    rises = crossings(time, ack, half, True)
    falls = crossings(time, ack, half, False)

    # hold ack below the logic threshold while vdd comes up
    # A stored-state run starts with ack set on purpose, so only a power-up
    # run is held to this.
    if powers_up(waves):
        if ack[0] > logic_half:
            errors.append("ack starts above vlogic/2 while rst_n is low")
        for instant in crossings(time, ack, logic_half, True):
            if instant < release:
                errors.append(f"ack crosses vlogic/2 at {ns(instant)} while rst_n is low")

    # look for edges before req
    # Ack may fall during reset, which clears a stored ack, but any other ack
    # edge before req rises, or in a run without a request, is spurious.
    for instant in rises[rises < req_rise]:
        errors.append(f"ack rises at {ns(instant)} without a req")
    for instant in falls[(falls >= release) & (falls < req_rise)]:
        errors.append(f"ack falls at {ns(instant)} without a req")
    if value_at(time, ack, release) > half:
        errors.append(f"ack is still high when reset releases at {ns(release)}")
    for instant in crossings(time, c1, half, True):
        if release <= instant < req_rise:
            errors.append(f"C1 sets at {ns(instant)} without a req")
    # keep the alarm low from reset release on
    # Every run carries a valid code, so any alarm after reset is false.
    alarm = signal(waves, "v(alarm)")
    if value_at(time, alarm, release) > logic_half:
        errors.append(f"alarm is high when reset releases at {ns(release)}")
    for instant in crossings(time, alarm, logic_half, True):
        if instant >= release:
            errors.append(f"alarm rises at {ns(instant)}")

    # keep flag_n high from reset release on
    # The checker runs on vdd, but the alarm block reads flag_n against vlogic/2.
    flag = signal(waves, "v(flag_n)")
    if value_at(time, flag, release) < logic_half:
        errors.append(f"flag_n is low when reset releases at {ns(release)}")
    for instant in crossings(time, flag, logic_half, False):
        if instant >= release:
            errors.append(f"flag_n falls at {ns(instant)}")
    for name in OUTPUTS:
        if value_at(time, signal(waves, f"v({name})"), req_rise) > half:
            errors.append(f"{name} is off the spacer when "
                          + ("the record ends" if vector is None else "req rises"))
    if vector is None:
        return errors

    # count the handshake edges
    rises = rises[(rises >= req_rise) & (rises <= end)]
    falls = falls[(falls >= req_rise) & (falls <= end)]
    if rises.size == 0 or rises[0] >= req_fall:
        errors.append("ack never rises while req is high")
    elif rises.size > 1:
        errors.append(f"ack rises {rises.size} times in the handshake")
    for instant in falls[falls < req_fall]:
        errors.append(f"ack falls at {ns(instant)}, before req falls")
    late = falls[falls >= req_fall]
    if late.size == 0:
        errors.append("ack never falls after req falls")
    elif late.size > 1:
        errors.append(f"ack falls {late.size} times after req falls")

    # read the word at ack rise
    if rises.size and rises[0] < req_fall:
        levels = {name: int(value_at(time, signal(waves, f"v(q{name})"), rises[0]) > logic_half)
                  for name in OUTPUTS}
        for fault in word_faults(levels, vector):
            errors.append(f"word at ack rise has {fault}")

    # check the spacer at ack fall
    if late.size:
        for name in OUTPUTS:
            if value_at(time, signal(waves, f"v({name})"), late[0]) > half:
                errors.append(f"{name} is not back at the spacer when ack falls")
    return errors


def notes(waves):
    """Describe how reset brought the array from its start, for the log."""
    time = signal(waves, "time")
    half = supply_level(waves) / 2
    if powers_up(waves):
        before = time < reset_release(waves)
        rails = max(signal(waves, f"v({name})")[before].max() for name in OUTPUTS)
        return [f"the outputs peak at {rails:.3f} V before reset releases"]
    found = []
    for node in ("xc1", "xc2"):
        inverted = signal(waves, f"v(xdut.xhs.{node}.yb)")
        if inverted[0] < half:
            cleared = first_crossing(time, inverted, half, True, time[0])
            found.append(f"reset clears {node} at {ns(cleared)}" if cleared is not None
                         else f"reset never clears {node}")
    return found


def measure(folder, stimulus):
    """Return every error message over the runs that the stimulus lists, and the
    reset peaks of each power-up run by name."""
    runs = read_runs(stimulus)
    if os.path.exists(os.path.join(folder, f"startup{len(runs)}.dat")):
        raise MeasureError(f"{folder} holds a record of run {len(runs)}, "
                           f"which {stimulus} does not list")
    errors = []
    figures = {}
    for index, (vector, name) in enumerate(runs):
        label = f"run {index} {name}" + ("" if vector is None else f", vector {vector}")
        waves = read_wrdata(os.path.join(folder, f"startup{index}.dat"))
        found = check_run(waves, vector)
        print(f"{label}: {len(found)} errors")
        for note in notes(waves):
            print(f"{label}: {note}")
        errors += [f"{label}: {message}" for message in found]

        # keep the reset peaks of a power-up run
        if powers_up(waves):
            ramp = ramp_name(waves)
            if f"ack_reset_peak_{ramp}_v" in figures:
                raise MeasureError(f"two power-up runs have a {ramp} ramp")
            ack, evaluate = reset_peaks(waves)
            figures[f"ack_reset_peak_{ramp}_v"] = ack
            figures[f"eval_reset_peak_{ramp}_v"] = evaluate
    if not figures:
        raise MeasureError(f"{stimulus} lists no power-up run")
    return errors, figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        errors, figures = measure(folder, STIMULUS)
    except MeasureError as error:
        print(f"measure_startup: {error}", file=sys.stderr)
        return 1

    for message in errors:
        print(f"found: {message}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"errors = {len(errors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

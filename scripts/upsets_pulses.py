#!/usr/bin/env python3
"""Write the upset pulse list and its stimulus for benches/upsets.sp."""

import argparse
import os
import random
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stimulus import RAILS, rail_levels  # noqa: E402
from waves import expected_word  # noqa: E402

SEED = 1301
PULSES = 150
CHARGE_FC = (20.0, 60.0)
WIDTH_PS = (100, 200)
PAIRS = ("s", "d", "p")
CLEAN_VECTOR = 0

# Slot schedule in ns, at the latch inputs
# Every slot holds a pulsed handshake, a clean one and a reset. Req stays high
# long enough for ack at ss_cold, and the next code waits for ack to fall there.
# The clean handshake keeps req high until the reset, which then precharges
# the array, so that its own precharge is not simulated as well.
EDGE_NS = 0.1
FIRST_NS = 4.0
RAILS_TO_REQ_NS = 0.3
REQ_HIGH_NS = 3.6
REQ_TO_SPACER_NS = 0.2
PRECHARGE_NS = 3.3
HANG_NS = 20.0
HANG_TO_RESET_NS = 1.0
RESET_TO_REQ_NS = 0.2
RESET_LOW_NS = 1.0
RESET_TO_RAILS_NS = 2.0

# Each class names its node for a vector and pushes it away from its level
# during evaluate (+1 raises a node that should be low, -1 lowers a high one).
# A class gets pulses in proportion to its count of nodes, so every node of
# the array is about as likely to be hit as any other.
CLASSES = {
    "kept_line": 1, "kept_foot": 1, "discharged_line": 7, "hit_line": 1, "hit_term": 1,
    "miss_line": 3, "kept_term": 1, "idle_term": 7, "kept_column": 3, "discharged_column": 3,
    "high_output": 3, "low_output": 3, "replica_column": 1, "replica_output": 1,
}


def output_rail(pair, vector, high):
    """Return the rail of one pair that is high (or low) in the clean word."""
    bit = expected_word(vector)[PAIRS.index(pair)]
    return f"{pair}_{'t' if bit == high else 'f'}"


def column_node(rail):
    return f"xdut.x{rail.replace('_', '')}.col"


def target(kind, vector, rng):
    """Return (node, sign) of one pulse of a class on a vector."""
    others = [line for line in range(8) if line != vector]
    if kind == "kept_line":
        return f"xdut.xand.line{vector}", -1
    if kind == "kept_foot":
        # name the foot as the extracted plane does, where the plane is flat
        return f"xdut.xand.xl{vector}_foot", -1
    if kind == "discharged_line":
        return f"xdut.xand.line{rng.choice(others)}", 1
    if kind == "hit_line":
        return "xdut.xand.hit", -1
    if kind == "hit_term":
        return "xdut.hit_term", -1
    if kind == "miss_line":
        return f"xdut.miss_{rng.choice('abc')}", 1
    if kind == "kept_term":
        return f"xdut.term{vector}", -1
    if kind == "idle_term":
        return f"xdut.term{rng.choice(others)}", 1
    if kind == "kept_column":
        return column_node(output_rail(rng.choice(PAIRS), vector, high=False)), -1
    if kind == "discharged_column":
        return column_node(output_rail(rng.choice(PAIRS), vector, high=True)), 1
    if kind == "high_output":
        return output_rail(rng.choice(PAIRS), vector, high=True), -1
    if kind == "low_output":
        return output_rail(rng.choice(PAIRS), vector, high=False), 1
    if kind == "replica_column":
        return "xdut.xhs.xrep.col", 1
    if kind == "replica_output":
        return "xdut.xhs.rep", -1
    raise ValueError(f"unknown class {kind}")


def shares(count):
    """Split count over the classes by node count, largest remainders first."""
    nodes = sum(CLASSES.values())
    split = {kind: count * size // nodes for kind, size in CLASSES.items()}
    order = sorted(CLASSES, key=lambda kind: -(count * CLASSES[kind] % nodes))
    for kind in order[:count - sum(split.values())]:
        split[kind] += 1
    return split


def draw_pulses(seed=SEED, count=PULSES):
    """Return the pulse list, spread over the classes and evenly over the vectors."""
    rng = random.Random(seed)
    pulses = []
    for kind, share in shares(count).items():
        vectors = []
        while len(vectors) < share:
            order = list(range(8))
            rng.shuffle(order)
            vectors += order
        for vector in vectors[:share]:
            node, sign = target(kind, vector, rng)
            pulses.append(dict(kind=kind, vector=vector, node=node, sign=sign,
                               charge_fc=round(rng.uniform(*CHARGE_FC), 1),
                               width_ps=rng.randint(*WIDTH_PS),
                               phase=round(rng.random(), 3)))
    return pulses


def slot_offsets():
    """Return the edges of one slot in ns from its start, and the slot length."""
    req_rise = RAILS_TO_REQ_NS
    req_fall = req_rise + REQ_HIGH_NS
    clean_start = req_fall + PRECHARGE_NS
    clean_rise = clean_start + RAILS_TO_REQ_NS
    reset = req_rise + HANG_NS + HANG_TO_RESET_NS
    clean_fall = reset + RESET_TO_REQ_NS
    length = reset + RESET_LOW_NS + RESET_TO_RAILS_NS
    return dict(req_rise=req_rise, req_fall=req_fall, clean_start=clean_start, clean_rise=clean_rise,
                clean_fall=clean_fall, reset=reset, length=length)


def schedule(vectors):
    """Return the latch input waveforms, {node: [(time_ns, level)]}, and the slot starts."""
    offsets = slot_offsets()
    waves = {name: [(0.0, 0)] for name in RAILS + ("req",)}
    waves["rst_n"] = [(0.0, 0), (FIRST_NS - RESET_TO_RAILS_NS - EDGE_NS, 0), (FIRST_NS - RESET_TO_RAILS_NS, 1)]
    starts = []
    for index, vector in enumerate(vectors):
        start = FIRST_NS + index * offsets["length"]
        starts.append(start)

        # raise the code, then req, twice
        for code, rise, fall in ((start, offsets["req_rise"], offsets["req_fall"]),
                                 (start + offsets["clean_start"], offsets["clean_rise"], offsets["clean_fall"])):
            spacer = start + fall + REQ_TO_SPACER_NS
            for rail, level in rail_levels(vector).items():
                if level:
                    waves[rail] += [(code, 0), (code + EDGE_NS, 1), (spacer, 1), (spacer + EDGE_NS, 0)]
            waves["req"] += [(start + rise, 0), (start + rise + EDGE_NS, 1),
                             (start + fall, 1), (start + fall + EDGE_NS, 0)]

        # reset the handshake and the alarm
        reset = start + offsets["reset"]
        waves["rst_n"] += [(reset, 1), (reset + EDGE_NS, 0), (reset + RESET_LOW_NS, 0),
                           (reset + RESET_LOW_NS + EDGE_NS, 1)]
    return waves, starts


def ns(time):
    """Format a time in ns to the picosecond, without trailing zeros."""
    return f"{time:.3f}".rstrip("0").rstrip(".")


def pwl_line(name, points):
    """Return a PWL voltage source on a latch input, four corners a line."""
    values = [f"{ns(time)}n {{vlogic*{level}}}" for time, level in points]
    lines = [f"Vd{name} vd{name} 0 pwl("]
    for first in range(0, len(values), 4):
        lines.append("+ " + " ".join(values[first:first + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


def write_stimulus(pulses, out, seed=SEED):
    vectors = [CLEAN_VECTOR] + [pulse["vector"] for pulse in pulses]
    waves, starts = schedule(vectors)
    offsets = slot_offsets()
    stop = starts[-1] + offsets["reset"] + RESET_LOW_NS

    # header and handshake
    out.write("* amiplan upsets stimulus, generated by scripts/upsets_pulses.py, do not edit\n")
    out.write(f"* seed {seed}, {len(pulses)} pulses, one slot a pulse after a clean slot\n")
    out.write("Vg_in g_in 0 {vlogic}\n")
    out.write(pwl_line("rst_n", waves["rst_n"]) + "\n")
    out.write(pwl_line("req", waves["req"]) + "\n")
    for rail in RAILS:
        out.write(pwl_line(rail, waves[rail]) + "\n")

    # pulse sources
    out.write("* one idle source a pulse, and three that only mark its corners, placed by\n")
    out.write("* the bench once it has timed evaluate\n")
    for index, pulse in enumerate(pulses):
        for name in ("", "_start", "_top", "_finish"):
            out.write(f"iu_{index}{name} 0 {pulse['node']} pwl(0 0 1n 0)\n")

    # tables for the control block
    out.write(".control\n")
    columns = dict(pulse_shift=[f"{ns(starts[index + 1] - starts[0])}e-9" for index in range(len(pulses))],
                   pulse_raise=[int(p["sign"] > 0) for p in pulses],
                   pulse_charge=[f"{p['charge_fc']}e-15" for p in pulses],
                   pulse_width=[f"{p['width_ps']}e-12" for p in pulses],
                   pulse_phase=[p["phase"] for p in pulses])
    for name, values in columns.items():
        out.write(f"compose {name} values {' '.join(map(str, values))}\n")
    out.write(f"let clean_req_rise = {ns(starts[0] + offsets['req_rise'])}e-9\n")
    out.write(f"let calibrate_at = {ns(starts[0] + offsets['req_fall'] + 0.5)}e-9\n")
    out.write(f"let stop_at = {ns(stop)}e-9\n")
    out.write(".endc\n")

    # slot and pulse list for the measurement
    out.write(f"* slots {len(starts)} first {starts[0]:.4g} length {offsets['length']:.4g} "
              f"req_rise {offsets['req_rise']:.4g} req_fall {offsets['req_fall']:.4g} "
              f"clean_rise {offsets['clean_rise']:.4g} clean_fall {offsets['clean_fall']:.4g} "
              f"reset {offsets['reset']:.4g} reset_low {RESET_LOW_NS:.4g} hang {HANG_NS:.4g} "
              f"clean_vector {CLEAN_VECTOR}\n")
    for index, pulse in enumerate(pulses):
        out.write(f"* pulse {index} class {pulse['kind']} vector {pulse['vector']} node {pulse['node']} "
                  f"sign {pulse['sign']:+d} charge_fc {pulse['charge_fc']} width_ps {pulse['width_ps']} "
                  f"phase {pulse['phase']}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches/stim/upsets.spice")
    parser.add_argument("--count", type=int, default=PULSES)
    args = parser.parse_args(argv)
    pulses = draw_pulses(count=args.count)
    with open(args.out, "w") as out:
        write_stimulus(pulses, out)
    slots = len(pulses) + 1
    print(f"upsets: {len(pulses)} pulses over {len(CLASSES)} classes in {slots} slots of "
          f"{slot_offsets()['length']:.4g} ns -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

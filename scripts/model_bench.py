#!/usr/bin/env python3
"""Characterise the real-number model at one corner and hold it to one run of the array."""

import os
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure_model  # noqa: E402
import stimulus  # noqa: E402
from waves import MeasureError, read_vectors, read_wrdata  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE_TIMEOUT_S = 1200
LOGIC_TIMEOUT_S = 120
VECTORS = list(range(8))

# the plane deck's codes: vector 0, then pair a at 11, then an idle code whose
# req rise closes the last precharge window
PLANE_CODES = [stimulus.rail_levels(0), dict(stimulus.rail_levels(0), a_t=1)]
PLANE_FINISH = dict.fromkeys(stimulus.RAILS, 0)

DECKS = {
    "plane": ["cells/amiplan_handshake.spice", "benches/supplies.spice",
              "benches/model/plane.spice"],
    "column": ["benches/supplies.spice", "benches/model/column.spice"],
    "array": ["cells/amiplan_handshake.spice", "cells/amiplan.spice", "benches/supplies.spice",
              "benches/env.spice", "benches/driver.spice", "benches/model/array.spice"],
}


def report(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment():
    """Return the folder, header and netlist that signoff hands the command."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + " ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise MeasureError(f"{name} names no file: {os.environ[name]}")
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"])


def write_plane_states(path):
    """Write the plane deck's sequencer: running, finish, then the six rails."""
    rows = [(0, [0, 0] + [0] * 6)]
    for state, code in enumerate(PLANE_CODES, start=1):
        rows.append((state, [1, 0] + [code[rail] for rail in stimulus.RAILS]))
    last = len(PLANE_CODES) + 1
    rows.append((last, [1, 1] + [PLANE_FINISH[rail] for rail in stimulus.RAILS]))
    with open(path, "w") as out:
        out.write("* amiplan model plane deck states, written by scripts/model_bench.py\n")
        out.write("* outputs: running finish a_t a_f b_t b_f c_t c_f, input: tie\n")
        for state, levels in rows:
            bits = " ".join(f"{level}s" for level in levels)
            for tie in "01":
                out.write(f"{state} {bits} {tie} -> {min(state + 1, last)}\n")


def write_deck(folder, name, header, netlist):
    """Write a deck that takes the corner and cells from signoff, then the project's files."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as out:
        out.write(f"* amiplan model {name} deck\n")
        out.write(f".include {header}\n")
        out.write(f".include {netlist}\n")
        for include in DECKS[name]:
            out.write(f".include {os.path.join(ROOT, include)}\n")
        out.write(".end\n")
    return path


def run_spice(folder, name, header, netlist):
    """Run one deck in batch mode and return its record, failing on any ngspice error."""
    deck = write_deck(folder, name, header, netlist)
    record = os.path.join(folder, f"{name}.dat")
    if os.path.exists(record):
        os.remove(record)
    log = os.path.join(folder, f"{name}.log")
    report(f"running the {name} deck")
    started = time.monotonic()
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=SPICE_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"the {name} deck did not run: {error}") from error
    with open(log) as handle:
        flagged = [line.strip() for line in handle if line.lower().startswith("error")]
    if result.returncode != 0 or flagged:
        raise MeasureError(f"the {name} deck failed (exit {result.returncode}), see {log}: "
                           + "; ".join(flagged[:3]))
    report(f"{name} deck done in {time.monotonic() - started:.1f} s")
    return read_wrdata(record)


def run_model(folder, params_path):
    """Compile the model with its vector bench and run it on one parameter file."""
    binary = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, "model", "amiplan_model.sv"),
               os.path.join(ROOT, "model", "amiplan_model_vectors.sv")]
    report("running the model in Icarus")
    try:
        subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True,
                       capture_output=True, text=True, timeout=LOGIC_TIMEOUT_S)
        result = subprocess.run(["vvp", "-n", binary, f"+params={params_path}"], cwd=folder,
                                capture_output=True, text=True, timeout=LOGIC_TIMEOUT_S)
    except subprocess.CalledProcessError as error:
        raise MeasureError(f"iverilog failed: {error.stderr.strip()}") from error
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"the model did not run: {error}") from error
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    # Icarus can print a runtime error and still exit 0
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise MeasureError(f"the model stopped (exit {result.returncode}): {text.strip()[-300:]}")
    rows = measure_model.read_model_output(result.stdout)
    if sorted(row["vector"] for row in rows) != VECTORS:
        raise MeasureError(f"the model gave {len(rows)} vectors, not 0 to 7 once each")
    return rows


def main():
    try:
        folder, header, netlist, corner = environment()
        report(f"corner {corner} in {folder}")

        # characterise the handshake and the plane
        write_plane_states(os.path.join(folder, "plane.state"))
        plane = measure_model.plane_handshakes(run_spice(folder, "plane", header, netlist),
                                               PLANE_CODES)
        params = measure_model.plane_parameters(plane)

        # characterise the columns and the checker on the plane deck's edges
        schedule = measure_model.column_schedule(plane)
        with open(os.path.join(folder, "column.source"), "w") as out:
            measure_model.write_column_source(schedule, out)
        column = run_spice(folder, "column", header, netlist)
        params.update(measure_model.column_parameters(column, schedule))
        for index, charge in enumerate(measure_model.checker_charges(column, schedule)):
            report(f"checker {index}: {charge['eval']:.2f} fC in evaluate, "
                   f"{charge['precharge']:.2f} fC in precharge")

        params_path = os.path.join(folder, "model_params.txt")
        with open(params_path, "w") as out:
            measure_model.write_parameters(params, out, corner)
        report(f"{len(params)} parameters in {params_path}")
        model_rows = run_model(folder, params_path)

        # run the whole array once over the eight vectors
        states = os.path.join(folder, "array.state")
        with open(states, "w") as out:
            stimulus.write_states(VECTORS, out)
        array_rows = measure_model.array_handshakes(
            run_spice(folder, "array", header, netlist), read_vectors(states))
        figures = measure_model.compare(model_rows, array_rows)
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for row in array_rows:
        report(f"vector {row['vector']}: array {row['delay_ns']:.4f} ns, model "
               f"{next(r['delay_ns'] for r in model_rows if r['vector'] == row['vector']):.4f} ns")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    mine = resource.getrusage(resource.RUSAGE_SELF)
    report(f"CPU {used.ru_utime + used.ru_stime + mine.ru_utime + mine.ru_stime:.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

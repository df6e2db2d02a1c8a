#!/usr/bin/env python3
"""Draw the datasheet's plots from the run folders of one signoff run.

    python3 scripts/plot_datasheet.py SPEC_FOLDER [DOC_FOLDER]

SPEC_FOLDER is the spec folder that `signoff run` or `signoff sim` leaves
(build/signoff/amiplan/spec), holding charge/tt/charge.dat and values.csv.
"""

import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure_charge  # noqa: E402
from waves import MeasureError, read_vectors, read_wrdata, signal  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SIZE = (6.0, 3.4)
DPI = 100


def supply_current(waves, vectors, png):
    """Overlay the supply current of one handshake of each vector."""
    time = signal(waves, "time")
    current, windows, _ = measure_charge.pair_records(waves, vectors)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    drawn = set()
    for before, window in zip(windows[measure_charge.WARMUP:], windows[measure_charge.WARMUP + 1:]):
        vector = window["vector"]
        if vector in drawn:
            continue
        drawn.add(vector)
        start = window["req_rise"] - 0.2e-9
        stop = start + (before["end"] - before["req_rise"])
        inside = (time >= start) & (time <= stop)
        axes.plot((time[inside] - window["req_rise"]) * 1e9, current[inside] * 1e6,
                  linewidth=0.8, label=f"{vector:03b}")
    if len(drawn) != 8:
        raise MeasureError(f"only vectors {sorted(drawn)} have a handshake to draw")
    axes.set_xlabel("time from req rise (ns)")
    axes.set_ylabel("array supply current (uA)")
    axes.legend(title="abc", fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"plot_datasheet: wrote {png}")


def pair_charges(waves, vectors, png):
    """Draw the evaluate and precharge charge of every ordered pair."""
    _, _, pairs = measure_charge.pair_records(waves, vectors)
    figure, panels = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, layout="constrained")
    for axes, phase, title in ((panels[0], "eval_charge", "evaluate"),
                               (panels[1], "precharge_charge", "precharge")):
        grid = np.full((8, 8), np.nan)
        for pair in pairs:
            grid[pair["before"], pair["after"]] = pair[phase] * 1e15
        mean = np.nanmean(grid)
        image = axes.imshow((grid / mean - 1) * 100, cmap="coolwarm", vmin=-0.5, vmax=0.5)
        axes.set_title(f"{title}, mean {mean:.1f} fC", fontsize=9)
        axes.set_xlabel("vector")
        axes.set_xticks(range(8))
        axes.set_yticks(range(8))
    panels[0].set_ylabel("previous vector")
    bar = figure.colorbar(image, ax=panels, shrink=0.8)
    bar.set_label("charge from the mean (%)")
    figure.savefig(png)
    plt.close(figure)
    print(f"plot_datasheet: wrote {png}")


def ack_margins(values, png):
    """Draw the ack margin of every mismatch sample at each corner."""
    samples = {corner: [] for corner in CORNERS}
    with open(values) as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "ack_margin_mismatch":
                continue
            corner, _, number = row["where"].partition(" sample ")
            if corner not in samples or not number:
                raise MeasureError(f"{values}: unread sample {row['where']}")
            samples[corner].append((int(number), float(row["value"])))
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        if len(samples[corner]) != 30:
            raise MeasureError(f"{values}: {len(samples[corner])} samples at {corner}, not 30")
        number, margin = zip(*sorted(samples[corner]))
        axes.plot(number, margin, marker="o", markersize=3, linewidth=0.6, label=corner)
    axes.axhline(150, color="black", linewidth=1)
    axes.text(1, 160, "limit 150 ps", fontsize=8)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("ack margin (ps)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7, ncol=5, loc="lower center")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"plot_datasheet: wrote {png}")


def main():
    if len(sys.argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    spec = sys.argv[1]
    doc = sys.argv[2] if len(sys.argv) == 3 else "doc"
    try:
        waves = read_wrdata(os.path.join(spec, "charge", "tt", "charge.dat"))
        vectors = read_vectors("benches/stim/charge.state")
        supply_current(waves, vectors, os.path.join(doc, "supply_current.png"))
        pair_charges(waves, vectors, os.path.join(doc, "pair_charge.png"))
        ack_margins(os.path.join(spec, "values.csv"), os.path.join(doc, "ack_margin.png"))
    except (MeasureError, OSError, KeyError, ValueError) as failure:
        print(f"plot_datasheet: failed, {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Tabulate the crossing and mismatch sweeps."""

import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
SEED = re.compile(r"^\.option seed=(\d+)", re.MULTILINE)

CROSSINGS = (
    ("ff_1v62_125c", "ff at 1.62 V and 125 C"),
    ("ff_1v98_m40c", "ff at 1.98 V and -40 C"),
    ("ss_1v62_125c", "ss at 1.62 V and 125 C"),
    ("vlogic_1v62_vdd_1v98", "vlogic 1.62 V with vdd 1.98 V"),
    ("vlogic_1v98_vdd_1v62", "vlogic 1.98 V with vdd 1.62 V"),
)
# each figure with its column title and its worse end
CROSSING_FIGURES = (
    ("vectors", "errors", "vectors errors", max),
    ("charge", "eval_spread_pct", "eval_spread_pct", max),
    ("charge", "precharge_spread_pct", "precharge_spread_pct", max),
    ("charge", "energy_pj", "energy_pj", max),
    ("startup", "errors", "startup errors", max),
    ("upsets", "coverage_pct", "coverage_pct", min),
    ("upsets", "captured_coverage_pct", "captured_coverage_pct", min),
)


class SweepError(Exception):
    pass


def read_figures(post_log):
    """Return the name = number lines of one post.log as a dict."""
    if not post_log.is_file():
        raise SweepError(f"{post_log} is missing")
    figures = {}
    for line in post_log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as exc:
                raise SweepError(f"{post_log}: {line!r} is not a number") from exc
    if not figures:
        raise SweepError(f"{post_log} holds no figure")
    return figures


def run_folders(sweep, bench):
    """Return the run folders of one bench in one sweep folder."""
    folder = sweep / "spec" / bench
    if not folder.is_dir():
        raise SweepError(f"{folder} is missing")
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if not runs:
        raise SweepError(f"{folder} holds no run")
    return runs


def crossing_rows(root):
    """Return one row a crossing, with '' where a bench was not run there."""
    rows = []
    for name, label in CROSSINGS:
        sweep = root / name
        if not sweep.is_dir():
            raise SweepError(f"{sweep} is missing: run make crossings")
        row = [label]
        for bench, figure, _, worst in CROSSING_FIGURES:
            if not (sweep / "spec" / bench).exists():
                row.append("not run")
                continue
            values = [read_figures(run / "post.log") for run in run_folders(sweep, bench)]
            if any(figure not in value for value in values):
                raise SweepError(f"{sweep}/{bench}: no {figure}")
            row.append(f"{worst(value[figure] for value in values):.4g}")
        rows.append(row)
    return rows


def mismatch_rows(root):
    """Return (seed, eval spread, precharge spread) for every mismatch sample."""
    rows = []
    for run in run_folders(root / "mismatch", "charge"):
        if "_sample_" not in run.name:
            continue
        seeds = SEED.findall((run / "run.sp").read_text()) if (run / "run.sp").is_file() else []
        if len(seeds) != 1:
            raise SweepError(f"{run}: no single seed in run.sp")
        figures = read_figures(run / "post.log")
        for key in ("eval_spread_pct", "precharge_spread_pct"):
            if key not in figures:
                raise SweepError(f"{run}: no {key}")
        rows.append((int(seeds[0]), figures["eval_spread_pct"], figures["precharge_spread_pct"]))
    if not rows:
        raise SweepError("the mismatch sweep holds no sample")
    return sorted(rows)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=("crossings", "mismatch"))
    parser.add_argument("root", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path)
    args = parser.parse_args(argv)

    try:
        if args.sweep == "crossings":
            header = ["Crossing"] + [title for _, _, title, _ in CROSSING_FIGURES]
            text = list_table(header, crossing_rows(args.root))
        else:
            rows = mismatch_rows(args.root)
            worst_eval = max(rows, key=lambda row: row[1])
            worst_pre = max(rows, key=lambda row: row[2])
            text = list_table(["Seed", "eval_spread_pct", "precharge_spread_pct"],
                              [[str(seed), f"{ev:.4g}", f"{pre:.4g}"] for seed, ev, pre in rows])
            text += (f"\nWorst evaluate spread {worst_eval[1]:.4g}% (seed {worst_eval[0]}), "
                     f"worst precharge spread {worst_pre[2]:.4g}% (seed {worst_pre[0]}), "
                     f"over {len(rows)} samples.\n")
    except SweepError as exc:
        print(f"record_sweeps: {exc}", file=sys.stderr)
        return 1

    out = args.out or args.root / f"{args.sweep}.rst"
    out.write_text(text)
    print(text)
    print(f"record_sweeps: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

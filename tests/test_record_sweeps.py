"""Tests of the crossing and mismatch sweep records."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import record_sweeps  # noqa: E402


def write_run(folder, figures, seed=None):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("run 0: 0 errors\n" + "".join(
        f"{name} = {value}\n" for name, value in figures.items()))
    if seed is not None:
        (folder / "run.sp").write_text(f"* run\n.option seed={seed} \n.end\n")


def mismatch_sweep(tmp_path, samples):
    charge = tmp_path / "mismatch" / "spec" / "charge"
    write_run(charge / "tt", {"eval_spread_pct": 9.9, "precharge_spread_pct": 9.9}, seed=1)
    for index, (ev, pre) in enumerate(samples, start=1):
        write_run(charge / f"tt_sample_{index}",
                  {"eval_spread_pct": ev, "precharge_spread_pct": pre}, seed=index)
    return tmp_path


@pytest.mark.parametrize("samples, worst", [
    ([(0.2, 0.5), (0.7, 0.1)], ("0.7% (seed 2)", "0.5% (seed 1)")),
    ([(0.7, 0.1), (0.2, 0.5)], ("0.7% (seed 1)", "0.5% (seed 2)")),
])
def test_mismatch_worst_in_both_orders(tmp_path, samples, worst):
    print(f"mismatch test: {samples}")
    root = mismatch_sweep(tmp_path, samples)
    assert record_sweeps.main(["mismatch", str(root)]) == 0
    text = (root / "mismatch.rst").read_text()
    assert f"Worst evaluate spread {worst[0]}" in text
    assert f"worst precharge spread {worst[1]}" in text
    assert "over 2 samples" in text
    assert "9.9" not in text


def test_mismatch_garbled_figure_fails(tmp_path):
    root = mismatch_sweep(tmp_path, [(0.2, 0.5)])
    log = root / "mismatch" / "spec" / "charge" / "tt_sample_1" / "post.log"
    log.write_text("eval_spread_pct = 0.2x\nprecharge_spread_pct = 0.5\n")
    assert record_sweeps.main(["mismatch", str(root)]) == 1


def test_mismatch_missing_figure_fails(tmp_path):
    root = mismatch_sweep(tmp_path, [(0.2, 0.5)])
    log = root / "mismatch" / "spec" / "charge" / "tt_sample_1" / "post.log"
    log.write_text("eval_spread_pct = 0.2\n")
    assert record_sweeps.main(["mismatch", str(root)]) == 1


def test_crossings_take_the_worst_run_and_mark_benches_not_run(tmp_path):
    for name, _ in record_sweeps.CROSSINGS:
        spec = tmp_path / name / "spec"
        write_run(spec / "vectors" / "corner", {"errors": 0})
        write_run(spec / "vectors" / "corner_temp_125", {"errors": 2})
        write_run(spec / "charge" / "corner", {"eval_spread_pct": 0.3,
                                               "precharge_spread_pct": 0.4, "energy_pj": 2.5})
    assert record_sweeps.main(["crossings", str(tmp_path)]) == 0
    text = (tmp_path / "crossings.rst").read_text()
    assert text.count("     - 2\n") == 5
    assert text.count("not run") == 15


def test_crossings_take_the_lowest_coverage(tmp_path):
    for name, _ in record_sweeps.CROSSINGS:
        spec = tmp_path / name / "spec"
        write_run(spec / "vectors" / "corner", {"errors": 0})
        write_run(spec / "charge" / "corner", {"eval_spread_pct": 0.3,
                                               "precharge_spread_pct": 0.4, "energy_pj": 2.5})
        write_run(spec / "upsets" / "corner_a", {"coverage_pct": 97.5, "captured_coverage_pct": 90})
        write_run(spec / "upsets" / "corner_b", {"coverage_pct": 96.25, "captured_coverage_pct": 100})
    assert record_sweeps.main(["crossings", str(tmp_path)]) == 0
    text = (tmp_path / "crossings.rst").read_text()
    assert text.count("     - 96.25\n") == 5
    assert text.count("     - 90\n") == 5
    assert "97.5" not in text


def test_crossings_missing_sweep_fails(tmp_path):
    assert record_sweeps.main(["crossings", str(tmp_path)]) == 1

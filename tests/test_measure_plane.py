"""AND plane bench post tests."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "measure_plane.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure_plane  # noqa: E402
from waves import MeasureError, read_wrdata  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "plane")
VDD = 1.8


def measure_case(name):
    found = []
    errors, figures = measure_plane.measure(read_wrdata(os.path.join(CASES, name)), found.append)
    return errors, figures, found


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


@pytest.mark.parametrize("record", ["clean_worst_first.dat", "clean_worst_last.dat"])
def test_clean_plane_in_both_orders(record):
    # The worst window has a 0.2 V stray term, a term held at 0.9 vdd, a 20%
    # droop of its kept line and 8% of the hit line. Every other window has
    # 0.05 V, vdd, 10% and 4%.
    print(f"plane test: {record}")
    errors, figures, found = measure_case(record)
    assert errors == 0
    assert found == []
    assert figures["stray_term_pct"] == pytest.approx(100 * 0.2 / VDD, abs=1e-3)
    assert figures["selected_term_pct"] == pytest.approx(90, abs=1e-3)
    assert figures["hit_term_pct"] == pytest.approx(100, abs=1e-3)
    assert figures["droop_pct"] == pytest.approx(20, abs=1e-3)
    assert figures["hit_droop_pct"] == pytest.approx(8, abs=1e-3)


@pytest.mark.parametrize("record, vector, words", [
    ("stray.dat", 3, "term6 reaches 0.500 V"),
    ("stray_twice.dat", 3, "term6 reaches 0.600 V"),
    ("short.dat", 2, "term2 holds 1.260 V"),
    ("hit_short.dat", 6, "hit_term 1.260 V"),
    ("droop_over.dat", 5, "line5 droops 25.5%"),
    ("hit_droop_over.dat", 1, "hit 25.5%"),
    ("unreleased.dat", 4, "release never rose"),
])
def test_one_broken_rule_is_one_error(record, vector, words):
    print(f"plane test: {record}")
    errors, _, found = measure_case(record)
    assert errors == 1
    assert len(found) == 1
    assert found[0].startswith(f"found: vector {vector}: ")
    assert words in found[0]


def test_droop_just_under_the_bound_passes():
    print("plane test: droop of 24.5%")
    errors, figures, found = measure_case("droop_under.dat")
    assert errors == 0
    assert found == []
    assert figures["droop_pct"] == pytest.approx(24.5, abs=1e-3)


def test_each_rule_counts_once_a_vector():
    print("plane test: every rule broken in vector 0")
    errors, figures, found = measure_case("all_rules.dat")
    assert errors == 3
    assert all(line.startswith("found: vector 0: ") for line in found)
    assert figures["stray_term_pct"] == pytest.approx(100 * 0.5 / VDD, abs=1e-3)
    assert figures["selected_term_pct"] == pytest.approx(50, abs=1e-3)
    assert figures["droop_pct"] == pytest.approx(30, abs=1e-3)


@pytest.mark.parametrize("record, words", [
    ("pair_11.dat", "pair a at 11"),
    ("repeated.dat", "not 0 to 7"),
    ("seven.dat", "fell 7 times"),
])
def test_a_broken_stimulus_fails(record, words):
    print(f"plane test: {record}")
    with pytest.raises(MeasureError, match=words):
        measure_case(record)


def test_garbled_record_fails():
    print("plane test: garbled record")
    with pytest.raises(MeasureError, match="unparsed number"):
        measure_case("garbled.dat")


def test_missing_vector_fails():
    print("plane test: record without the hit line")
    waves = read_wrdata(os.path.join(CASES, "clean_worst_first.dat"))
    del waves["v(xdut.hit)"]
    with pytest.raises(MeasureError, match="xdut.hit"):
        measure_plane.measure(waves, print)


def test_script_prints_the_figures(tmp_path):
    print("plane test: script on the droop record")
    shutil.copy(os.path.join(CASES, "droop_over.dat"), tmp_path / "plane.dat")
    result = run_script(tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "errors = 1"
    assert "droop_pct = 25.5" in lines
    assert not any(line.startswith("error:") for line in lines)
    assert "found: vector 5" in result.stderr


@pytest.mark.parametrize("record", [None, "garbled.dat"])
def test_script_fails_without_a_clean_record(tmp_path, record):
    print(f"plane test: script on {record or 'an empty folder'}")
    if record:
        shutil.copy(os.path.join(CASES, record), tmp_path / "plane.dat")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout

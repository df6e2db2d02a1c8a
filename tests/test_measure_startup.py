"""Startup bench post tests."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure_startup  # noqa: E402
from waves import MeasureError, word_errors  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, f"startup_{name}")


def measure_case(folder):
    return measure_startup.measure(folder, os.path.join(folder, "startup.spice"))


def copy_case(name, target):
    for entry in os.listdir(case(name)):
        shutil.copy(os.path.join(case(name), entry), target)


def test_known_answer():
    # Run 1 starts with C1 and C2 set and ack high, and ack falls during reset,
    # which is no error. Its word has d wrong and both p rails high, and p_f
    # stays high through ack fall.
    print("startup test: known record")
    assert measure_case(case("known")) == [
        "run 1 state (1,1), vector 5: word at ack rise has d at 0 instead of 1",
        "run 1 state (1,1), vector 5: word at ack rise has pair p at 11",
        "run 1 state (1,1), vector 5: word at ack rise has odd parity",
        "run 1 state (1,1), vector 5: p_f is not back at the spacer when ack falls",
    ]


def test_ack_before_req():
    print("startup test: ack pulse before req")
    assert measure_case(case("ack_first")) == [
        "run 0 power-up, vector 6: ack rises at 4.050 ns without a req",
        "run 0 power-up, vector 6: ack falls at 4.550 ns without a req",
    ]


def test_garbled_record_fails():
    print("startup test: garbled record")
    with pytest.raises(MeasureError, match="unparsed number"):
        measure_case(case("garbled"))


def test_missing_record_fails(tmp_path):
    print("startup test: missing record")
    copy_case("known", tmp_path)
    os.remove(tmp_path / "startup1.dat")
    with pytest.raises(MeasureError, match="can't read"):
        measure_case(str(tmp_path))


def test_unlisted_record_fails(tmp_path):
    print("startup test: record of an unlisted run")
    copy_case("known", tmp_path)
    shutil.copy(tmp_path / "startup1.dat", tmp_path / "startup2.dat")
    with pytest.raises(MeasureError, match="does not list"):
        measure_case(str(tmp_path))


def test_missing_vector_fails(tmp_path):
    print("startup test: record without qp_f")
    copy_case("known", tmp_path)
    lines = (tmp_path / "startup0.dat").read_text().splitlines()
    column = lines[0].split().index("v(qp_f)")
    rows = [" ".join(field for number, field in enumerate(line.split()) if number != column)
            for line in lines]
    (tmp_path / "startup0.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="qp_f"):
        measure_case(str(tmp_path))


def test_short_record_fails(tmp_path):
    print("startup test: record that stops after req falls")
    copy_case("known", tmp_path)
    lines = (tmp_path / "startup0.dat").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 11.5e-9]
    (tmp_path / "startup0.dat").write_text("\n".join(lines[:1] + kept) + "\n")
    with pytest.raises(MeasureError, match="too soon"):
        measure_case(str(tmp_path))


def test_run_lines_must_be_numbered(tmp_path):
    print("startup test: run lines out of order")
    copy_case("known", tmp_path)
    (tmp_path / "startup.spice").write_text("* run 1 vector 5 state (1,1)\n")
    with pytest.raises(MeasureError, match="numbered"):
        measure_case(str(tmp_path))


def test_word_faults_agree_with_word_errors():
    print("startup test: word faults against the shared count")
    names = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")
    for vector in range(8):
        for word in range(64):
            levels = {name: word >> bit & 1 for bit, name in enumerate(names)}
            assert len(measure_startup.word_faults(levels, vector)) == word_errors(levels, vector)


def test_main_prints_errors(monkeypatch, capsys):
    print("startup test: main on the known record")
    monkeypatch.setattr(measure_startup, "STIMULUS", os.path.join(case("known"), "startup.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", case("known"))
    assert measure_startup.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "errors = 4"
    assert sum(line.startswith("found: ") for line in lines) == 4


def test_failed_measure_prints_no_figure():
    print("startup test: script on a garbled record")
    result = subprocess.run([sys.executable, "scripts/measure_startup.py"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=case("garbled")),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors =" not in result.stdout

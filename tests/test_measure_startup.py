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


def split_record(path):
    """Return the leading comment lines, the header and the data rows of a record."""
    lines = path.read_text().splitlines()
    first = next(number for number, line in enumerate(lines) if not line.startswith("*"))
    return lines[:first], lines[first], lines[first + 1:]


def drop_column(path, name):
    comments, header, rows = split_record(path)
    column = header.split().index(name)
    rows = [" ".join(field for number, field in enumerate(line.split()) if number != column)
            for line in [header] + rows]
    path.write_text("\n".join(comments + rows) + "\n")


def test_known_answer():
    # Run 2 starts with C1 and C2 set and ack high, and ack falls during reset,
    # which is no error. Its word has d wrong and both p rails high, and p_f
    # stays high through ack fall.
    print("startup test: known record")
    errors, _ = measure_case(case("known"))
    assert errors == [
        "run 2 state (1,1), vector 5: word at ack rise has d at 0 instead of 1",
        "run 2 state (1,1), vector 5: word at ack rise has pair p at 11",
        "run 2 state (1,1), vector 5: word at ack rise has odd parity",
        "run 2 state (1,1), vector 5: p_f is not back at the spacer when ack falls",
    ]


def test_reset_peaks():
    # Ack and eval go to vdd in the handshake after reset, so a peak taken past
    # the release would read 1.8 V.
    print("startup test: reset peaks of the 1 ns and 10 ns ramps")
    _, figures = measure_case(case("known"))
    assert figures == pytest.approx({"ack_reset_peak_1ns_v": 0.5, "eval_reset_peak_1ns_v": 0.3,
                                     "ack_reset_peak_10ns_v": 0.2,
                                     "eval_reset_peak_10ns_v": 0.1}, abs=1e-3)


def test_ack_over_logic_threshold_in_reset():
    # vlogic is 1.62 V and vdd 1.98 V, so ack at 0.85 V is past vlogic/2 but
    # not vdd/2.
    print("startup test: ack 40 mV over vlogic/2 during reset")
    errors, figures = measure_case(case("reset_over"))
    assert errors == ["run 0 power-up, 1 ns ramp, vector 6: "
                      "ack crosses vlogic/2 at 0.581 ns while rst_n is low"]
    assert figures["ack_reset_peak_1ns_v"] == pytest.approx(0.85, abs=1e-3)


def test_ack_under_logic_threshold_in_reset():
    print("startup test: ack 40 mV under vlogic/2 during reset")
    errors, figures = measure_case(case("reset_under"))
    assert errors == []
    assert figures["ack_reset_peak_1ns_v"] == pytest.approx(0.77, abs=1e-3)


def test_ack_before_req():
    print("startup test: ack pulse before req")
    errors, _ = measure_case(case("ack_first"))
    assert errors == [
        "run 1 state (0,0), vector 6: ack rises at 4.050 ns without a req",
        "run 1 state (0,0), vector 6: ack falls at 4.550 ns without a req",
    ]


def test_alarm_after_reset():
    print("startup test: alarm high at reset release, and raised in a handshake")
    errors, _ = measure_case(case("alarm"))
    assert errors == [
        "run 0 power-up, 1 ns ramp, vector 6: alarm is high when reset releases at 6.050 ns",
        "run 1 state (0,0), vector 6: alarm rises at 10.050 ns",
    ]


def test_flag_n_after_reset():
    # vlogic is 1.62 V and vdd 1.98 V. Run 1 dips flag_n to 0.85 V, which is
    # past vdd/2 but not vlogic/2, and run 2 to 0.77 V.
    print("startup test: flag_n low at reset release, and dips either side of vlogic/2")
    errors, _ = measure_case(case("flag"))
    assert errors == [
        "run 0 power-up, 1 ns ramp, vector 6: flag_n is low when reset releases at 6.050 ns",
        "run 2 state (1,0), vector 6: flag_n falls at 9.097 ns",
    ]


def test_missing_flag_n_fails(tmp_path):
    print("startup test: record without flag_n")
    copy_case("known", tmp_path)
    drop_column(tmp_path / "startup1.dat", "v(flag_n)")
    with pytest.raises(MeasureError, match="flag_n"):
        measure_case(str(tmp_path))


def test_missing_alarm_fails(tmp_path):
    print("startup test: record without the alarm")
    copy_case("known", tmp_path)
    drop_column(tmp_path / "startup2.dat", "v(alarm)")
    with pytest.raises(MeasureError, match="alarm"):
        measure_case(str(tmp_path))


def test_ack_edge_in_run_without_request(tmp_path):
    print("startup test: ack pulse in a run without a request")
    copy_case("known", tmp_path)
    comments, header, lines = split_record(tmp_path / "startup1.dat")
    column = header.split().index("v(ack)")
    rows = comments + [header]
    for line in lines:
        fields = line.split()
        if 15.5e-9 <= float(fields[0]) <= 16.5e-9:
            fields[column] = "1.8"
        rows.append(" ".join(fields))
    (tmp_path / "startup1.dat").write_text("\n".join(rows) + "\n")
    errors, _ = measure_case(str(tmp_path))
    assert [error for error in errors if error.startswith("run 1")] == [
        "run 1 power-up, 10 ns ramp: ack rises at 15.375 ns without a req",
        "run 1 power-up, 10 ns ramp: ack falls at 16.625 ns without a req",
    ]


def test_req_in_run_without_request_fails(tmp_path):
    print("startup test: req pulse in a run that lists none")
    copy_case("known", tmp_path)
    (tmp_path / "startup.spice").write_text("* run 0 no request power-up, 1 ns ramp\n"
                                            "* run 1 no request power-up, 10 ns ramp\n"
                                            "* run 2 vector 5 state (1,1)\n")
    with pytest.raises(MeasureError, match="without a request"):
        measure_case(str(tmp_path))


def test_same_ramp_twice_fails(tmp_path):
    print("startup test: two power-up runs with one ramp")
    copy_case("known", tmp_path)
    shutil.copy(tmp_path / "startup0.dat", tmp_path / "startup1.dat")
    (tmp_path / "startup.spice").write_text("* run 0 vector 6 power-up, 1 ns ramp\n"
                                            "* run 1 vector 6 power-up, 1 ns ramp\n"
                                            "* run 2 vector 5 state (1,1)\n")
    with pytest.raises(MeasureError, match="two power-up runs"):
        measure_case(str(tmp_path))


def test_no_power_up_run_fails(tmp_path):
    print("startup test: stimulus without a power-up run")
    copy_case("known", tmp_path)
    for index in (0, 1):
        os.remove(tmp_path / f"startup{index}.dat")
    shutil.copy(tmp_path / "startup2.dat", tmp_path / "startup0.dat")
    os.remove(tmp_path / "startup2.dat")
    (tmp_path / "startup.spice").write_text("* run 0 vector 5 state (1,1)\n")
    with pytest.raises(MeasureError, match="no power-up run"):
        measure_case(str(tmp_path))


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
    shutil.copy(tmp_path / "startup1.dat", tmp_path / "startup3.dat")
    with pytest.raises(MeasureError, match="does not list"):
        measure_case(str(tmp_path))


def test_missing_vector_fails(tmp_path):
    print("startup test: record without qp_f")
    copy_case("known", tmp_path)
    drop_column(tmp_path / "startup0.dat", "v(qp_f)")
    with pytest.raises(MeasureError, match="qp_f"):
        measure_case(str(tmp_path))


def test_missing_eval_fails(tmp_path):
    print("startup test: power-up record without eval")
    copy_case("known", tmp_path)
    drop_column(tmp_path / "startup1.dat", "v(xdut.eval)")
    with pytest.raises(MeasureError, match="xdut.eval"):
        measure_case(str(tmp_path))


def test_short_record_fails(tmp_path):
    print("startup test: record that stops after req falls")
    copy_case("known", tmp_path)
    comments, header, lines = split_record(tmp_path / "startup0.dat")
    kept = [line for line in lines if float(line.split()[0]) < 15.0e-9]
    (tmp_path / "startup0.dat").write_text("\n".join(comments + [header] + kept) + "\n")
    with pytest.raises(MeasureError, match="too soon for ack"):
        measure_case(str(tmp_path))


def test_short_quiet_record_fails(tmp_path):
    print("startup test: run without a request that stops at reset release")
    copy_case("known", tmp_path)
    comments, header, lines = split_record(tmp_path / "startup1.dat")
    kept = [line for line in lines if float(line.split()[0]) < 15.5e-9]
    (tmp_path / "startup1.dat").write_text("\n".join(comments + [header] + kept) + "\n")
    with pytest.raises(MeasureError, match="too soon to see the idle state"):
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


def test_main_prints_errors_and_peaks(monkeypatch, capsys):
    print("startup test: main on the known record")
    monkeypatch.setattr(measure_startup, "STIMULUS", os.path.join(case("known"), "startup.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", case("known"))
    assert measure_startup.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "errors = 4"
    assert sum(line.startswith("found: ") for line in lines) == 4
    assert "ack_reset_peak_10ns_v = 0.2" in lines
    assert "eval_reset_peak_1ns_v = 0.3" in lines
    assert not any(line.startswith("error:") for line in lines)


def test_failed_measure_prints_no_figure():
    print("startup test: script on a garbled record")
    result = subprocess.run([sys.executable, "scripts/measure_startup.py"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=case("garbled")),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors =" not in result.stdout
    assert "_v =" not in result.stdout

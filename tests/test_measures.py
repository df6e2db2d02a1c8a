"""Tests of the timing, vectors and charge measurements on synthetic records."""

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure_charge  # noqa: E402
import measure_timing  # noqa: E402
import measure_vectors  # noqa: E402
from waves import (MeasureError, crossings, expected_word, integrate, print_figures,  # noqa: E402
                   read_vectors, read_wrdata, word_errors)

CASES = os.path.join(ROOT, "tests", "cases", "measures")


def case(name):
    return os.path.join(CASES, name)


@pytest.mark.parametrize("record", ["timing_worst_first.dat", "timing_worst_last.dat"])
def test_timing_known_answer_in_both_orders(record):
    print(f"timing test: {record}")
    figures = measure_timing.measure(read_wrdata(case(record)), read_vectors(case("timing.state")))
    assert figures["delay_ns"] == pytest.approx(1.59, abs=1e-3)
    assert figures["ack_margin_ps"] == pytest.approx(300, abs=1)
    assert figures["ack_fall_margin_ps"] == pytest.approx(400, abs=1)
    assert figures["droop_pct"] == pytest.approx(100 * 0.3 / 1.8, abs=0.01)
    assert figures["stray_term_v"] == pytest.approx(0.1, abs=1e-6)


def test_timing_fails_on_a_garbled_record():
    print("timing test: garbled record")
    with pytest.raises(MeasureError):
        read_wrdata(case("timing_garbled.dat"))


def test_timing_fails_when_a_vector_is_missing():
    print("timing test: vector list longer than the record")
    waves = read_wrdata(case("timing_worst_first.dat"))
    with pytest.raises(MeasureError):
        measure_timing.measure(waves, [3, 4, 5])
    del waves["v(ack)"]
    with pytest.raises(MeasureError):
        measure_timing.measure(waves, [3, 4])


def test_timing_ignores_a_flag_n_dip_above_vlogic_half():
    print("timing test: flag_n at 0.85 V, over vlogic/2 and under vdd/2")
    shallow = measure_timing.measure(read_wrdata(case("timing_flag_shallow.dat")),
                                     read_vectors(case("timing.state")))
    clean = measure_timing.measure(read_wrdata(case("timing_worst_first.dat")),
                                   read_vectors(case("timing.state")))
    assert shallow == pytest.approx(clean)


@pytest.mark.parametrize("record, message", [
    ("timing_flag.dat", "flag_n falls below vlogic/2 at 25.009 ns"),
    ("timing_flag_low.dat", "flag_n is below vlogic/2 at 10.010 ns"),
    ("timing_alarm.dat", "alarm rises above vlogic/2 at 26.009 ns"),
])
def test_timing_refuses_a_false_flag(monkeypatch, capsys, record, message):
    print(f"timing test: {record}")
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    code = print_figures("measure_timing", measure_timing.measure, record, case("timing.state"))
    captured = capsys.readouterr()
    assert code != 0
    assert "=" not in captured.out
    assert message in captured.err and "no figure" in captured.err


def test_timing_fails_without_flag_n_or_the_alarm():
    print("timing test: records without flag_n, the alarm or vlogic")
    for name in ("v(flag_n)", "v(alarm)", "v(vlogic_src)"):
        waves = read_wrdata(case("timing_worst_first.dat"))
        del waves[name]
        with pytest.raises(MeasureError, match=re.escape(name)):
            measure_timing.measure(waves, [3, 4])


def test_timing_script_prints_nothing_on_a_missing_record(tmp_path):
    print("timing test: script on an empty folder")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure_timing.py")],
                            cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_vectors_counts_a_late_rail_and_a_missing_spacer():
    print("vectors test: p_t rises during the hold")
    lines = []
    errors = measure_vectors.count_errors(read_wrdata(case("vectors_late_p.dat")),
                                          read_vectors(case("vectors.state")), lines.append)
    # pair p at 11 and odd parity after the hold, and p_t high before ack falls
    assert errors == 3
    assert sum("raw after the hold" in line for line in lines) == 2
    assert any("p_t not back at the spacer" in line for line in lines)
    assert not any("latched" in line for line in lines)


def test_vectors_counts_a_raised_alarm_against_vlogic():
    print("vectors test: the alarm rises on a clean handshake")
    lines = []
    errors = measure_vectors.count_errors(read_wrdata(case("vectors_alarm.dat")),
                                          read_vectors(case("vectors.state")), lines.append)
    assert errors == 1
    assert any("alarm raised" in line for line in lines)


def test_vectors_fails_without_the_alarm_record(tmp_path):
    print("vectors test: a record without the alarm")
    waves = read_wrdata(case("vectors_alarm.dat"))
    del waves["v(alarm)"]
    with pytest.raises(MeasureError):
        measure_vectors.count_errors(waves, [7], lambda text: None)


def test_vectors_counts_flag_n_in_its_own_handshake():
    # flag_n is low while vdd ramps, before the first req, then dips to 0.85 V
    # in handshake 0 and to 0.75 V in handshake 1, either side of vlogic/2
    # (0.81 V) and both under vdd/2 (0.9 V).
    print("vectors test: flag_n dips in a clean run")
    lines = []
    errors = measure_vectors.count_errors(read_wrdata(case("vectors_flag.dat")),
                                          read_vectors(case("vectors_pair.state")), lines.append)
    assert errors == 1
    assert [line for line in lines if line.startswith("found:")] == [
        "found: handshake 1 vector 2: flag_n falls below vlogic/2 at 35.009 ns"]


def test_vectors_fails_without_flag_n():
    print("vectors test: a record without flag_n")
    waves = read_wrdata(case("vectors_flag.dat"))
    del waves["v(flag_n)"]
    with pytest.raises(MeasureError, match="flag_n"):
        measure_vectors.count_errors(waves, [7, 2], lambda text: None)


def test_vectors_flags_an_ack_before_req():
    print("vectors test: ack rises before req")
    lines = []
    measure_vectors.count_errors(read_wrdata(case("vectors_ack_first.dat")), [7], lines.append)
    assert any("ack rose before req" in line for line in lines)
    assert any("ack never rose" in line for line in lines)


def test_charge_known_answer():
    print("charge test: known pulses")
    figures = measure_charge.measure(read_wrdata(case("charge_known.dat")),
                                     read_vectors(case("charge.state")))
    assert figures["pairs"] == 2
    assert figures["eval_charge_fc"] == pytest.approx(55, rel=1e-6)
    assert figures["precharge_charge_fc"] == pytest.approx(40, rel=1e-6)
    assert figures["eval_spread_pct"] == pytest.approx(100 * 10 / 55, rel=1e-6)
    assert figures["precharge_spread_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["energy_pj"] == pytest.approx(1.8 * 95e-3, rel=1e-6)
    # 5 and 15 fC in precharge, 15 and 25 fC in evaluate, on vlogic at 1.62 V
    assert figures["alarm_energy_pj"] == pytest.approx(1.62 * 30e-3, rel=1e-6)
    assert figures["peak_spread_pct"] == pytest.approx(100 * 20 / 110, rel=1e-6)
    assert figures["peak_eval_spread_pct"] == pytest.approx(100 * 20 / 110, rel=1e-6)
    assert figures["peak_precharge_spread_pct"] == pytest.approx(0, abs=1e-6)
    # vectors 2 and 3 each evaluate once, with peaks 100 and 120 uA about a mean of 110
    assert figures["trace_dev_pct"] == pytest.approx(100 * 10 / 110, rel=1e-6)
    # the low-pass probe carries the same pulses
    assert figures["peak_lp_spread_pct"] == pytest.approx(100 * 20 / 110, rel=1e-6)
    assert figures["trace_dev_lp_pct"] == pytest.approx(100 * 10 / 110, rel=1e-6)
    assert figures["peaks_eval_bounded"] == 0 and figures["peaks_precharge_bounded"] == 0
    # the record's points lie 10 ps apart or more around each peak
    assert figures["peak_eval_step_ps"] > 10 and figures["peak_precharge_step_ps"] > 10
    # the checker draws 5 uA through 4 ns windows in evaluate and 6 ns in precharge
    assert figures["checker_eval_charge_fc"] == pytest.approx(20, rel=1e-6)
    assert figures["checker_precharge_charge_fc"] == pytest.approx(30, rel=1e-6)
    assert figures["checker_eval_spread_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["checker_eval_share_pct"] == pytest.approx(100 * 20 / 55, rel=1e-6)
    assert figures["checker_precharge_share_pct"] == pytest.approx(100 * 30 / 40, rel=1e-6)
    assert figures["checker_energy_share_pct"] == pytest.approx(100 * 50 / 95, rel=1e-6)


@pytest.mark.parametrize("record, message", [
    ("charge_flag.dat", "flag_n falls below vlogic/2 at 22.009 ns"),
    ("charge_alarm.dat", "alarm rises above vlogic/2 at 56.009 ns"),
])
def test_charge_refuses_a_false_flag(monkeypatch, capsys, record, message):
    # The flag falls in a warm-up handshake and the alarm rises after the last
    # measured window, and both still void the run.
    print(f"charge test: {record}")
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    code = print_figures("measure_charge", measure_charge.measure, record, case("charge.state"))
    captured = capsys.readouterr()
    assert code != 0
    assert "=" not in captured.out
    assert message in captured.err and "no figure" in captured.err


def test_charge_fails_without_the_alarm_supply_or_flag_n():
    print("charge test: records without valarm, vlogic_src, flag_n, the low-pass, the checker or the bound")
    for name in ("v(valarm)", "v(vlogic_src)", "v(flag_n)", "v(ilp)", "i(vchk)", "v(bound)"):
        waves = read_wrdata(case("charge_known.dat"))
        del waves[name]
        with pytest.raises(MeasureError, match=re.escape(name)):
            measure_charge.measure(waves, read_vectors(case("charge.state")))


def test_charge_spread_picks_the_extremes_in_either_order():
    print("charge test: spread order")
    assert measure_charge.spread_pct([1.0, 2.0, 3.0]) == pytest.approx(100.0)
    assert measure_charge.spread_pct([3.0, 2.0, 1.0]) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        measure_charge.spread_pct([0.0, 0.0])


def test_charge_fails_on_a_repeated_pair():
    print("charge test: a pair seen twice")
    with pytest.raises(MeasureError):
        measure_charge.measure(read_wrdata(case("charge_known.dat")), [0, 7, 1, 1, 1])


def test_shared_helpers(tmp_path):
    print("helper test: crossings, integral, words, state file")
    import numpy as np
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 2.0])
    assert list(crossings(time, values, 1.0, True)) == [0.5, 2.5]
    assert list(crossings(time, values, 1.0, False)) == [1.5]
    assert integrate(time, values, 0.0, 2.0) == pytest.approx(2.0)
    assert expected_word(7) == (1, 1, 0)
    levels = dict(s_t=1, s_f=0, d_t=1, d_f=0, p_t=0, p_f=1)
    assert word_errors(levels, 7) == 0
    assert word_errors(levels, 0) == 2
    broken = tmp_path / "broken.state"
    broken.write_text("0 1s 0s 0s\n")
    with pytest.raises(MeasureError):
        read_vectors(str(broken))

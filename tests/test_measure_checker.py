"""Checker bench post tests."""

import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure_checker  # noqa: E402
from waves import MeasureError, read_wrdata  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "checker")


def measure_case(folder):
    waves = read_wrdata(os.path.join(folder, "checker.dat"))
    rows, figures, _, _ = measure_checker.measure(waves, measure_checker.read_cases(os.path.join(folder, "cases.sp")))
    return rows, figures


def copy_case(name, target):
    for entry in os.listdir(os.path.join(CASES, name)):
        shutil.copy(os.path.join(CASES, name, entry), target)


def rewrite_record(folder, change):
    """Apply change(header, rows) to the record in folder and write it back."""
    path = folder / "checker.dat"
    lines = path.read_text().splitlines()
    header, rows = lines[0].split(), [line.split() for line in lines[1:]]
    header, rows = change(header, rows)
    path.write_text("\n".join(" ".join(row) for row in [header] + rows) + "\n")


def test_known_answer():
    # Case 1 is a clean word that flags, case 4 an 11 ps pair at 11 left
    # unflagged, case 14 a late glitch without the alarm and case 15 a flag
    # that rises before ack falls. The 8 ps glitch of case 5 is too short to
    # count, and the three unflagged sweep dips lie inside the blind interval,
    # whose length is the latest of them.
    print("checker test: known record")
    rows, figures = measure_case(os.path.join(CASES, "known"))
    assert figures == pytest.approx({"errors": 4, "blind_ps": 80.0, "blind_rail_ps": 80.0, "narrowest_pair_ps": 12.0,
                                     "narrowest_lost_ps": 14.0, "narrowest_shallow_ps": 31.0}, abs=0.01)
    assert [row["index"] for row in rows if row["errors"]] == [1, 4, 14, 15]
    assert [row["index"] for row in rows if row.get("blind")] == [8, 9, 10]
    assert rows[14]["width"] == pytest.approx(40e-12, abs=0.01e-12)
    assert rows[6]["delay"] == pytest.approx(400e-12, abs=0.01e-12)


@pytest.mark.parametrize("name", ["narrow_first", "narrow_last"])
def test_order(name):
    # The narrowest glitch of each kind and the sweep come in both orders.
    print(f"checker test: {name}")
    _, figures = measure_case(os.path.join(CASES, name))
    assert figures == pytest.approx({"errors": 0, "blind_ps": 15.0, "blind_rail_ps": 15.0, "narrowest_pair_ps": 15.0,
                                     "narrowest_lost_ps": 17.0}, abs=0.01)


def test_missing_record(tmp_path, capsys):
    print("checker test: missing record")
    shutil.copy(os.path.join(CASES, "known", "cases.sp"), tmp_path)
    assert measure_checker.main(["--dir", str(tmp_path), "--deck", str(tmp_path / "cases.sp")]) == 1
    assert " = " not in capsys.readouterr().out


def test_missing_vector(tmp_path):
    print("checker test: record without flag_n")
    copy_case("known", tmp_path)

    def drop(header, rows):
        column = header.index("v(flag_n)")
        return ([name for index, name in enumerate(header) if index != column],
                [[value for index, value in enumerate(row) if index != column] for row in rows])

    rewrite_record(tmp_path, drop)
    with pytest.raises(MeasureError, match="flag_n"):
        measure_case(tmp_path)


def test_garbled_record(tmp_path):
    print("checker test: garbled record")
    copy_case("known", tmp_path)

    def garble(header, rows):
        rows[len(rows) // 2][3] = "1.8x"
        return header, rows

    rewrite_record(tmp_path, garble)
    with pytest.raises(MeasureError):
        measure_case(tmp_path)


def test_case_without_ack_fall(tmp_path):
    print("checker test: a case whose ack never falls")
    copy_case("known", tmp_path)

    def hold_ack(header, rows):
        column, time = header.index("v(ack)"), header.index("time")
        for row in rows:
            if 3 * 6e-9 + 2.5e-9 < float(row[time]) < 4 * 6e-9 + 2.5e-9:
                row[column] = "1.8"
        return header, rows

    rewrite_record(tmp_path, hold_ack)
    with pytest.raises(MeasureError, match="case 3"):
        measure_case(tmp_path)


def test_garbled_case_line(tmp_path):
    print("checker test: garbled case line")
    copy_case("known", tmp_path)
    path = tmp_path / "cases.sp"
    path.write_text(path.read_text().replace("* case 2 pair at", "* case 2 pair near"))
    with pytest.raises(MeasureError, match="garbled"):
        measure_case(tmp_path)


def test_unjudged_group():
    # A group whose every glitch stays under 10 ps past vdd/2 is an error, not a pass.
    print("checker test: a group with no judged glitch")
    folder = os.path.join(CASES, "unjudged")
    waves = read_wrdata(os.path.join(folder, "checker.dat"))
    _, figures, faults, _ = measure_checker.measure(waves, measure_checker.read_cases(os.path.join(folder, "cases.sp")))
    assert figures == {"errors": 1}
    assert len(faults) == 1 and "no pair glitch" in faults[0]


@pytest.mark.parametrize("deck", sorted(measure_checker.DECKS))
def test_deck_holds_the_table(deck):
    # Each deck's stimulus block is written from its table, so both must agree.
    print(f"checker test: {deck} deck against its case table")
    path = os.path.join(ROOT, measure_checker.DECKS[deck])
    with open(path) as handle:
        text = handle.read()
    block = text[text.index(measure_checker.BEGIN):text.index(measure_checker.END) + len(measure_checker.END)]
    assert block + "\n" == measure_checker.stimulus(deck)
    assert measure_checker.read_cases(path) == measure_checker.build_cases(deck)


def test_probe_line():
    print("checker test: the sweep deck's probe line")
    level, rises = measure_checker.read_probe(os.path.join(ROOT, measure_checker.DECKS["sweep"]))
    assert level == measure_checker.PROBE_LEVEL and rises == measure_checker.PROBE_RISES
    assert measure_checker.read_probe(os.path.join(ROOT, measure_checker.DECKS["short"])) is None


def test_blind_sweep_is_in_order():
    print("checker test: the blind sweep's delays rise")
    cases = [case for case in measure_checker.build_cases("sweep") if case.get("sweep")]
    for way in ("rail", "column"):
        for width in {case["width"] for case in cases if case["way"] == way}:
            delays = [case["delay"] for case in cases if case["way"] == way and case["width"] == width]
            assert len(delays) >= 8 and np.all(np.diff(delays) > 0)
            assert delays[0] <= 0.0


def test_short_deck_names_every_kind():
    print("checker test: the short deck holds every glitch kind of the row")
    cases = measure_checker.build_cases("short")
    groups = {measure_checker.group(case) for case in cases if case["kind"] != "clean"}
    assert groups == {"pair", "lost", "shallow", "pair ending at req fall", "lost ending at req fall"}
    assert {case["order"] for case in cases if case["kind"] == "clean"} == {"forward", "reverse"}
    assert any(case.get("hold") for case in cases)

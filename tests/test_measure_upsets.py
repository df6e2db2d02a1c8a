"""Upsets bench measurement and stimulus tests."""

import io
import os
import re
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure_upsets  # noqa: E402
import upsets_pulses  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib")


def case(name):
    return os.path.join(CASES, f"upsets_{name}")


def run(folder, capsys):
    code = measure_upsets.main(["--dir", str(folder), "--stim", os.path.join(str(folder), "upsets.spice")])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return code, figures, captured


def outcomes(captured, count, column=10):
    rows = {}
    for line in captured.out.splitlines():
        fields = line.split()
        if len(fields) == 13 and fields[0].isdigit():
            rows[int(fields[0])] = fields[column]
    return [rows[index] for index in range(count)]


def latched(captured, count):
    return outcomes(captured, count, column=11)


def data_rows(lines):
    """Return (number, fields) of each time-point line of a record."""
    return [(number, line.split()) for number, line in enumerate(lines)
            if line.split() and line.split()[0][0].isdigit()]


def copy_case(name, target):
    for entry in os.listdir(case(name)):
        shutil.copy(os.path.join(case(name), entry), target)
    return target


def test_known_answer(capsys):
    # quiet, glitch caught at once, word caught at the deadline, late, missed, hang
    print("upsets test: known record")
    code, figures, captured = run(case("known"), capsys)
    assert code == 0
    assert figures == {"changed": 5, "captured_changed": 2, "hangs": 1, "misses": 3, "stuck_alarms": 0,
                       "narrowest_caught_ps": 120}
    assert outcomes(captured, 6) == ["-", "caught", "caught", "late", "missed", "hang"]
    assert latched(captured, 6) == ["clean", "clean", "wrong", "wrong", "clean", "-"]
    assert "fewer than 40" in captured.err
    misses = [line for line in captured.out.splitlines() if line.startswith("miss:")]
    assert [line.split()[2] for line in misses] == ["3", "4", "5"]
    assert "after the deadline" in misses[0] and "no ack" in misses[2]
    assert not any(line.lower().startswith("error:") for line in captured.out.splitlines())


@pytest.mark.parametrize("name", ["narrow_first", "narrow_last"])
def test_narrowest_glitch_in_both_orders(capsys, name):
    print(f"upsets test: {name}")
    code, figures, _ = run(case(name), capsys)
    assert code == 0
    assert figures["narrowest_caught_ps"] == pytest.approx(150, abs=0.5)
    assert figures["changed"] == 2 and figures["misses"] == 0


def test_coverage_share(capsys):
    print("upsets test: 30 of 42 caught")
    code, figures, _ = run(case("share"), capsys)
    assert code == 0
    assert figures["changed"] == 42
    assert figures["coverage_pct"] == pytest.approx(100 * 30 / 42, abs=0.01)


def test_captured_coverage(capsys):
    # 20 drops and 5 late glitches caught, 7 late glitches missed, all latched
    # wrong; 8 early glitches caught and 4 missed, latched clean; one hang,
    # which counts in coverage_pct only.
    print("upsets test: 25 of 32 captured words caught")
    code, figures, captured = run(case("capture"), capsys)
    assert code == 0
    assert figures["changed"] == 45 and figures["captured_changed"] == 32
    assert figures["coverage_pct"] == pytest.approx(100 * 33 / 45, abs=0.01)
    assert figures["captured_coverage_pct"] == pytest.approx(100 * 25 / 32, abs=0.01)
    assert latched(captured, 45) == ["wrong"] * 32 + ["clean"] * 12 + ["-"]


@pytest.mark.parametrize("name", ["classes_first", "classes_last"])
def test_miss_summary_in_both_orders(capsys, name):
    # The caught 100 ps glitch to 1.7 V is a low_output pulse too, and must not
    # widen that class's range.
    print(f"upsets test: miss summary of {name}")
    code, figures, captured = run(case(name), capsys)
    assert code == 0 and figures["misses"] == 4
    lines = captured.out.splitlines()
    assert sum(line.startswith("miss:") for line in lines) == 4
    header = lines.index(next(line for line in lines if line.startswith("missed class")))
    assert max(number for number, line in enumerate(lines) if line.startswith("miss:")) < header
    assert [line.split() for line in lines[header + 1:header + 4]] == [
        ["low_output", "2", "0", "130", "to", "210", "1.20", "to", "1.50"],
        ["discharged_column", "1", "0", "6800", "0.00"],
        ["replica_output", "1", "1", "-", "-"],
    ]


def test_stuck_alarm_voids_coverage(tmp_path, capsys):
    print("upsets test: alarm high before a pulse")
    code, figures, captured = run(case("stuck"), capsys)
    assert code == 0
    assert figures["stuck_alarms"] == 1
    assert "coverage_pct" not in figures
    assert "void" in captured.err


def test_stuck_alarm_in_a_large_run_voids_coverage(tmp_path, capsys):
    # Raise the alarm of the share case's first slot before its pulse.
    print("upsets test: stuck alarm among 42 changed pulses")
    copy_case("share", tmp_path)
    record = tmp_path / "upsets.dat"
    lines = record.read_text().splitlines()
    slots, _ = measure_upsets.read_pulse_list(tmp_path / "upsets.spice")
    start = slots["first"] + slots["length"]
    for number, fields in data_rows(lines):
        if start - 1e-9 <= float(fields[0]) <= start + 1e-9:
            fields[-1] = "1.8"
            lines[number] = " " + " ".join(fields)
    record.write_text("\n".join(lines) + "\n")
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["stuck_alarms"] == 1
    assert "coverage_pct" not in figures and "captured_coverage_pct" not in figures


def test_deadline_is_the_liberty_clock_to_output():
    # dfrtp_1 CLK to Q rising at ss, -40 C, 1.60 V, row 3 (79 ps slew), column 3 (4.2 fF)
    print("upsets test: sticky clock to output against the kit's Liberty")
    with open(LIBERTY) as handle:
        text = handle.read()
    cell = text[text.index('cell ("sky130_fd_sc_hd__dfrtp_1")'):text.index('cell ("sky130_fd_sc_hd__dfrtp_2")')]
    output = cell[cell.index('pin ("Q")'):]
    arc = output[output.index('related_pin : "CLK"'):]
    table = arc[arc.index("cell_rise"):]
    slews = [float(value) for value in re.search(r'index_1\("([^"]+)"', table)[1].split(",")]
    loads = [float(value) for value in re.search(r'index_2\("([^"]+)"', table)[1].split(",")]
    rows = re.findall(r'"([0-9., ]+)"', table[table.index("values"):])
    assert slews[2] == pytest.approx(0.0794, abs=1e-4) and loads[2] == pytest.approx(0.00419, abs=1e-5)
    delay = float(rows[2].split(",")[2]) * 1e-9
    assert measure_upsets.STICKY_CLOCK_TO_OUTPUT == pytest.approx(delay, abs=1e-12)


def damage_record(folder, old, new):
    record = folder / "upsets.dat"
    record.write_text(record.read_text().replace(old, new, 1))


def cut_record(folder):
    record = folder / "upsets.dat"
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[:len(lines) * 3 // 4]) + "\n")


def drop_column(folder, name):
    record = folder / "upsets.dat"
    lines = record.read_text().splitlines()
    header = next(number for number, line in enumerate(lines) if line.split()[:1] == ["time"])
    column = lines[header].split().index(name)
    for number in range(header, len(lines)):
        fields = lines[number].split()
        lines[number] = " " + " ".join(fields[:column] + fields[column + 1:])
    record.write_text("\n".join(lines) + "\n")


def set_column(folder, name, start, stop, value):
    record = folder / "upsets.dat"
    lines = record.read_text().splitlines()
    header = next(number for number, line in enumerate(lines) if line.split()[:1] == ["time"])
    column = lines[header].split().index(name)
    for number, fields in data_rows(lines):
        if start <= float(fields[0]) <= stop:
            fields[column] = value
            lines[number] = " " + " ".join(fields)
    record.write_text("\n".join(lines) + "\n")


def flip_peak(folder):
    applied = folder / "upsets_applied.txt"
    lines = applied.read_text().splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] == "1":
            fields[4] = fields[4].lstrip("-")
            lines[number] = "\t".join(fields)
    applied.write_text("\n".join(lines) + "\n")


def move_pulse(folder, shift):
    applied = folder / "upsets_applied.txt"
    lines = applied.read_text().splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] == "1":
            fields[1] = f"{float(fields[1]) + shift:.12e}"
            lines[number] = "\t".join(fields)
    applied.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", [
    lambda folder: os.remove(folder / "upsets.dat"),
    lambda folder: os.remove(folder / "upsets_applied.txt"),
    lambda folder: os.remove(folder / "upsets_listing.txt"),
    lambda folder: damage_record(folder, "e-09", "e-O9"),
    lambda folder: cut_record(folder),
    lambda folder: (folder / "upsets_applied.txt").write_text("Index   start\n0\t1e-9\n"),
    lambda folder: flip_peak(folder),
    lambda folder: (folder / "upsets.spice").write_text(
        (folder / "upsets.spice").read_text().replace("* pulse 1 class", "* pulse 1 klass")),
    lambda folder: (folder / "upsets.spice").write_text(
        (folder / "upsets.spice").read_text().replace("* slots 7", "* slots 8")),
    lambda folder: (folder / "upsets_listing.txt").write_text(
        (folder / "upsets_listing.txt").read_text().replace("line3 xdut.eval", "line9 xdut.eval")),
    lambda folder: move_pulse(folder, -1.0e-9),
    lambda folder: move_pulse(folder, 1.0e-12),
    lambda folder: drop_column(folder, "v(qp_f)"),
    lambda folder: set_column(folder, "v(qd_t)", 30e-9, 31e-9, "1.8x"),
], ids=["no_record", "no_applied", "no_listing", "garbled_record", "short_record", "short_applied",
        "wrong_sign", "garbled_pulse", "wrong_slot_count", "unconnected_node", "outside_evaluate",
        "no_corner_point", "no_latch", "garbled_latch"])
def test_bad_input_fails(tmp_path, capsys, damage):
    print("upsets test: damaged input")
    copy_case("known", tmp_path)
    damage(tmp_path)
    code, figures, captured = run(tmp_path, capsys)
    assert code != 0
    assert figures == {}
    assert "measure_upsets:" in captured.err


def test_clean_slot_with_an_alarm_fails(tmp_path, capsys):
    print("upsets test: alarm in the clean slot")
    copy_case("known", tmp_path)
    record = tmp_path / "upsets.dat"
    lines = record.read_text().splitlines()
    for number, fields in data_rows(lines):
        if 5e-9 <= float(fields[0]) <= 6e-9:
            fields[-1] = "1.8"
            lines[number] = " " + " ".join(fields)
    record.write_text("\n".join(lines) + "\n")
    code, figures, captured = run(tmp_path, capsys)
    assert code != 0 and figures == {}
    assert "clean slot" in captured.err


def test_clean_slot_with_a_wrong_latched_word_fails(tmp_path, capsys):
    # The clean slot's ack rises at 6.45 ns and its word is read at 6.95 ns.
    print("upsets test: wrong latched word in the clean slot")
    copy_case("known", tmp_path)
    set_column(tmp_path, "v(qs_t)", 6.5e-9, 8e-9, "1.8")
    code, figures, captured = run(tmp_path, capsys)
    assert code != 0 and figures == {}
    assert "clean slot" in captured.err


def test_ack_falling_before_the_latched_word_fails(capsys):
    print("upsets test: ack low again 300 ps after its rise")
    code, figures, captured = run(case("short_ack"), capsys)
    assert code != 0 and figures == {}
    assert "before the output latches' word can be read" in captured.err


def test_committed_stimulus_is_current():
    print("upsets test: committed stimulus")
    out = io.StringIO()
    upsets_pulses.write_stimulus(upsets_pulses.draw_pulses(), out)
    with open(os.path.join(ROOT, "benches", "stim", "upsets.spice")) as handle:
        assert handle.read() == out.getvalue()


def test_pulses_follow_the_class_weights():
    print("upsets test: pulse draw")
    pulses = upsets_pulses.draw_pulses()
    assert len(pulses) == upsets_pulses.PULSES
    nodes = sum(upsets_pulses.CLASSES.values())
    for kind, size in upsets_pulses.CLASSES.items():
        share = sum(pulse["kind"] == kind for pulse in pulses)
        assert abs(share - upsets_pulses.PULSES * size / nodes) < 1
    assert all(20 <= pulse["charge_fc"] <= 60 and 100 <= pulse["width_ps"] <= 200 for pulse in pulses)


def test_slot_leaves_the_hang_limit_before_the_reset():
    print("upsets test: slot schedule")
    offsets = upsets_pulses.slot_offsets()
    assert offsets["reset"] - offsets["req_rise"] > upsets_pulses.HANG_NS
    assert offsets["req_fall"] < offsets["clean_start"] < offsets["clean_rise"] < offsets["reset"]

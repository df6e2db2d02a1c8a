"""Upsets bench measurement"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure_upsets  # noqa: E402
import upsets_pulses  # noqa: E402
from waves import expected_word  # noqa: E402

VDD = 1.8
STEP = 10e-12
RAILS = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")
NODE = "xdut.xand.line3"

# Vector 3 (a=0, b=1, c=1) gives s=0, d=1, p=1, so s_f, d_t and p_t rise.
VECTOR = 3


def edge(at, low=0.0, high=VDD, rising=True, ramp=50e-12):
    """Return PWL points of one edge."""
    if rising:
        return [(at - ramp / 2, low), (at + ramp / 2, high)]
    return [(at - ramp / 2, high), (at + ramp / 2, low)]


def glitch(at, level, width=300e-12, base=0.0):
    """Return PWL points of a triangle from base to level and back."""
    return [(at, base), (at + width / 2, level), (at + width, base)]


def wave(time, points, initial=0.0):
    points = [(0.0, initial)] + sorted(points)
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def write_record(path, vector=VECTOR, req_rise=5.6e-9, req_fall=9.6e-9, eval_rise=6.0e-9,
                 ack_rise=7.0e-9, rail_rise=6.8e-9, stop=10.0e-9, rails=None, node=None):
    """Write one wrdata record of a handshake, with rail waveforms overridden by rails."""
    time = np.arange(0, stop + STEP / 2, STEP)
    columns = {"v(vdd_src)": np.full_like(time, VDD),
               "v(req)": wave(time, edge(req_rise) + edge(req_fall, rising=False)),
               "v(ack)": wave(time, edge(ack_rise) if ack_rise else []),
               "v(xdut.eval)": wave(time, edge(eval_rise))}
    word = dict(zip("sdp", expected_word(vector)))
    for rail in RAILS:
        high = word[rail[0]] == (rail[2] == "t")
        points = (rails or {}).get(rail, edge(rail_rise) if high else [])
        columns[f"v({rail})"] = wave(time, points)
    if node is not None:
        columns[f"v({node[0]})"] = wave(time, node[1], initial=VDD)
    with open(path, "w") as out:
        out.write(" time " + " ".join(columns) + "\n")
        for row, instant in enumerate(time):
            out.write(f" {instant:.10e} " + " ".join(f"{values[row]:.10e}" for values in columns.values())
                      + "\n")


def make_case(folder, cases):
    """Write a stimulus, applied list, clean run and one record per case.

    Each case is a dict of write_record keywords. Every pulse sits on line3 from
    8.0 to 8.15 ns with -30 fC.
    """
    pulses = [dict(kind="kept_line", vector=VECTOR, node=NODE, sign=-1, charge_fc=30.0,
                   width_ps=150, phase=0.5) for _ in cases]
    stim = folder / "upsets.spice"
    with open(stim, "w") as out:
        upsets_pulses.write_stimulus(pulses, out)
    with open(folder / "upsets_applied.txt", "w") as out:
        out.write("index start width charge peak\n")
        for index in range(len(cases)):
            out.write(f"{index} 8E-09 1.5E-10 3E-14 -0.0004\n")
    write_record(folder / "upsets_clean.dat", vector=0)
    with open(folder / "upsets_listing.txt", "w") as out:
        out.write("* expanded deck of * run at tt\n")
        out.write(f"m.xdut.xand.xl3.xmfoot.msky130_fd_pr__nfet_01v8 {NODE} xdut.eval xdut.xand.xl3.foot 0 "
                  "xdut.xand.xl3.xmfoot:nshort_model l= 1.5e-01\n")
        out.write(f".model xdut.xand.xl3.xmfoot:nshort_model.40 nmos level=54 {NODE}\n")
        out.write(f"iu_xdut_xand_line3 0 {NODE} pwl(0 0 1n 0)\n")
    for index, case in enumerate(cases):
        write_record(folder / f"upsets_{index}.dat", node=(NODE, glitch(8.0e-9, 1.2, base=VDD)), **case)
    return stim


def run(folder, stim, capsys):
    code = measure_upsets.main(["--dir", str(folder), "--stim", str(stim)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return code, figures, captured


def table_row(captured, index):
    for line in captured.out.splitlines():
        fields = line.split()
        if fields and fields[0] == str(index):
            return fields
    raise AssertionError(f"pulse {index} is not listed")


def test_known_answer(tmp_path, capsys):
    cases = [
        {},                                                         # quiet
        dict(rails={"s_t": glitch(8.0e-9, 1.2)}),                   # low rail glitches high
        dict(rails={"d_t": edge(6.8e-9) + edge(7.5e-9, rising=False)}),  # high rail drops, d pair 00
        dict(ack_rise=None, stop=27e-9),                            # no ack at all
        dict(rails={"p_t": edge(6.8e-9) + glitch(8.0e-9, 1.0, base=VDD)}),  # dip stays above vdd/2
        dict(rails={"p_t": edge(6.8e-9) + glitch(8.0e-9, 0.8, base=VDD)}),  # dip crosses vdd/2
        dict(ack_rise=5.6e-9 + 19.9e-9, stop=27e-9),                # late ack, inside the limit
        dict(ack_rise=5.6e-9 + 20.1e-9, stop=27e-9),                # late ack, past the limit
    ]
    stim = make_case(tmp_path, cases)
    code, figures, captured = run(tmp_path, stim, capsys)
    assert code == 0
    assert figures == {"changed": 5, "hangs": 2}
    assert "fewer than 40" in captured.err
    changed = [table_row(captured, index)[8] for index in range(len(cases))]
    hangs = [table_row(captured, index)[9] for index in range(len(cases))]
    sampled = [table_row(captured, index)[10] for index in range(len(cases))]
    assert changed == ["no", "yes", "yes", "yes", "no", "yes", "no", "yes"]
    assert hangs == ["no", "no", "no", "yes", "no", "no", "no", "yes"]
    assert sampled == ["-", "no", "yes", "no", "-", "no", "-", "no"]


def test_swapped_order(tmp_path, capsys):
    cases = [
        dict(rails={"s_t": glitch(9.7e-9, 1.2)}),                   # glitch after req falls
        dict(rails={"s_t": glitch(9.7e-9, 1.2)}, req_fall=10.4e-9, stop=10.8e-9),  # req falls after it
        dict(rail_rise=6.8e-9, ack_rise=7.0e-9),                    # rails valid before ack
        dict(rail_rise=7.2e-9, ack_rise=7.0e-9),                    # ack before the rails
    ]
    stim = make_case(tmp_path, cases)
    code, figures, captured = run(tmp_path, stim, capsys)
    assert code == 0
    assert [table_row(captured, index)[8] for index in range(len(cases))] == ["no", "yes", "no", "yes"]
    assert figures["changed"] == 2


def test_sampled_share(tmp_path, capsys):
    flagged = dict(rails={"d_t": edge(6.8e-9) + edge(7.5e-9, rising=False)})
    missed = dict(rails={"s_t": glitch(8.0e-9, 1.2)})
    stim = make_case(tmp_path, [flagged] * 30 + [missed] * 12 + [{}] * 6)
    code, figures, captured = run(tmp_path, stim, capsys)
    assert code == 0
    assert figures["changed"] == 42
    assert figures["hangs"] == 0
    assert figures["sampled_pct"] == pytest.approx(100 * 30 / 42, abs=0.01)
    assert "coverage_pct" not in figures


def test_odd_parity_is_flagged(tmp_path, capsys):
    # Both rails of s swap, so every pair stays complementary but the parity turns odd.
    swap = dict(rails={"s_t": edge(7.5e-9), "s_f": edge(6.8e-9) + edge(7.5e-9, rising=False)})
    stim = make_case(tmp_path, [swap])
    code, _, captured = run(tmp_path, stim, capsys)
    assert code == 0
    assert table_row(captured, 0)[8:11] == ["yes", "no", "yes"]


def broken(tmp_path, damage):
    stim = make_case(tmp_path, [{}, dict(rails={"s_t": glitch(8.0e-9, 1.2)})])
    damage(tmp_path, stim)
    return stim


@pytest.mark.parametrize("damage", [
    lambda folder, stim: os.remove(folder / "upsets_1.dat"),
    lambda folder, stim: os.remove(folder / "upsets_clean.dat"),
    lambda folder, stim: os.remove(folder / "upsets_applied.txt"),
    lambda folder, stim: os.remove(folder / "upsets_listing.txt"),
    lambda folder, stim: (folder / "upsets_1.dat").write_text(
        (folder / "upsets_1.dat").read_text().replace("e-09", "e-O9", 1)),
    lambda folder, stim: (folder / "upsets_applied.txt").write_text("index start width charge peak\n0 8E-09\n"),
    lambda folder, stim: stim.write_text(stim.read_text().replace("* pulse 1 class", "* pulse 1 klass")),
    lambda folder, stim: stim.write_text(stim.read_text().replace("* handshake", "* hand shake")),
    lambda folder, stim: (folder / "upsets_applied.txt").write_text(
        (folder / "upsets_applied.txt").read_text().replace("-0.0004", "0.0004")),
], ids=["no_record", "no_clean", "no_applied", "no_listing", "garbled_record", "short_applied", "garbled_pulse",
        "no_handshake", "wrong_sign"])
def test_bad_input_fails(tmp_path, capsys, damage):
    stim = broken(tmp_path, damage)
    code, figures, captured = run(tmp_path, stim, capsys)
    assert code != 0
    assert figures == {}
    assert "measure_upsets:" in captured.err


def test_wrong_clean_word_fails(tmp_path, capsys):
    stim = make_case(tmp_path, [{}])
    write_record(tmp_path / "upsets_clean.dat", vector=5)
    code, figures, _ = run(tmp_path, stim, capsys)
    assert code != 0 and figures == {}


def test_unconnected_node_fails(tmp_path, capsys):
    stim = make_case(tmp_path, [{}])
    listing = tmp_path / "upsets_listing.txt"
    listing.write_text(listing.read_text().replace(f"_nfet_01v8 {NODE} ", "_nfet_01v8 xdut.xand.line9 "))
    code, figures, captured = run(tmp_path, stim, capsys)
    assert code != 0 and figures == {}
    assert f"pulsed node {NODE}" in captured.err


def test_pulse_outside_evaluate_fails(tmp_path, capsys):
    stim = make_case(tmp_path, [{}])
    write_record(tmp_path / "upsets_0.dat", eval_rise=8.1e-9, node=(NODE, glitch(8.0e-9, 1.2, base=VDD)))
    code, figures, _ = run(tmp_path, stim, capsys)
    assert code != 0 and figures == {}


def test_committed_stimulus_reads():
    handshake, pulses = measure_upsets.read_pulse_list(os.path.join(ROOT, "benches/stim/upsets.spice"))
    assert handshake["hang"] == pytest.approx(20e-9)
    assert len(pulses) == upsets_pulses.PULSES
    assert {pulse["kind"] for pulse in pulses} == set(upsets_pulses.CLASSES)
    assert all(20 <= round(pulse["charge"] * 1e15, 3) <= 60 for pulse in pulses)


def test_record_short_of_hang_limit_fails(tmp_path, capsys):
    stim = make_case(tmp_path, [dict(ack_rise=None, stop=20e-9)])
    code, figures, captured = run(tmp_path, stim, capsys)
    assert code != 0 and figures == {}
    assert "hang limit" in captured.err

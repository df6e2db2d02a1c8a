"""Tests of the plane bench's source table."""

import io
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import stimulus  # noqa: E402


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        time, *bits = line.split()
        rows.append((float(time), [int(bit.rstrip("s")) for bit in bits]))
    return rows


def test_plane_source_raises_req_after_each_code_and_drops_it_before_the_spacer():
    print("stimulus test: plane source table")
    out = io.StringIO()
    end = stimulus.write_plane_source([5, 2], out)
    rows = table_rows(out.getvalue())
    assert end == 16.0
    assert rows[0] == (0.0, [0] * 7)
    req_rises = [time for (time, bits), (_, before) in zip(rows[1:], rows) if bits[0] and not before[0]]
    assert req_rises == [4.0e-9, 10.5e-9]
    # vector 5 is a=1 b=0 c=1, rails a_t a_f b_t b_f c_t c_f
    assert rows[2][1] == [1, 1, 0, 0, 1, 1, 0]
    assert rows[6][1] == [1, 0, 1, 1, 0, 0, 1]
    assert rows[4] == (7.1e-9, [0] * 7)


def test_committed_plane_source_is_current():
    out = io.StringIO()
    stimulus.write_plane_source(list(range(8)), out)
    with open(os.path.join(ROOT, "benches", "stim", "plane.source")) as handle:
        assert handle.read() == out.getvalue()

"""Tests of the charge bench's probe copy of the array top."""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import charge_probe  # noqa: E402


def test_probe_changes_only_the_checker_supply():
    print("probe test: the array top's copy differs in its name, one port and the checker's vdd")
    with open(os.path.join(ROOT, "cells", "amiplan.spice")) as handle:
        top = handle.read()
    probe = charge_probe.probe_netlist(top)
    original = [line for line in charge_probe.logical_lines(top)]
    copied = charge_probe.logical_lines(probe)[2:]
    assert len(original) == len(copied)
    changed = [(a, b) for a, b in zip(original, copied) if " ".join(a.split()) != " ".join(b.split())]
    assert len(changed) == 3
    (head, new_head), (checker, new_checker), (end, new_end) = changed
    assert new_head.split() == [".subckt", "amiplan_probe"] + head.split()[2:] + ["vdd_chk"]
    assert new_checker.split()[-3:] == ["vdd_chk", "vss", "amiplan_checker"]
    assert checker.split()[:-3] == new_checker.split()[:-3] and checker.split()[-3] == "vdd"
    assert new_end.split() == [".ends", "amiplan_probe"]


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no .subckt amiplan"),
    (".subckt amiplan a vdd vss\nX1 a vdd vss cell\n.ends amiplan\n", "0 instances"),
    (".subckt amiplan a vdd vss\nXchk a a a a a a a a a vss vss amiplan_checker\n.ends\n",
     "tenth pin"),
])
def test_probe_refuses_a_top_it_cannot_copy(text, message):
    print(f"probe test: refuses {message}")
    with pytest.raises(charge_probe.ProbeError, match=message):
        charge_probe.probe_netlist(text)

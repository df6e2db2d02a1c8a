"""Tests of the alarm block's SPICE writer."""

import copy
import io
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import alarm_spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "alarm")


def load():
    with open(os.path.join(CASES, "netlist.json")) as handle:
        design = json.load(handle)
    with open(os.path.join(CASES, "cells.spice")) as handle:
        kit = alarm_spice.kit_ports(handle.read())
    return design, kit


def instances(text):
    return {line.split()[-1]: line.split()[1:-1] for line in text.splitlines()
            if line.startswith("X")}


def test_pins_follow_the_kit_order_by_name():
    print("alarm_spice test: pins mapped by name")
    design, kit = load()
    out = io.StringIO()
    assert alarm_spice.write_netlist(design, kit, out) == 3
    text = out.getvalue()
    assert ".subckt amiplan_alarm s_t s_f d_t d_f p_t p_f req ack rst_n flag_n alarm vlogic vss" in text
    cells = instances(text)
    # the JSON lists Q first and CLK last, the kit CLK D RESET_B, supplies, Q
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == ["ack", "s_t", "rst_n", "vss", "vss",
                                                 "vlogic", "vlogic", "word_1"]
    # a constant 1 ties to vlogic, and an anonymous net gets a plain name
    assert cells["sky130_fd_sc_hd__nand2b_1"] == ["word_1", "vlogic", "vss", "vss",
                                                  "vlogic", "vlogic", "alarm"]
    high, low = cells["sky130_fd_sc_hd__conb_1"][4:6]
    assert high == "n30" and low.startswith("open_")


def test_kit_port_lines_with_continuations():
    _, kit = load()
    assert kit["sky130_fd_sc_hd__nand2b_1"] == ["A_N", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_unknown_cell_fails():
    print("alarm_spice test: a cell the kit lacks")
    design, kit = load()
    del kit["sky130_fd_sc_hd__nand2b_1"]
    with pytest.raises(ValueError, match="does not have"):
        alarm_spice.write_netlist(design, kit, io.StringIO())


def test_open_input_fails():
    print("alarm_spice test: an input left open")
    design, kit = load()
    broken = copy.deepcopy(design)
    cell = broken["modules"]["amiplan_alarm"]["cells"]["$abc$9$auto$blifparse.cc:1$2"]
    del cell["connections"]["B"]
    with pytest.raises(ValueError, match="input B"):
        alarm_spice.write_netlist(broken, kit, io.StringIO())


@pytest.mark.parametrize("port", ["rst_n", "flag_n"])
def test_missing_port_fails(port):
    print(f"alarm_spice test: port {port} missing")
    design, kit = load()
    del design["modules"]["amiplan_alarm"]["ports"][port]
    with pytest.raises(ValueError, match=port):
        alarm_spice.write_netlist(design, kit, io.StringIO())


def test_garbled_json_fails(tmp_path):
    print("alarm_spice test: garbled netlist")
    broken = tmp_path / "netlist.json"
    broken.write_text(open(os.path.join(CASES, "netlist.json")).read()[:200])
    result = subprocess.run([sys.executable, "scripts/alarm_spice.py", str(broken),
                             os.path.join(CASES, "cells.spice"), "--out", str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failed" in result.stderr

"""Tests of the model bench's measurements and of the model in Icarus."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure_model  # noqa: E402
import stimulus  # noqa: E402
from waves import MeasureError, read_wrdata  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
MODEL = os.path.join(ROOT, "model", "amiplan_model.sv")
CODES = [stimulus.rail_levels(0), dict(stimulus.rail_levels(0), a_t=1)]
SCHEDULE = dict(eval_rise=0.5, term_rise=1.1, ack_rise=1.8, req_fall=2.1, eval_fall=2.7,
                term_fall=3.2, ack_fall=3.9, precharge_length=2.9)


def case(name):
    return os.path.join(CASES, name)


def plane_params(record):
    return measure_model.plane_parameters(
        measure_model.plane_handshakes(read_wrdata(case(record)), CODES))


def edit_column(path, name, change):
    """Rewrite one column of a record with change(time, value)."""
    lines = [line for line in path.read_text().splitlines() if not line.startswith("*")]
    header = lines[0].split()
    column = header.index(name)
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = f"{change(float(fields[0]), float(fields[column])):.10e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def copy_case(name, tmp_path):
    target = tmp_path / name
    shutil.copy(case(name), target)
    return target


@pytest.mark.parametrize("record", ["plane_a_first.dat", "plane_a_last.dat"])
def test_plane_known_answer_in_both_orders(record):
    # The miss lines fall at 5.60, 5.65 and 5.70 ns after a req rise at 5.0 ns,
    # in either order. Charges are rectangular pulses, listed in the generator.
    print(f"model test: plane deck {record}")
    params = plane_params(record)
    expected_ns = dict(req_eval_ns=0.5, eval_lines_ns=0.2, release_ns=0.3, term_ns=0.1,
                       ack_ns=0.8, term_fall_ns=1.1, ack_fall_ns=1.8)
    expected_fc = dict(handshake_eval_fc=290, eval_net_eval_fc=80, eval_b_net_eval_fc=0,
                       release_net_eval_fc=20, ack_net_eval_fc=10, plane_eval_fc=38,
                       plane_all_low_eval_fc=28, handshake_precharge_fc=180,
                       eval_net_precharge_fc=0, eval_b_net_precharge_fc=20,
                       release_net_precharge_fc=0, ack_net_precharge_fc=0,
                       plane_precharge_fc=400, plane_all_low_precharge_fc=450,
                       term_fc=10, hit_term_fc=12)
    assert set(params) == set(expected_ns) | set(expected_fc)
    for name, value in expected_ns.items():
        assert params[name] == pytest.approx(value, abs=1e-4), name
    for name, value in expected_fc.items():
        assert params[name] == pytest.approx(value, abs=0.05), name


def test_plane_schedule_replays_the_kept_handshake():
    print("model test: column schedule from the plane deck")
    plane = measure_model.plane_handshakes(read_wrdata(case("plane_a_first.dat")), CODES)
    schedule = measure_model.column_schedule(plane)
    for name, value in SCHEDULE.items():
        assert schedule[name] == pytest.approx(value, abs=1e-6), name


def test_plane_fails_on_a_garbled_record(tmp_path):
    print("model test: garbled plane record")
    path = copy_case("plane_a_first.dat", tmp_path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(path))


def test_plane_fails_on_a_missing_vector():
    print("model test: plane record without i(vack)")
    waves = read_wrdata(case("plane_a_first.dat"))
    del waves["i(vack)"]
    with pytest.raises(MeasureError, match="i\\(vack\\)"):
        measure_model.plane_handshakes(waves, CODES)


def test_plane_fails_when_ack_never_rises(tmp_path):
    print("model test: plane record with ack held low")
    path = copy_case("plane_a_first.dat", tmp_path)
    edit_column(path, "v(ack)", lambda time, value: 0.0)
    with pytest.raises(MeasureError, match="ack never rose"):
        measure_model.plane_handshakes(read_wrdata(str(path)), CODES)


def test_plane_fails_on_codes_that_differ_from_the_rails():
    print("model test: plane codes swapped")
    with pytest.raises(MeasureError, match="a_t"):
        measure_model.plane_handshakes(read_wrdata(case("plane_a_first.dat")), CODES[::-1])
    with pytest.raises(MeasureError):
        measure_model.plane_handshakes(read_wrdata(case("plane_a_first.dat")), CODES[:1])


def test_kept_minterm_of_each_code():
    print("model test: kept minterm")
    for vector in range(8):
        assert measure_model.kept_minterm(stimulus.rail_levels(vector)) == vector
    assert measure_model.kept_minterm(dict(stimulus.rail_levels(5), b_t=1)) is None
    with pytest.raises(MeasureError, match="00"):
        measure_model.kept_minterm(dict(stimulus.rail_levels(5), c_t=0))


def test_column_known_answer():
    # Column k falls 50 + 10k ps after its term, so each position differs.
    # req and eval glitch before the nominal req rise at 3 ns. Column 7
    # returns 450 ps before its term falls. The held columns and the clean
    # checkers differ, so only their means give these values.
    print("model test: column deck")
    params = measure_model.column_parameters(read_wrdata(case("column.dat")), SCHEDULE)
    for k in range(8):
        assert params[f"column_ns_{k}"] == pytest.approx(0.05 + 0.01 * k, abs=1e-4)
        assert params[f"output_ns_{k}"] == pytest.approx(0.06, abs=1e-4)
        assert params[f"column_eval_fc_{k}"] == pytest.approx(4.0, abs=0.01)
        assert params[f"rail_fc_{k}"] == pytest.approx(16.0, abs=0.01)
        assert params[f"column_precharge_fc_{k}"] == pytest.approx(80.0, abs=0.01)
        assert params[f"output_return_ns_{k}"] == pytest.approx(0.06, abs=1e-4)
        returned = -0.45 if k == 7 else 0.05
        assert params[f"column_return_ns_{k}"] == pytest.approx(returned, abs=1e-4)
    assert params["column_held_eval_fc"] == pytest.approx(-2.0, abs=0.01)
    assert params["column_held_precharge_fc"] == pytest.approx(2.0, abs=0.01)
    assert params["checker_eval_fc"] == pytest.approx(95.0, abs=0.05)
    assert params["checker_precharge_fc"] == pytest.approx(135.0, abs=0.05)
    assert params["checker_all_low_eval_fc"] == pytest.approx(25.0, abs=0.05)
    assert params["checker_all_low_precharge_fc"] == pytest.approx(45.0, abs=0.05)
    assert len(params) == 7 * 8 + 6


def test_checker_charges_of_each_instance():
    print("model test: each checker's charge")
    charges = measure_model.checker_charges(read_wrdata(case("column.dat")), SCHEDULE)
    expected = ((90, 130), (95, 135), (100, 140), (25, 45))
    assert len(charges) == len(expected)
    for charge, (evaluate, precharge) in zip(charges, expected):
        assert charge["eval"] == pytest.approx(evaluate, abs=0.05)
        assert charge["precharge"] == pytest.approx(precharge, abs=0.05)


def test_column_fails_when_a_column_never_fires(tmp_path):
    print("model test: column 5 held high")
    path = copy_case("column.dat", tmp_path)
    edit_column(path, "v(xcol5.col)", lambda time, value: 1.8)
    with pytest.raises(MeasureError, match="column 5"):
        measure_model.column_parameters(read_wrdata(str(path)), SCHEDULE)


@pytest.mark.parametrize("checker", [1, 3])
def test_column_fails_when_a_checker_flags(tmp_path, checker):
    print(f"model test: checker {checker} flags during evaluate")
    path = copy_case("column.dat", tmp_path)
    edit_column(path, f"v(flag_n{checker})",
                lambda time, value: 0.0 if 4.5e-9 < time < 6.5e-9 else value)
    with pytest.raises(MeasureError, match=f"flag_n{checker}"):
        measure_model.column_parameters(read_wrdata(str(path)), SCHEDULE)


def test_column_fails_without_a_checker_supply():
    print("model test: column record without checker 3's supply")
    waves = read_wrdata(case("column.dat"))
    del waves["i(vchk3_supply)"]
    with pytest.raises(MeasureError, match="vchk3_supply"):
        measure_model.column_parameters(waves, SCHEDULE)


def test_column_fails_unless_req_rises_once(tmp_path):
    print("model test: column record with req held low, then pulsed twice")
    path = copy_case("column.dat", tmp_path)
    edit_column(path, "v(req)", lambda time, value: value if time < 2e-9 else 0.0)
    with pytest.raises(MeasureError, match="req rose 0 times"):
        measure_model.column_parameters(read_wrdata(str(path)), SCHEDULE)
    path = copy_case("column.dat", tmp_path)
    edit_column(path, "v(req)", lambda time, value: 0.0 if 4.05e-9 < time < 4.15e-9 else value)
    with pytest.raises(MeasureError, match="req rose 2 times"):
        measure_model.column_parameters(read_wrdata(str(path)), SCHEDULE)


def test_column_source_rows(tmp_path):
    print("model test: column deck source table")
    path = tmp_path / "column.source"
    with open(path, "w") as out:
        finish = measure_model.write_column_source(SCHEDULE, out)
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("*")]
    assert finish == pytest.approx(3.0 + 2.1 + 2.9 + 1.0)
    assert [float(row[0]) * 1e9 for row in rows] == pytest.approx(
        [0.0, 3.0, 3.5, 4.1, 4.8, 5.1, 5.7, 6.2, 6.9, 9.0])
    columns = {name: [row[index] for row in rows]
               for index, name in enumerate(("finish", "eval", "ack", "req", "term0"), start=1)}
    assert columns["req"] == ["0s", "1s", "1s", "1s", "1s", "0s", "0s", "0s", "0s", "0s"]
    assert columns["eval"] == ["0s", "0s", "1s", "1s", "1s", "1s", "0s", "0s", "0s", "0s"]
    assert columns["term0"] == ["0s", "0s", "0s", "1s", "1s", "1s", "1s", "0s", "0s", "0s"]
    assert columns["ack"] == ["0s", "0s", "0s", "0s", "1s", "1s", "1s", "1s", "0s", "0s"]
    assert columns["finish"] == ["0s"] * 9 + ["1s"]
    assert all(row[5:] == [row[5]] * 8 for row in rows)
    for name, value in (("term_rise", 0.4), ("ack_fall", 2.0), ("eval_rise", -0.1)):
        with pytest.raises(MeasureError, match="out of order"):
            measure_model.write_column_source(dict(SCHEDULE, **{name: value}),
                                              open(tmp_path / "late.source", "w"))


@pytest.mark.parametrize("record, vectors", [("array_worst_first.dat", [3, 5, 6]),
                                             ("array_worst_last.dat", [6, 5, 3])])
def test_array_and_comparison_in_both_orders(record, vectors):
    # Vector 3 is the slowest, 1.30 ns, and the model is 10% over it. Vector 5
    # is exact and vector 6 is 5% over. The model's evaluate charge is 10%
    # over on vector 5 only.
    print(f"model test: array run {record}")
    rows = measure_model.array_handshakes(read_wrdata(case(record)), vectors)
    delays = {3: 1.30, 5: 1.20, 6: 1.25}
    for row in rows:
        assert row["delay_ns"] == pytest.approx(delays[row["vector"]], abs=1e-4)
        assert row["eval_fc"] == pytest.approx(500, abs=0.01)
    assert [row["precharge_fc"] is None for row in rows] == [False, False, True]
    assert rows[0]["precharge_fc"] == pytest.approx(800, abs=0.01)

    model = []
    for vector, scale in ((3, 1.10), (5, 1.0), (6, 1.05)):
        word = dict(zip(measure_model.OUTPUTS, (0,) * 6))
        for name, bit in zip("sdp", measure_model.expected_word(vector)):
            word[f"{name}_{'t' if bit else 'f'}"] = 1
        model.append(dict(vector=vector, word=word, delay_ns=delays[vector] * scale,
                          eval_fc=550.0 if vector == 5 else 500.0, precharge_fc=800.0))
    figures = measure_model.compare(model, rows)
    assert figures["delay_error_pct"] == pytest.approx(10.0, abs=1e-3)
    assert figures["charge_error_pct"] == pytest.approx(10.0, abs=1e-3)
    assert figures["model_delay_ns"] == pytest.approx(1.43, abs=1e-6)
    assert figures["array_delay_ns"] == pytest.approx(1.30, abs=1e-4)

    # a wrong rail or a missing vector must fail
    with pytest.raises(MeasureError, match="no row"):
        measure_model.compare(model[:2], rows)
    model[1]["word"]["d_f"] = 1
    with pytest.raises(MeasureError, match="d_f"):
        measure_model.compare(model, rows)


def test_array_fails_on_a_false_flag(tmp_path):
    print("model test: array run with flag_n low in the second evaluate")
    path = copy_case("array_worst_first.dat", tmp_path)
    edit_column(path, "v(flag_n)", lambda time, value: 0.0 if 10.5e-9 < time < 12e-9 else value)
    with pytest.raises(MeasureError, match="flag_n falls"):
        measure_model.array_handshakes(read_wrdata(str(path)), [3, 5, 6])


def test_array_fails_with_too_few_vectors():
    print("model test: array run with a vector list too long")
    with pytest.raises(MeasureError, match="req rose"):
        measure_model.array_handshakes(read_wrdata(case("array_worst_first.dat")), [3, 5, 6, 7])


def test_model_output_parsing():
    print("model test: Icarus lines")
    rows = measure_model.read_model_output(
        "VCD info\nvector 6 word 011010 delay_ns 1.2320 eval_fc 606.080 precharge_fc 932.160\n")
    assert rows[0]["vector"] == 6
    assert rows[0]["word"]["d_t"] == 1 and rows[0]["word"]["s_t"] == 0
    assert rows[0]["delay_ns"] == pytest.approx(1.232)
    for line in ("vector 6 word 011010 delay_ns 1.2320 eval_fc 606.080",
                 "vector 6 word 01101 delay_ns 1.2320 eval_fc 606.080 precharge_fc 932.160",
                 "vector 6 word 011010 delay_ns nan eval_fc 606.080 precharge_fc 932.160",
                 "vector x word 011010 delay_ns 1.2320 eval_fc 606.080 precharge_fc 932.160"):
        with pytest.raises(MeasureError):
            measure_model.read_model_output(line)


def test_parameter_file_round_trip_and_garbled_lines(tmp_path):
    print("model test: parameter file")
    path = tmp_path / "params.txt"
    with open(path, "w") as out:
        measure_model.write_parameters(dict(req_eval_ns=0.5, term_fc=8.25), out, "tt")
    assert measure_model.read_parameters(str(path)) == dict(req_eval_ns=0.5, term_fc=8.25)
    for text in ("req_eval_ns\n", "req_eval_ns 0.5 ns\n", "req_eval_ns x\n",
                 "req_eval_ns 0.5\nreq_eval_ns 0.6\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            measure_model.read_parameters(str(path))
    with pytest.raises(MeasureError):
        measure_model.read_parameters(str(tmp_path / "missing.txt"))
    with pytest.raises(MeasureError, match="not finite"):
        measure_model.write_parameters(dict(term_fc=float("nan")), open(path, "w"), "tt")


def typical_parameters():
    """Return one value for every parameter that the model reads."""
    params = dict(req_eval_ns=0.5, eval_lines_ns=0.16, release_ns=0.34, term_ns=0.11,
                  ack_ns=1.5, term_fall_ns=1.07, ack_fall_ns=1.84)
    for name in ("handshake", "eval_net", "eval_b_net", "release_net", "ack_net", "plane",
                 "plane_all_low", "column_held"):
        params[f"{name}_eval_fc"] = 10.0
        params[f"{name}_precharge_fc"] = 20.0
    params.update(term_fc=10.0, hit_term_fc=10.0, checker_eval_fc=40.0,
                  checker_precharge_fc=50.0, checker_all_low_eval_fc=7.0,
                  checker_all_low_precharge_fc=9.0)
    for k in range(8):
        params.update({f"column_ns_{k}": 0.05 + 0.1 * k, f"output_ns_{k}": 0.06,
                       f"column_eval_fc_{k}": 5.0, f"rail_fc_{k}": 15.0,
                       f"column_precharge_fc_{k}": 70.0, f"column_return_ns_{k}": 0.05,
                       f"output_return_ns_{k}": 0.06})
    return params


def run_model(tmp_path, bench, params=None):
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), MODEL, bench], check=True)
    command = ["vvp", "-n", str(binary)]
    if params is not None:
        path = tmp_path / "params.txt"
        with open(path, "w") as out:
            measure_model.write_parameters(params, out, "tt")
        command.append(f"+params={path}")
    return subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)


def test_model_behaviour_cases(tmp_path):
    print("model test: reset, pairs at 11 and 00, and reset midway in Icarus")
    result = run_model(tmp_path, case("model_cases.sv"))
    assert result.returncode == 0 and "ERROR" not in result.stdout + result.stderr
    rows = {fields[1]: dict(zip(fields[2::2], fields[3::2]))
            for fields in (line.split() for line in result.stdout.splitlines())
            if fields and fields[0] == "case"}
    assert rows["reset"]["word"] == "000000" and rows["reset"]["ack"] == "0"
    assert rows["vector6"]["word"] == "011010" and rows["vector6"]["ack"] == "1"
    assert float(rows["vector6"]["delay_ns"]) == pytest.approx(1.193, abs=0.002)
    assert rows["spacer"]["word"] == "000000" and rows["spacer"]["ack"] == "0"
    assert rows["pair11"]["word"] == "000000" and rows["pair11"]["ack"] == "1"
    assert float(rows["pair11"]["eval_fc"]) < float(rows["vector6"]["eval_fc"])
    assert rows["pair00"]["ack"] == "0" and rows["pair00_after_req"]["ack"] == "0"
    assert rows["reset_midway"]["ack"] == "0" and rows["reset_midway_later"]["ack"] == "0"
    assert rows["vector1"]["word"] == "100110" and rows["vector1"]["ack"] == "1"
    # the model's own rails never give the checker a reason to flag
    assert all(row["flag_n"] == "1" for row in rows.values())


def test_model_checker_cases(tmp_path):
    print("model test: the checker's flag_n on rails driven by hand in Icarus")
    result = run_model(tmp_path, case("checker_cases.sv"))
    assert result.returncode == 0 and "ERROR" not in result.stdout + result.stderr
    rows = dict(line.split()[1:3] for line in result.stdout.splitlines() if line.startswith("flag "))
    assert rows == {
        "reset_with_pair_at_11": "1", "idle_with_pair_at_11": "1", "valid_word": "1",
        "pair_at_11": "0", "pair_at_11_after_req_fall": "0", "pair_at_11_after_ack_fall": "1",
        "lost_rail": "0", "spacer_after_req_fall": "1", "late_rise_before_ack": "1",
        "incomplete_pair": "1", "reset_while_flagged": "1",
    }


def test_model_sums_its_stages(tmp_path):
    # Position k's column takes 50 + 100k ps, so vector 7 is 700 ps behind
    # vector 0. Ack comes 1.5 ns after release, after every output.
    print("model test: eight vectors from a parameter file in Icarus")
    params = typical_parameters()
    result = run_model(tmp_path, os.path.join(ROOT, "model", "amiplan_model_vectors.sv"), params)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = measure_model.read_model_output(result.stdout)
    assert [row["vector"] for row in rows] == list(range(8))
    for row in rows:
        k = row["vector"]
        assert not measure_model.model_word_errors(row)
        delay = (params["req_eval_ns"] + params["eval_lines_ns"] + params["release_ns"]
                 + params["term_ns"] + params[f"column_ns_{k}"] + params[f"output_ns_{k}"])
        assert row["delay_ns"] == pytest.approx(delay, abs=1e-4)
        # six evaluate nets and blocks, the term, hit_term, three fired columns with rails,
        # three held columns and the checker
        assert row["eval_fc"] == pytest.approx(6 * 10 + 10 + 10 + 3 * (5 + 15 + 10) + 40)
        assert row["precharge_fc"] == pytest.approx(6 * 20 + 3 * (70 + 20) + 50)


def test_model_charge_of_a_pair_at_11(tmp_path):
    # Every column holds and the checker sees no rail move, so the plane, the
    # columns and the checker give their all-low charges.
    print("model test: charge of a pair at 11 from a parameter file in Icarus")
    result = run_model(tmp_path, case("model_cases.sv"), typical_parameters())
    assert result.returncode == 0 and "ERROR" not in result.stdout + result.stderr
    rows = {fields[1]: dict(zip(fields[2::2], fields[3::2]))
            for fields in (line.split() for line in result.stdout.splitlines())
            if fields and fields[0] == "case"}
    assert rows["pair11"]["ack"] == "1"
    assert float(rows["pair11"]["eval_fc"]) == pytest.approx(5 * 10 + 10 + 10 + 6 * 10 + 7)
    assert float(rows["pair11"]["precharge_fc"]) == pytest.approx(5 * 20 + 20 + 6 * 20 + 9)
    assert float(rows["vector6"]["eval_fc"]) == pytest.approx(6 * 10 + 10 + 10 + 90 + 40)


@pytest.mark.parametrize("change", ["missing", "missing_checker", "unknown", "twice"])
def test_model_refuses_a_bad_parameter_file(tmp_path, change):
    print(f"model test: parameter file with a {change} name")
    params = typical_parameters()
    if change == "missing":
        del params["term_ns"]
    elif change == "missing_checker":
        del params["checker_all_low_precharge_fc"]
    elif change == "unknown":
        params["term_nss"] = 0.1
    result_bench = os.path.join(ROOT, "model", "amiplan_model_vectors.sv")
    if change == "twice":
        binary = tmp_path / "model.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), MODEL, result_bench], check=True)
        path = tmp_path / "params.txt"
        with open(path, "w") as out:
            measure_model.write_parameters(params, out, "tt")
        with open(path, "a") as out:
            out.write("term_ns 0.2\n")
        result = subprocess.run(["vvp", "-n", str(binary), f"+params={path}"], cwd=tmp_path,
                                capture_output=True, text=True)
    else:
        result = run_model(tmp_path, result_bench, params)
    assert result.returncode != 0
    assert measure_model.read_model_output(result.stdout) == []


def test_bench_script_fails_outside_signoff(tmp_path):
    print("model test: bench script with no signoff environment")
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_bench.py")],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout

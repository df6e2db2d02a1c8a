"""Logic bench driver tests."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import logic_bench  # noqa: E402
from logic_bench import BenchError, parse_bench, parse_reset  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic")


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_bench_known_answer():
    # Three of five cases miss, so a count of cases or of passes would differ.
    print("logic test: known bench output")
    assert parse_bench(text("bench_known.log")) == 3


@pytest.mark.parametrize("name", ["bench_garbled.log", "bench_missing.log", "bench_disagrees.log"])
def test_bench_bad_output_fails(name):
    print(f"logic test: {name} must fail")
    with pytest.raises(BenchError):
        parse_bench(text(name))


def test_bench_without_cases_fails():
    print("logic test: a figure with no case lines must fail")
    with pytest.raises(BenchError):
        parse_bench("cases = 0\nfailures = 0\n")


def test_reset_known_answer():
    # One x and one z count, and the sample before reset does not.
    print("logic test: known reset output")
    assert parse_reset(text("reset_known.log")) == 2


@pytest.mark.parametrize("name", ["reset_garbled.log", "reset_missing.log"])
def test_reset_bad_output_fails(name):
    print(f"logic test: {name} must fail")
    with pytest.raises(BenchError):
        parse_reset(text(name))


def test_reset_count_disagrees():
    print("logic test: a count that differs from the samples must fail")
    with pytest.raises(BenchError):
        parse_reset(text("reset_known.log").replace("reset_unknowns = 2", "reset_unknowns = 1"))


def test_missing_simulator_fails(tmp_path):
    print("logic test: no iverilog on the path")
    env = dict(os.environ, PATH=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "logic_bench.py"),
                           "--model", "model/amiplan_model.sv", "--netlist", "rtl/amiplan_alarm.sv",
                           "--work", str(tmp_path)], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "iverilog is not installed" in done.stdout
    assert "failures =" not in done.stdout


def test_missing_model_fails(tmp_path):
    print("logic test: a model file that is not there")
    assert logic_bench.main(["--model", "model/nothing.sv", "--work", str(tmp_path)]) == 1

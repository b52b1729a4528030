import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches.sar import sar_bench
from benches.sar.sar_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / f"sar_bench_{name}.log").read_text()


# Parsing

def test_search_count_read():
    assert sar_bench.parse_counts(case("search"), ["failures"]) == {"failures": 3}


@pytest.mark.parametrize("name, expected", [
    ("reset", {"unknown_outputs": 2, "failures": 1}),
    ("reset_reversed", {"unknown_outputs": 1, "failures": 4}),
])
def test_reset_counts_kept_apart(name, expected):
    assert sar_bench.parse_counts(case(name), ["unknown_outputs", "failures"]) == expected


@pytest.mark.parametrize("name, message", [
    ("missing", "no line for failures"),
    ("garbled", "garbled count"),
    ("negative", "garbled count"),
    ("twice", "printed twice"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(BenchError, match=message):
        sar_bench.parse_counts(case(name), ["failures"])


def test_reset_log_without_unknown_line_fails():
    with pytest.raises(BenchError, match="no line for unknown_outputs"):
        sar_bench.parse_counts(case("search"), ["unknown_outputs", "failures"])


def test_simulator_errors_found():
    log = "219 searches\nFATAL: tb_sar.sv:10: stop\n"
    assert sar_bench.simulator_errors(log) == ["FATAL: tb_sar.sv:10: stop"]
    assert sar_bench.simulator_errors(case("search")) == []


# The runner on a copy of the RTL and the benches

@pytest.fixture
def project(tmp_path):
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sar.sv", copy / "rtl" / "sar.sv")
    shutil.copytree(ROOT / "benches" / "sar", copy / "benches" / "sar",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def run(project, tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    ran = subprocess.run([sys.executable, str(project / "benches" / "sar" / "sar_bench.py")],
                         capture_output=True, text=True, cwd=project, env=environment)
    figures = {}
    for line in ran.stdout.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = int(value)
    return ran.returncode, figures, ran.stderr


def test_clean_rtl_passes(project, tmp_path):
    code, figures, _ = run(project, tmp_path)
    assert code == 0
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_polarity_fault_caught(project, tmp_path):
    patch = ROOT / "tests" / "faults" / "sar_polarity.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True, capture_output=True)
    code, figures, errors = run(project, tmp_path)
    assert code == 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0
    assert "FAIL" in errors


def test_rtl_that_does_not_compile_fails(project, tmp_path):
    rtl = project / "rtl" / "sar.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    code, figures, errors = run(project, tmp_path)
    assert code == 1
    assert figures == {}
    assert "iverilog exited" in errors


def test_missing_rtl_fails(project, tmp_path):
    (project / "rtl" / "sar.sv").unlink()
    code, figures, _ = run(project, tmp_path)
    assert code == 1
    assert figures == {}


def test_fatal_in_bench_fails(project, tmp_path):
    bench = project / "benches" / "sar" / "tb_sar.sv"
    bench.write_text(bench.read_text().replace("$finish;", '$fatal(1, "stopped");'))
    code, figures, errors = run(project, tmp_path)
    assert code == 1
    assert figures == {}
    assert "vvp exited with 1" in errors


def test_bench_without_count_fails(project, tmp_path):
    bench = project / "benches" / "sar" / "tb_sar_reset.sv"
    bench.write_text(bench.read_text().replace('$display("unknown_outputs = %0d", unknown_outputs);', ""))
    code, figures, errors = run(project, tmp_path)
    assert code == 1
    assert figures == {}
    assert "no line for unknown_outputs" in errors

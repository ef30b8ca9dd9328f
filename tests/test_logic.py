import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "rtl" / "logic.py"

spec = importlib.util.spec_from_file_location("logic", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return logic.read_log(CASES / name)


# known logs

def test_bench_failures():
    assert logic.bench_failures(case("logic_bench_two_failures.log")) == 2


def test_bench_passing():
    assert logic.bench_failures("checks = 746\nfailures = 0\n") == 0


def test_reset_unknowns():
    assert logic.reset_unknowns(case("logic_reset_three_unknown.log")) == 3


# logs that must not give a figure

@pytest.mark.parametrize("name", [
    "logic_bench_no_summary.log",
    "logic_bench_garbled.log",
    "empty.txt",
])
def test_bench_bad_log(name):
    with pytest.raises(logic.LogError):
        logic.bench_failures(case(name))


@pytest.mark.parametrize("text", [
    "checks = 746\nfailures = 1\n",
    "checks = 746\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 5\nfailures = -1\n",
    "checks = 746\nfailures = 0\nVCD warning: no dumpfile\n",
], ids=["unreported", "repeated", "no_checks", "negative", "stray_line"])
def test_bench_inconsistent(text):
    with pytest.raises(logic.LogError):
        logic.bench_failures(text)


@pytest.mark.parametrize("text", [
    case("logic_reset_known_at_start.log"),
    "unknown_before_reset = 9\n",
    "unknown_before_reset = 9\nunknown_outputs = 12\n",
    "unknown_before_reset = 9\nfail reset: tm_dout\nunknown_outputs = 1\n",
], ids=["known_at_start", "missing", "too_many", "stray_failure"])
def test_reset_bad_log(text):
    with pytest.raises(logic.LogError):
        logic.reset_unknowns(text)


def test_missing_log(tmp_path):
    with pytest.raises(logic.LogError):
        logic.read_log(tmp_path / "absent.log")


# the command

def run(script, path):
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                          env={"PATH": path, "SIGNOFF_DIR": ""}, cwd=script.parent.parent)


def test_missing_tool(tmp_path):
    result = run(SCRIPT, str(tmp_path))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_compile_failure(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy, ignore=shutil.ignore_patterns("__pycache__"))
    design = copy / "kunra_testreg.sv"
    design.write_text(design.read_text().replace("endmodule", ""))
    result = run(copy / "logic.py", str(Path(shutil.which("iverilog") or "/").parent))
    assert result.returncode != 0
    assert "=" not in result.stdout

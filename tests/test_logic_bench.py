import os
import subprocess
import sys
from pathlib import Path

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_bench.py"

logic_bench = load_script("logic_bench")


def test_last_line():
    assert logic_bench.last_figure("3139 checks ran\nfailures = 0\n", "failures") == 0
    assert logic_bench.last_figure("FAIL code 3\nfailures = 12\n\n", "failures") == 12


def test_figure_not_last():
    with pytest.raises(logic_bench.BenchError, match="last line"):
        logic_bench.last_figure("failures = 0\nunexpected end\n", "failures")


def test_other_figure():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.last_figure("unknowns = 0\n", "failures")


def test_garbled_value():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.last_figure("failures = x\n", "failures")


def test_no_output():
    with pytest.raises(logic_bench.BenchError, match="no output"):
        logic_bench.last_figure("", "unknowns")


def test_missing_simulator(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog not found" in result.stderr

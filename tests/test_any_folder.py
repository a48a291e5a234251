import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_short_deck_runs_from_a_folder_with_capitals(tmp_path):
    copy = tmp_path / "Lyssa" / "Checkout"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))

    build = subprocess.run(["make", "cosim"], cwd=copy, capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    assert str(copy) in (copy / "build" / "dzcal" / "dzcal_cosim.inc").read_text()

    # One calibration of the logic with kit cells and the d_cosim bridges, about 10 s
    run = subprocess.run([sys.executable, "tests/cases/calctl_tb.py", "--targets", "37",
                          "--run-dir", str(copy / "build" / "calctl_tb")],
                         cwd=copy, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert "d_cosim failed" not in log
    assert run.returncode == 0, log
    assert "1 passed, 0 failed" in log

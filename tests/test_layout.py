import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "ringamp.gds"


@pytest.fixture(scope="module")
def kit_rules():
    if not GDS.is_file():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing: run make layout first")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "kitrules.py"), str(GDS), "--cell", "ringamp"],
                            capture_output=True, text=True, check=True)
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines() if "=" in line)}


# KIT RULES THAT SIGNOFF LEAVES OUT
def test_latch_up_ties(kit_rules):
    assert kit_rules["lu_b_violations"] == 0


def test_wide_line_spacing(kit_rules):
    assert kit_rules["wide_space_violations"] == 0

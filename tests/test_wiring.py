"""Tests of scripts/wiring.py on a small cell and its drawn netlist in tests/cases."""

from pathlib import Path

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

wiring = load_script("wiring")
SCHEMATIC = (CASES / "wiring_schematic.sp").read_text()
EXTRACTED = (CASES / "wiring_extracted.spice").read_text()


def added(text):
    return [line.split() for line in text.splitlines() if line.startswith("xcwire")]


def test_caps_between_named_nets_go_in_before_the_ends():
    text, kept, left = wiring.wired(SCHEMATIC, EXTRACTED, "pair", "drawn.spice")
    assert (kept, left) == (3, 1)
    assert added(text) == [["xcwire0", "out", "vss", "cparasitic", "c=2.5e-15"],
                           ["xcwire1", "in", "out", "cparasitic", "c=4e-16"],
                           ["xcwire2", "vdd", "vss", "cparasitic", "c=1.2e-14"]]
    lines = text.splitlines()
    assert lines[-1] == ".ends pair"
    assert lines.index("xcwire2 vdd vss cparasitic c=1.2e-14") == len(lines) - 2


def test_the_schematic_itself_is_kept():
    text, _, _ = wiring.wired(SCHEMATIC, EXTRACTED, "pair", "drawn.spice")
    assert text.startswith(SCHEMATIC.split(".ends")[0])


def test_main_writes_the_file(tmp_path):
    (tmp_path / "s.sp").write_text(SCHEMATIC)
    (tmp_path / "e.spice").write_text(EXTRACTED)
    out = tmp_path / "sub" / "wired.sp"
    assert wiring.main(["--schematic", str(tmp_path / "s.sp"), "--extracted", str(tmp_path / "e.spice"),
                        "--cell", "pair", "--out", str(out)]) == 0
    assert len(added(out.read_text())) == 3


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 IN out 4e-16", "Cw1 IN out 4e-16 extra", "can't read"),
    ("Cw1 IN out 4e-16", "Cw1 IN out four", "not a number"),
    ("Cw1 IN out 4e-16", "Cw1 IN out -4e-16", "negative"),
])
def test_garbled_extraction_fails(old, new, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.wired(SCHEMATIC, EXTRACTED.replace(old, new), "pair", "drawn.spice")


def test_extraction_without_caps_fails():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Cw"))
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.wired(SCHEMATIC, text, "pair", "drawn.spice")


def test_caps_to_unknown_nets_only_fail():
    text = EXTRACTED.replace("OUT VSS 2.5e-15", "a b 1f").replace("IN out", "c d").replace("VDD VSS 12f", "e f 1f")
    with pytest.raises(wiring.WiringError, match="no extracted capacitor"):
        wiring.wired(SCHEMATIC, text, "pair", "drawn.spice")


def test_wrong_cell_fails():
    with pytest.raises(wiring.WiringError, match="no subcircuit nokit_cell"):
        wiring.wired(SCHEMATIC, EXTRACTED, "nokit_cell", "drawn.spice")


def test_missing_file_fails(tmp_path, capsys):
    assert wiring.main(["--schematic", str(tmp_path / "none.sp"), "--extracted", str(tmp_path / "none"),
                        "--cell", "pair", "--out", str(tmp_path / "o.sp")]) == 1
    assert "wiring.py" in capsys.readouterr().err

"""Tests of scripts/devnames.py on a small cell and its drawn netlist in tests/cases."""

import subprocess
import sys
from pathlib import Path

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

devnames = load_script("devnames")
DevnamesError = devnames.DevnamesError
SCHEMATIC = (CASES / "devnames_schematic.sp").read_text()
EXTRACTED = (CASES / "devnames_extracted.spice").read_text()


def test_names_of_single_devices():
    found = devnames.names(SCHEMATIC, EXTRACTED, "pair", ["xmin", "xmload"])
    assert found == {"xmin": "x3", "xmload": "x2"}


def test_drain_and_source_in_either_order():
    assert devnames.names(SCHEMATIC, EXTRACTED, "pair", ["xmsink"]) == {"xmsink": "x1"}


def test_include_sets_one_variable_a_device():
    text = devnames.include({"xmin": "x3", "xmload": "x2"})
    assert text.splitlines() == [".control", "set dev_xmin = x3", "set dev_xmload = x2", ".endc"]


def test_device_in_two_pieces_fails():
    with pytest.raises(DevnamesError, match="xmout: drawn as 2 devices"):
        devnames.names(SCHEMATIC, EXTRACTED, "pair", ["xmout"])


@pytest.mark.parametrize("old, new, message", [
    ("X3 mid IN VSS VSS sg13_lv_nmos", "X3 mid IN VSS VSS sg13_lv_pmos", "no extracted device"),
    ("X3 mid IN VSS", "X3 mid VDD VSS", "no extracted device"),
    ("l=0.5u pre_layout=0", "l=1u pre_layout=0", "no extracted device"),
    ("w=2u l=0.5u", "w=1u l=0.5u", "extracted devices on its nets are 1 um wide in all, not 2 um"),
])
def test_device_unlike_its_schematic_fails(old, new, message):
    assert old in EXTRACTED
    with pytest.raises(DevnamesError, match=f"xmin: {message}"):
        devnames.names(SCHEMATIC, EXTRACTED.replace(old, new), "pair", ["xmin"])


def test_two_matching_devices_fail():
    doubled = EXTRACTED.replace("X3 mid IN VSS VSS sg13_lv_nmos ad=0.7p pd=4.7u as=0.7p ps=4.7u w=2u",
                                "X3 mid IN VSS VSS sg13_lv_nmos w=1u l=0.5u\nX6 mid IN VSS VSS sg13_lv_nmos w=1u")
    with pytest.raises(DevnamesError, match=r"xmin: drawn as 2 devices \(x3 x6\)"):
        devnames.names(SCHEMATIC, doubled, "pair", ["xmin"])


def test_device_not_in_the_schematic_fails():
    with pytest.raises(DevnamesError, match="xm3n: not a MOS device of pair"):
        devnames.names(SCHEMATIC, EXTRACTED, "pair", ["xm3n"])


def test_resistor_is_no_mos_device():
    with pytest.raises(DevnamesError, match="xr: not a MOS device"):
        devnames.names(SCHEMATIC, EXTRACTED, "pair", ["xr"])


@pytest.mark.parametrize("text, cell, message", [
    (SCHEMATIC, "other", "no complete subcircuit other"),
    (SCHEMATIC.replace(".ends pair", ""), "pair", "no complete subcircuit pair"),
    (SCHEMATIC.replace("w=2u l=0.5u", "w=2x l=0.5u"), "pair", "'2x' is not a number"),
    (SCHEMATIC.replace("w=2u l=0.5u", "l=0.5u"), "pair", "xmin: no w or l"),
    (SCHEMATIC + SCHEMATIC, "pair", "defined 2 times"),
])
def test_garbled_schematic_fails(text, cell, message):
    with pytest.raises(DevnamesError, match=message):
        devnames.names(text, EXTRACTED, cell, ["xmin"])


def run_cli(tmp_path, extracted):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "devnames.py"),
                           "--schematic", str(CASES / "devnames_schematic.sp"), "--extracted", str(extracted),
                           "--cell", "pair", "--device", "xmin", "--device", "xmsink",
                           "--out", str(tmp_path / "probes" / "pair.sp")],
                          capture_output=True, text=True, timeout=60)


def test_command_writes_the_include(tmp_path):
    result = run_cli(tmp_path, CASES / "devnames_extracted.spice")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "probes" / "pair.sp").read_text() == ".control\nset dev_xmin = x3\nset dev_xmsink = x1\n.endc\n"


def test_command_fails_on_a_missing_netlist(tmp_path):
    result = run_cli(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "can't read" in result.stderr
    assert not (tmp_path / "probes" / "pair.sp").exists()

"""Tests of scripts/kitrules.py on small layouts drawn here with gdstk."""

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "kitrules.py"

kitrules = load_script("kitrules")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (134, 0)


# HELPERS

def draw(tmp_path, rects, name="TOP", via_subcell=False):
    """Writes a GDS (1 nm database unit) whose cell NAME holds RECTS: (layer, (x0, y0), (x1, y1)).
    With VIA_SUBCELL the shapes sit in a child cell placed twice, the second copy far away."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    holder = library.new_cell("CHILD") if via_subcell else top
    for (layer, datatype), corner0, corner1 in rects:
        holder.add(gdstk.rectangle(corner0, corner1, layer=layer, datatype=datatype))
    if via_subcell:
        top.add(gdstk.Reference(holder, (0, 0)))
        top.add(gdstk.Reference(holder, (0, 1000)))
    path = tmp_path / "layout.gds"
    library.write_gds(str(path))
    return path


def measure(tmp_path, rects, **kwargs):
    return kitrules.measure(draw(tmp_path, rects, **kwargs), "TOP")


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0), (x1, y1)), (PSD, (x0 - 0.2, y0 - 0.2), (x1 + 0.2, y1 + 0.2))]


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0), (x1, y1))]


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def wide(tmp_path, layer, width_a, width_b, gap, run, offset=0.0):
    """Two parallel horizontal lines on LAYER, widths WIDTH_A (below) and WIDTH_B (above),
    GAP apart; the upper one is RUN long and the lower one longer, so the run is RUN."""
    result = measure(tmp_path, [
        (layer, (-5.0, 0.0), (run + 5.0, width_a)),
        (layer, (offset, width_a + gap), (offset + run, width_a + gap + width_b)),
    ])
    return [(item["rule"], item["layer"]) for item in result["wide"]]


# LU.b

@pytest.mark.parametrize("far, violations", [(25.0, 1), (15.0, 0), (20.5, 1), (19.5, 0)])
def test_lu_b_strip_far_end(tmp_path, far, violations):
    # A 1 um N+ strip starting 2 um from a tie: its far end, not its centre, decides.
    result = measure(tmp_path, tie(-2.0, 0.0, 0.0, 1.0) + nplus(2.0, 0.0, far, 1.0))
    assert len(result["lu_b"]) == violations
    assert result["lu_b_worst_um"] == pytest.approx(far, abs=0.01)


def test_lu_b_euclidean_corner(tmp_path):
    # The N+ corner at (15, 20) lies 25 um from the tie corner at (0, 0): 3-4-5, not Manhattan.
    result = measure(tmp_path, tie(-1.0, -1.0, 0.0, 0.0) + nplus(1.0, 1.0, 15.0, 20.0))
    assert len(result["lu_b"]) == 1
    assert result["lu_b_worst_um"] == pytest.approx(25.0, abs=0.01)
    item = result["lu_b"][0]
    assert (item["x"], item["y"]) == pytest.approx((15.0, 20.0), abs=0.01)
    # Pulled in to 12 x 16 (distance 20 um less a hair) it passes.
    result = measure(tmp_path, tie(-1.0, -1.0, 0.0, 0.0) + nplus(1.0, 1.0, 11.995, 15.995))
    assert len(result["lu_b"]) == 0
    assert result["lu_b_worst_um"] == pytest.approx(19.993, abs=0.01)


def test_lu_b_worst_inside_not_at_a_vertex(tmp_path):
    # Ties at both ends of a 60 um strip: the farthest point is its middle, 30 um from each.
    rects = tie(-2.0, 0.0, 0.0, 1.0) + tie(60.0, 0.0, 62.0, 1.0) + nplus(0.5, 0.0, 59.5, 1.0)
    result = measure(tmp_path, rects)
    assert len(result["lu_b"]) == 1
    assert result["lu_b_worst_um"] == pytest.approx(30.0, abs=0.01)


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    rects = tie(-2.0, 0.0, 0.0, 1.0) + nplus(50.0, 0.0, 60.0, 1.0) + [
        (NWELL, (48.0, -2.0), (62.0, 3.0))]
    result = measure(tmp_path, rects)
    assert result["lu_b"] == []
    assert result["lu_b_worst_um"] == 0.0


def test_lu_b_tie_in_nwell_is_no_tie(tmp_path):
    # A p+ area inside NWell is not a substrate tie; the only true tie is 40 um away.
    rects = (tie(-2.0, 0.0, 0.0, 1.0) + tie(42.0, 0.0, 44.0, 1.0) + nplus(40.0, 0.0, 41.0, 1.0)
             + [(NWELL, (41.5, -2.0), (50.0, 3.0))])
    result = measure(tmp_path, rects)
    assert len(result["lu_b"]) == 1
    assert result["lu_b_worst_um"] == pytest.approx(41.0, abs=0.01)


def test_lu_b_psd_activ_is_not_nplus(tmp_path):
    # Activ under pSD far from every tie is a tie itself, not N+: nothing to check.
    result = measure(tmp_path, tie(-2.0, 0.0, 0.0, 1.0) + tie(100.0, 0.0, 101.0, 1.0))
    assert result["lu_b"] == [] and result["lu_b_worst_um"] == 0.0


def test_lu_b_without_any_tie(tmp_path):
    result = measure(tmp_path, nplus(0.0, 0.0, 1.0, 1.0))
    assert len(result["lu_b"]) == 1
    assert result["lu_b_worst_um"] == float("inf")


def test_lu_b_through_references(tmp_path):
    # Flattening: both placements of a child cell are checked.
    result = measure(tmp_path, tie(-2.0, 0.0, 0.0, 1.0) + nplus(2.0, 0.0, 25.0, 1.0),
                     via_subcell=True)
    assert len(result["lu_b"]) == 2
    assert result["lu_b_worst_um"] == pytest.approx(25.0, abs=0.01)


# WIDE-LINE SPACING

def test_metal1_wide_space(tmp_path):
    # 0.35 um is wide on Metal1 (above 0.3) though not on Metal2 (0.39); the space is 0.22.
    assert wide(tmp_path, METAL1, 0.35, 0.2, 0.21, 1.2) == [("M1.e", "Metal1")]
    assert wide(tmp_path, METAL1, 0.35, 0.2, 0.22, 1.2) == []
    assert wide(tmp_path, METAL1, 0.3, 0.3, 0.19, 1.2) == []      # 0.3 is not above 0.3


def test_metal2_to_5_wide_space(tmp_path):
    # 0.4 um is wide on Metal3 (above 0.39); the space is 0.24, not Metal1's 0.22.
    assert wide(tmp_path, METAL3, 0.4, 0.2, 0.23, 1.2) == [("M3.e", "Metal3")]
    assert wide(tmp_path, METAL3, 0.4, 0.2, 0.24, 1.2) == []
    assert wide(tmp_path, METAL2, 0.4, 0.2, 0.23, 1.2) == [("M2.e", "Metal2")]


def test_narrow_line_is_not_wide(tmp_path):
    # 0.38 um lines on Metal2 are narrow (they would be wide under Metal1's 0.3).
    assert wide(tmp_path, METAL2, 0.38, 0.38, 0.21, 5.0) == []
    # On Metal1 a 0.3 um line, exactly the threshold, is not wider than it.
    assert wide(tmp_path, METAL1, 0.3, 0.3, 0.2, 5.0) == []


def test_short_run_is_not_a_violation(tmp_path):
    assert wide(tmp_path, METAL1, 0.5, 0.2, 0.2, 0.9) == []
    assert wide(tmp_path, METAL1, 0.5, 0.2, 0.2, 1.0) == []       # 1.0 is not above 1.0
    assert wide(tmp_path, METAL4, 0.5, 0.2, 0.2, 0.9) == []


def test_wide_and_long_space_0p6(tmp_path):
    # Both lines 10.5 um wide over a 12 um run: 0.6 um, and 0.58 breaks only that rule.
    assert wide(tmp_path, METAL2, 10.5, 10.5, 0.58, 12.0) == [("M2.f", "Metal2")]
    assert wide(tmp_path, METAL2, 10.5, 10.5, 0.6, 12.0) == []
    assert wide(tmp_path, METAL1, 10.5, 10.5, 0.58, 12.0) == [("M1.f", "Metal1")]
    assert wide(tmp_path, METAL2, 9.5, 9.5, 0.58, 12.0) == []     # not wider than 10
    assert wide(tmp_path, METAL2, 10.5, 10.5, 0.58, 9.5) == []    # run not above 10


def test_topmetal2_wide_space(tmp_path):
    # Above 5 um wide over a run above 50 um: 5 um.
    assert wide(tmp_path, TOPMETAL2, 5.5, 3.0, 4.9, 55.0) == [("TM2.bR", "TopMetal2")]
    assert wide(tmp_path, TOPMETAL2, 5.5, 3.0, 5.0, 55.0) == []
    assert wide(tmp_path, TOPMETAL2, 4.9, 4.9, 4.9, 55.0) == []   # not wider than 5
    assert wide(tmp_path, TOPMETAL2, 5.5, 3.0, 4.9, 45.0) == []   # run not above 50


def test_both_wide_counts_once(tmp_path):
    # Two wide lines facing each other are one violation, not one per line.
    assert wide(tmp_path, METAL1, 0.5, 0.5, 0.2, 3.0) == [("M1.e", "Metal1")]


def test_touching_shapes_are_one_shape(tmp_path):
    # A wide line and a narrow stub drawn overlapping form one shape: no space to itself.
    result = measure(tmp_path, [
        (METAL1, (0.0, 0.0), (5.0, 0.5)),
        (METAL1, (0.0, 0.4), (0.2, 3.0)),
        (METAL1, (0.0, 0.5), (5.0, 0.7)),    # touches the wide line along its top edge
    ])
    assert result["wide"] == []
    # A C-shaped line: its wide lower arm faces its own narrow upper arm 0.2 um away over
    # 5 um, which is a notch of one shape, not a space between two.
    result = measure(tmp_path, [
        (METAL1, (0.0, 0.0), (5.0, 0.5)),
        (METAL1, (0.0, 0.7), (5.0, 0.9)),
        (METAL1, (0.0, 0.0), (0.3, 0.9)),
        (METAL1, (20.0, 0.0), (21.0, 5.0)),  # a second, distant shape on the layer
    ])
    assert result["wide"] == []


def test_run_is_measured_over_a_jogged_neighbour(tmp_path):
    # The neighbour's facing side steps from 0.20 to 0.21 um away halfway: two 0.6 um edges
    # that together face the wide line over 1.2 um, so the run is above 1 um.
    result = measure(tmp_path, [
        (METAL1, (-2.0, 0.0), (4.0, 0.5)),
        (METAL1, (0.0, 0.7), (0.6, 1.2)),
        (METAL1, (0.6, 0.71), (1.2, 1.2)),
    ])
    assert [item["rule"] for item in result["wide"]] == ["M1.e"]
    assert result["wide"][0]["value"] == pytest.approx(0.2, abs=1e-6)
    # A notch that breaks the facing side into two 0.55 um pieces breaks the run.
    result = measure(tmp_path, [
        (METAL1, (-2.0, 0.0), (4.0, 0.5)),
        (METAL1, (0.0, 0.7), (0.55, 1.2)),
        (METAL1, (0.55, 0.9), (0.65, 1.2)),
        (METAL1, (0.65, 0.7), (1.2, 1.2)),
    ])
    assert result["wide"] == []


# COMMAND LINE

def test_cli_reports_counts(tmp_path):
    path = draw(tmp_path, tie(-2.0, 0.0, 0.0, 1.0) + nplus(2.0, 0.0, 25.0, 1.0) + [
        (METAL1, (-5.0, 0.0), (6.0, 0.35)), (METAL1, (0.0, 0.56), (1.2, 0.76))])
    completed = run_cli(path, "--cell", "TOP")
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "lu_b_violations", "lu_b_worst_um", "wide_space_violations"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(25.0, abs=0.01)
    assert values["wide_space_violations"] == 1
    assert "LU.b" in completed.stderr and "M1.e" in completed.stderr


def test_cli_clean_layout_exits_zero(tmp_path):
    path = draw(tmp_path, tie(-2.0, 0.0, 0.0, 1.0) + nplus(2.0, 0.0, 15.0, 1.0))
    completed = run_cli(path, "--cell", "TOP")
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == [
        "lu_b_violations = 0", "lu_b_worst_um = 15.0000", "wide_space_violations = 0"]


def test_cli_missing_file(tmp_path):
    completed = run_cli(tmp_path / "absent.gds", "--cell", "TOP")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "absent.gds" in completed.stderr


def test_cli_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    completed = run_cli(path, "--cell", "TOP")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "garbled.gds" in completed.stderr


def test_cli_truncated_file(tmp_path):
    # A true GDS header followed by nothing readable.
    good = draw(tmp_path, nplus(0.0, 0.0, 1.0, 1.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(good[:40])
    completed = run_cli(path, "--cell", "TOP")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert completed.stderr.strip()


def test_cli_missing_cell(tmp_path):
    path = draw(tmp_path, nplus(0.0, 0.0, 1.0, 1.0))
    completed = run_cli(path, "--cell", "NOPE")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "NOPE" in completed.stderr

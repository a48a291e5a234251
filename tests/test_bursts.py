import re
from pathlib import Path

import numpy as np
import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

bursts = load_script("bursts")
BurstError = bursts.BurstError

# Two bursts, 20 mA from 20 to 40 us and 5 mA from 60 to 80 us, over 100 us.
PROFILE = [(0, 1e-4), (20e-6, 1e-4), (20.1e-6, 20e-3), (40e-6, 20e-3), (40.1e-6, 1e-4), (60e-6, 1e-4),
           (60.1e-6, 5e-3), (80e-6, 5e-3), (80.1e-6, 1e-4), (100e-6, 1e-4)]

# Out of band in tests/cases/bursts_known.txt, in us: the hold across 10 us (1.64), the first dip
# (4.25), the spike after it (1.82), the overshoot at 40 us (3.2), the dip after it (0.91), the
# second dip (3.2) and the second overshoot (3.875). The dip at 3 us is before the band starts.
KNOWN_OUT_OF_BAND = 18.895e-6


def signal(first_dip, second_dip, first_rise, second_rise):
    """VOUT at 0.9 V with a dip after each rising load edge and a rise after each falling one, plus a
    rise inside the first heavy window and a dip inside the first light one that neither measure
    must take."""
    corners = [(0, 0.9), (20, 0.9), (21, 0.9 - first_dip), (25, 0.9), (29, 0.9), (30, 1.1), (31, 0.9),
               (40, 0.9), (41, 0.9 + first_rise), (45, 0.9), (46, 0.9), (46.5, 0.7), (47, 0.9),
               (60, 0.9), (61, 0.9 - second_dip), (65, 0.9), (80, 0.9), (81, 0.9 + second_rise), (85, 0.9),
               (100, 0.9)]
    time = np.arange(0, 100.0001, 0.25)
    vout = np.interp(time, [corner[0] for corner in corners], [corner[1] for corner in corners])
    return time * 1e-6, vout


# PROFILES

def test_profile_repeats_for_a_seed_and_differs_between_seeds():
    assert bursts.profile(1) == bursts.profile(1)
    assert bursts.profile(1) != bursts.profile(2)


@pytest.mark.parametrize("seed", bursts.SEEDS)
def test_profile_shape(seed):
    points = bursts.profile(seed)
    times = np.array([point[0] for point in points])
    loads = np.array([point[1] for point in points])
    assert times[0] == 0 and times[-1] >= 1e-3
    assert set(loads) <= {1e-4, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3}
    assert loads[0] == loads[-1] == 1e-4
    changes = np.nonzero(np.diff(loads))[0]
    assert np.allclose(times[changes + 1] - times[changes], 100e-9, rtol=1e-6)
    assert times[changes[0]] >= 20e-6 and times[-1] - times[changes[-1] + 1] >= 20e-6
    found, _ = bursts.steps(points)
    assert any(before in bursts.MIDDLE and after == 20e-3 for _, before, after in found)
    assert any(before == 1e-4 and after == 20e-3 for _, before, after in found)


def test_load_lines_carry_the_load_above_100_ua():
    irefl, irefh, sink = bursts.load_lines(PROFILE)
    assert irefl.split()[:3] == ["irefl", "0", "irefl"] and float(irefl.split()[3]) == pytest.approx(1e-4)
    values = [float(word) for word in re.search(r"pwl\((.*)\)", irefh).group(1).split()]
    assert values[1::2] == pytest.approx([0, 0, 19.9e-3, 19.9e-3, 0, 0, 4.9e-3, 4.9e-3, 0, 0], abs=1e-12)
    assert values[0::2] == pytest.approx([point[0] for point in PROFILE])
    assert sink.split()[1:] == ["vout", "0", "irefl", "irefh", "load_sink"]


# MEASURES

def test_known_file():
    time, vout = bursts.read_record(CASES / "bursts_known.txt")
    assert bursts.worst_undershoot(time, vout, PROFILE) == (pytest.approx(0.12, rel=1e-9), 20e-6)
    assert bursts.worst_overshoot(time, vout, PROFILE) == (pytest.approx(0.08, rel=1e-9), 80e-6)
    assert bursts.time_out_of_band(time, vout) == pytest.approx(KNOWN_OUT_OF_BAND, rel=1e-9)


def test_worst_is_taken_in_either_order():
    time, vout = signal(0.12, 0.05, 0.08, 0.03)
    assert bursts.worst_undershoot(time, vout, PROFILE) == (pytest.approx(0.12), 20e-6)
    assert bursts.worst_overshoot(time, vout, PROFILE) == (pytest.approx(0.08), 40e-6)
    time, vout = signal(0.05, 0.12, 0.03, 0.08)
    assert bursts.worst_undershoot(time, vout, PROFILE) == (pytest.approx(0.12), 60e-6)
    assert bursts.worst_overshoot(time, vout, PROFILE) == (pytest.approx(0.08), 80e-6)


def test_measures_follow_the_edge_value_not_the_nominal():
    time, vout = signal(0.12, 0.05, 0.08, 0.03)
    shifted = vout + 0.3
    assert bursts.worst_undershoot(time, shifted, PROFILE)[0] == pytest.approx(0.12)
    assert bursts.worst_overshoot(time, shifted, PROFILE)[0] == pytest.approx(0.08)


def test_band_time_inside_and_above():
    time = np.linspace(0, 100e-6, 401)
    assert bursts.time_out_of_band(time, np.full_like(time, 0.91)) == 0
    assert bursts.time_out_of_band(time, np.full_like(time, 0.93)) == pytest.approx(90e-6)
    assert bursts.time_out_of_band(time, np.full_like(time, 0.87)) == pytest.approx(90e-6)


# BAD INPUT

@pytest.mark.parametrize("name", ["bursts_garbled.txt", "bursts_no_vout.txt", "bursts_missing.txt"])
def test_bad_file_fails(name):
    with pytest.raises(BurstError):
        bursts.read_record(CASES / name)


def test_bad_record_fails():
    time, vout = signal(0.12, 0.05, 0.08, 0.03)
    broken = vout.copy()
    broken[100] = np.nan
    cases = [(time, broken), (time[:-1], vout), (time[:200], vout[:200]), (time[::-1], vout), ([], [])]
    for case_time, case_vout in cases:
        with pytest.raises(BurstError):
            bursts.worst_undershoot(case_time, case_vout, PROFILE)
        with pytest.raises(BurstError):
            bursts.worst_overshoot(case_time, case_vout, PROFILE)
    with pytest.raises(BurstError):
        bursts.time_out_of_band(time, broken)


def test_bad_profile_fails():
    time, vout = signal(0.12, 0.05, 0.08, 0.03)
    flat = [(0, 1e-4), (100e-6, 1e-4)]
    backwards = [PROFILE[0], PROFILE[2], PROFILE[1], *PROFILE[3:]]
    for profile in (flat, backwards, PROFILE[:1], [(0, "heavy"), (1e-6, 1e-4)]):
        with pytest.raises(BurstError):
            bursts.worst_undershoot(time, vout, profile)
    only_rising = PROFILE[:4]
    with pytest.raises(BurstError):
        bursts.worst_overshoot(time, vout, only_rising)


def test_listen_ripple():
    time, vout = bursts.read_record(CASES / "bursts_known.txt")
    assert bursts.listen_ripple(time, vout, 100e-6) == 0
    assert bursts.listen_ripple(time, vout, 90e-6, window=10e-6) == pytest.approx(0.08)
    swing = 0.9 + 0.04 * np.sin(2 * np.pi * time / 2e-6)
    assert bursts.listen_ripple(time, swing, 100e-6) == pytest.approx(0.08, rel=1e-3)
    with pytest.raises(BurstError):
        bursts.listen_ripple(time, vout, 120e-6)

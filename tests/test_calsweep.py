import math
from pathlib import Path

import numpy as np
import pytest

from helpers import load_script, write_table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

calsweep = load_script("calsweep")

MeasureError = calsweep.MeasureError
SweepError = calsweep.SweepError


# HELPERS

def static_file(path, y, vref, probe, vout=None, start=3.9e-6, end=6e-6, points=4201):
    time = np.linspace(start, end, points)
    columns = [time] + [np.broadcast_to(f(time) if callable(f) else f, time.shape)
                        for f in (y, vref, probe, 0.9 if vout is None else vout)]
    return write_table(path, ["time", "v(xfree.xcore.y)", "v(xfree.vref)", "i(vprobe)", "v(vout_free)"], columns)


def sar_file(path, code, vdd=1.2, strobes=None, ready=5.001e-6, vout_floor=0.0, end=5.4e-6, middle=None):
    """Strobes 62.5 ns high at 3.626 us + n x 250 ns; the bits switch to the code at READY."""
    time = np.arange(0, end, 0.5e-9)
    if strobes is None:
        strobes = [3.626e-6 + n * 250e-9 for n in range(6)]
    strobe = np.zeros_like(time)
    for rise in strobes:
        strobe[(time >= rise) & (time < rise + 62.5e-9)] = vdd
    ready_wave = np.where(time >= ready, vdd, 0.0)
    bits = []
    for bit in range(6):
        level = np.full_like(time, vdd)
        if code >> bit & 1:
            level[time >= ready] = 0.0
        if middle == bit:
            level[time >= ready] = vdd / 2
        bits.append(level)
    vout = np.where(time < 1e-6, vout_floor, 0.9)
    names = ["time", "v(vout)", "v(ready)", "v(xdut.strobe)"] + [f"v(xdut.b{bit}n)" for bit in range(6)]
    return write_table(path, names, [time, vout, ready_wave, strobe] + bits)


# DECKS

@pytest.mark.parametrize("bench", ["calsweep_static.sp", "calsweep_sar.sp", "calsweep_code0.sp"])
def test_corner_swap_on_every_deck(bench):
    text = calsweep.corner_deck((BENCHES / bench).read_text(), "ss_cold")
    block = text.split("* CORNER\n")[1].split("* END CORNER\n")[0]
    assert "mos_ss" in block and "res_wcs" in block and "cap_wcs" in block
    assert ".temp -40\n" in block and ".param vdd=1.08\n" in block
    assert "mos_tt" not in text and "res_typ" not in text


def test_corner_swap_fails_on_a_deck_without_a_corner_block():
    with pytest.raises(SweepError):
        calsweep.corner_deck(".lib x mos_tt\n.temp 27\n", "tt")


def test_unknown_corner_fails():
    with pytest.raises(SweepError):
        calsweep.corner_deck((BENCHES / "calsweep_sar.sp").read_text(), "nokit")


def test_static_deck_sets_codes_and_current():
    text = calsweep.static_deck((BENCHES / "calsweep_static.sp").read_text(), "ff_hot", [3, 5, 7], -4.5e-7)
    assert "set codes = ( 3 5 7 )\n" in text
    assert ".param itest=-4.500000000e-07\n" in text
    assert ".param vdd=1.32\n" in text


@pytest.mark.parametrize("codes", [[], [64], [-1, 2]])
def test_static_deck_rejects_bad_codes(codes):
    with pytest.raises(SweepError):
        calsweep.static_deck((BENCHES / "calsweep_static.sp").read_text(), "tt", codes, 0.0)


def test_sar_deck_needs_its_test_current_line():
    with pytest.raises(SweepError):
        calsweep.sar_deck("* CORNER\n.lib a mos_tt\n.lib b res_typ\n.lib c cap_typ\n.temp 27\n"
                          ".param vdd=1.2\n* END CORNER\n", "tt", 1e-9)


# STATIC POINT

def test_static_point_known_answer(tmp_path):
    # Y spends 30 % of each 200 ns period at 0.5 V and the rest at 1.2 V; the probe carries
    # -2 uA until 5 us and -4 uA after, so the held Y sinks 3 uA on average with 2 uA of drift.
    def y(time):
        return np.where((time % 200e-9) < 60e-9, 0.5, 1.2)

    def probe(time):
        return np.where(time < 5e-6, -2e-6, -4e-6)

    path = static_file(tmp_path / "point.txt", y, 0.9, probe, points=42001)
    point = calsweep.static_point(path)
    assert point["below"] == pytest.approx(0.3, abs=0.01)
    assert point["offset"] == pytest.approx(0.3 * -0.4 + 0.7 * 0.3, abs=0.01)
    assert point["decision"] == "above"
    assert point["difference"] == pytest.approx(3e-6, rel=1e-3)
    assert point["drift"] == pytest.approx(2e-6, rel=1e-2)
    assert point["ripple"] == pytest.approx(2e-6, rel=1e-6)


def test_static_point_decision_follows_the_mean(tmp_path):
    path = static_file(tmp_path / "low.txt", 0.3, 0.9, 1e-9)
    point = calsweep.static_point(path)
    assert point["decision"] == "below"
    assert point["difference"] == pytest.approx(-1e-9, rel=1e-6)
    assert calsweep.disagreements({7: point}) == [7]


def test_static_point_fails_when_the_window_is_not_stored(tmp_path):
    path = static_file(tmp_path / "late.txt", 0.3, 0.9, 1e-9, start=4.1e-6)
    with pytest.raises(MeasureError):
        calsweep.static_point(path)


def test_static_point_fails_without_the_probe(tmp_path):
    time = np.linspace(3.9e-6, 6e-6, 100)
    path = write_table(tmp_path / "short.txt", ["time", "v(xfree.xcore.y)", "v(xfree.vref)", "v(vout_free)"],
                       [time, time * 0, time * 0 + 0.9, time * 0 + 0.9])
    with pytest.raises(MeasureError):
        calsweep.static_point(path)


def test_static_point_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(xfree.xcore.y) v(xfree.vref) i(vprobe) v(vout_free)\n 4e-6 0.1 0.9 oops 0.9\n")
    with pytest.raises(MeasureError):
        calsweep.static_point(str(path))


def test_static_point_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        calsweep.static_point(str(tmp_path / "none.txt"))


# STATIC ANSWER

def test_static_answer_interpolates_the_current():
    # 4 nA at code 1 and -12 nA at code 2: zero a quarter of the way
    assert calsweep.static_answer([9e-9, 4e-9, -12e-9, -20e-9]) == pytest.approx(1.25)
    assert calsweep.static_answer([9e-9, 12e-9, -4e-9, -20e-9]) == pytest.approx(1.75)


def test_static_answer_fails_on_a_rising_sweep():
    with pytest.raises(SweepError, match="wrong way"):
        calsweep.static_answer([-20e-9, -4e-9, 12e-9, 9e-9])


def test_static_answer_fails_on_two_crossings():
    with pytest.raises(SweepError, match="2 times"):
        calsweep.static_answer([5e-9, -1e-9, 2e-9, 3e-9])


def test_static_answer_out_of_range():
    assert calsweep.static_answer([3e-9, 2e-9, 1e-9]) == math.inf
    assert calsweep.static_answer([-1e-9, -2e-9, 0.0]) == -math.inf


@pytest.mark.parametrize("values", [[1e-9, math.nan, -1e-9], [1e-9], []])
def test_static_answer_fails_on_missing_values(values):
    with pytest.raises(SweepError):
        calsweep.static_answer(values)


# BISECTION

@pytest.mark.parametrize("target", calsweep.TARGETS)
def test_bisection_lands_on_target(target):
    # 640 nA at code 0 falling by 20 nA a code: the answer 31.5 needs no current, and a
    # current into Y moves the answer down by one code per 20 nA
    differences = 640e-9 - 20e-9 * np.arange(64) - 10e-9
    current, answer = calsweep.bisect_test_current(differences, target)
    assert answer == pytest.approx(target, abs=calsweep.BISECTION_TOLERANCE)
    assert current == pytest.approx((31.5 - target) * 20e-9, abs=1e-9)
    assert calsweep.static_answer(differences - current) == pytest.approx(answer)


def test_bisection_on_a_steep_sweep():
    # the replica's current falls by decades; the target falls inside the steepest step
    differences = np.concatenate([np.geomspace(700e-6, 2e-6, 23), np.full(41, -0.46e-6)])
    differences[23:] += np.geomspace(40e-9, 1e-12, 41)
    current, answer = calsweep.bisect_test_current(differences, 31.5)
    assert answer == pytest.approx(31.5, abs=calsweep.BISECTION_TOLERANCE)
    assert -0.46e-6 < current < -0.46e-6 + 40e-9


def test_bisection_fails_outside_the_codes():
    with pytest.raises(SweepError):
        calsweep.bisect_test_current(np.linspace(1e-6, -1e-6, 64), 63.5)


def test_bisection_fails_on_a_non_monotonic_sweep():
    differences = np.linspace(1e-6, -1e-6, 64)
    differences[40] = 2e-6
    with pytest.raises(SweepError):
        calsweep.bisect_test_current(differences, 45.5)


# SAR RUN

@pytest.mark.parametrize("code", [0, 22, 26, 41, 63])
def test_sar_code_known_answer(tmp_path, code):
    # 22 (010110) and 26 (011010) catch a reversed bit order
    result = calsweep.sar_result(sar_file(tmp_path / "sar.txt", code), 1.2)
    assert result["code"] == code
    assert result["ready"] == pytest.approx(5.001e-6, abs=1e-9)


def test_sar_error_uses_the_middle_of_the_code():
    assert calsweep.sar_error(22, 22.79) == pytest.approx(-0.29)
    assert calsweep.sar_error(31, 31.5) == pytest.approx(0.0)
    assert calsweep.sar_error(33, 31.5) == pytest.approx(2.0)
    assert calsweep.sar_error(29, 31.5) == pytest.approx(-2.0)


def test_sar_fails_on_a_missing_strobe(tmp_path):
    strobes = [3.626e-6 + n * 250e-9 for n in range(5)]
    with pytest.raises(SweepError, match="5 strobes"):
        calsweep.sar_result(sar_file(tmp_path / "sar.txt", 22, strobes=strobes), 1.2)


def test_sar_fails_when_a_trial_leaves_the_test_current(tmp_path):
    strobes = [3.626e-6 + n * 250e-9 for n in range(5)] + [4.92e-6]
    with pytest.raises(SweepError, match="inside the test current"):
        calsweep.sar_result(sar_file(tmp_path / "sar.txt", 22, strobes=strobes), 1.2)


def test_sar_fails_without_ready(tmp_path):
    with pytest.raises(SweepError, match="READY"):
        calsweep.sar_result(sar_file(tmp_path / "sar.txt", 22, ready=6e-6), 1.2)


def test_sar_fails_on_a_bit_between_rails(tmp_path):
    with pytest.raises(SweepError, match="B3N"):
        calsweep.sar_result(sar_file(tmp_path / "sar.txt", 22, middle=3), 1.2)


def test_sar_fails_when_vout_dips_before_en(tmp_path):
    with pytest.raises(SweepError, match="before EN"):
        calsweep.sar_result(sar_file(tmp_path / "sar.txt", 22, vout_floor=-0.08), 1.2)


def test_sar_fails_when_the_file_stops_before_the_read(tmp_path):
    with pytest.raises(MeasureError):
        calsweep.sar_result(sar_file(tmp_path / "sar.txt", 22, end=5.2e-6), 1.2)


# CODE 0 REGULATION

def regulation_file(path, light, heavy, end=16e-6):
    time = np.linspace(0, end, round(end / 1e-9) + 1)
    vout = np.where(time < 9.5e-6, light, heavy) + 0.005 * np.sin(2 * np.pi * 5e6 * time)
    return write_table(path, ["time", "v(vout)", "i(vmeter)"], [time, vout, time * 0 + 1e-4])


@pytest.mark.parametrize("light, heavy, verdicts", [
    (0.9, 0.9, (True, True)),
    (0.9, 0.85, (True, False)),
    (0.95, 0.9, (False, True)),
])
def test_regulation_known_answer_both_orders(tmp_path, light, heavy, verdicts):
    result = calsweep.regulation_result(regulation_file(tmp_path / "code0.txt", light, heavy))
    assert result["100 uA"]["mean"] == pytest.approx(light, abs=1e-4)
    assert result["20 mA"]["mean"] == pytest.approx(heavy, abs=1e-4)
    assert result["20 mA"]["high"] - result["20 mA"]["low"] == pytest.approx(0.01, abs=1e-4)
    assert (result["100 uA"]["regulates"], result["20 mA"]["regulates"]) == verdicts


def test_regulation_fails_when_the_file_stops_early(tmp_path):
    with pytest.raises(MeasureError):
        calsweep.regulation_result(regulation_file(tmp_path / "code0.txt", 0.9, 0.9, end=15e-6))

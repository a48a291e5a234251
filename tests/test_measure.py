import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import load_script, write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "measure.py"

measure = load_script("measure")


# HELPERS

def run(capsys, *argv):
    code = measure.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def value_of(capsys, *argv):
    code, out, err = run(capsys, *argv)
    assert code == 0, err
    lines = out.splitlines()
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == argv[argv.index("--name") + 1]
    return float(value)


def fails(capsys, *argv):
    code, out, err = run(capsys, *argv)
    assert code != 0
    assert out == ""
    assert err.strip()
    return err


def piecewise(path, name, points, step=1e-9):
    """Samples a piecewise-linear signal given as (time, value) corners on a fine grid."""
    times, values = zip(*points)
    grid = np.union1d(np.arange(times[0], times[-1], step), times)
    return write_table(path, ["time", name], [grid, np.interp(grid, times, values)])


# SETTLE

def test_settle_rc_step_from_ngspice(capsys):
    # tau = 1 us, so the 1 % band is entered 4.604 us after the step (1 ns ramp included)
    value = value_of(capsys, "settle", CASES / "measure_rc_tran.txt", "--signal", "v(out)",
                     "--start", "1u", "--end", "12u", "--name", "settle_us")
    assert value == pytest.approx(4.604, abs=0.01)


def test_settle_exponential_known_answer(capsys, tmp_path):
    time = np.linspace(0, 20e-6, 20001)
    tau = 0.5e-6
    vout = 0.9 - 0.2 * np.exp(-np.clip(time - 2e-6, 0, None) / tau)
    path = write_table(tmp_path / "step.txt", ["time", "v(vout)"], [time, vout])
    value = value_of(capsys, "settle", path, "--signal", "v(vout)", "--start", "2e-6", "--end", "20e-6",
                     "--tol", "0.01", "--name", "settle_up_us")
    final = 0.9 - 0.2 * math.exp(-18e-6 / tau)
    expected = tau * math.log(0.2 / (0.01 * final)) * 1e6
    assert value == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("bumps, expected", [
    # the later excursion sets the answer, whichever is larger and whichever side it is on
    (((2e-6, 0.05), (3e-6, -0.03)), 2.0 + 0.1 * 2 / 3),
    (((2e-6, -0.03), (3e-6, 0.05)), 2.0 + 0.1 * 4 / 5),
    (((2e-6, 0.03), (3e-6, -0.05)), 2.0 + 0.1 * 4 / 5),
])
def test_settle_takes_the_last_excursion(capsys, tmp_path, bumps, expected):
    points = [(0, 1.0), (1e-6, 1.0)]
    for centre, height in bumps:
        points += [(centre - 0.1e-6, 1.0), (centre, 1.0 + height), (centre + 0.1e-6, 1.0)]
    points.append((10e-6, 1.0))
    path = piecewise(tmp_path / "bumps.txt", "v(out)", points)
    value = value_of(capsys, "settle", path, "--signal", "v(out)", "--start", "1u", "--end", "10u",
                     "--name", "settle_us")
    assert value == pytest.approx(expected, abs=1e-4)


def test_settle_already_inside_is_zero(capsys, tmp_path):
    path = piecewise(tmp_path / "flat.txt", "v(out)", [(0, 0.9), (1e-6, 0.905), (5e-6, 0.9)])
    assert value_of(capsys, "settle", path, "--signal", "v(out)", "--start", "0", "--end", "5u",
                    "--name", "settle_us") == 0


def test_settle_fails_on_a_limit_cycle(capsys, tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    vout = 0.9 + 0.02 * np.sin(2 * np.pi * 5e6 * time)
    path = write_table(tmp_path / "ring.txt", ["time", "v(vout)"], [time, vout])
    err = fails(capsys, "settle", path, "--signal", "v(vout)", "--start", "1u", "--end", "9.99u", "--name", "s")
    assert "does not settle" in err


def test_settle_fails_on_a_zero_final_value(capsys, tmp_path):
    path = piecewise(tmp_path / "zero.txt", "v(out)", [(0, 1.0), (1e-6, 0.0), (5e-6, 0.0)])
    fails(capsys, "settle", path, "--signal", "v(out)", "--start", "0", "--end", "5u", "--name", "s")


def test_settle_min_final_refuses_a_bias_that_never_started(capsys, tmp_path):
    # a leakage-level current that "settles" at once, and the same shape at 0.5 uA
    for level, passes in ((2e-9, False), (0.5e-6, True)):
        path = piecewise(tmp_path / "bias.txt", "ibias", [(0, 0.0), (1e-6, 0.0), (1.5e-6, level), (3.3e-6, level)])
        argv = ("settle", path, "--signal", "ibias", "--start", "1u", "--end", "3.3u", "--tol", "0.1",
                "--min-final", "0.1u", "--name", "t_bias_us")
        if passes:
            assert value_of(capsys, *argv) == pytest.approx(0.45, abs=0.02)
        else:
            assert "never came up" in fails(capsys, *argv)


def test_settle_fails_when_the_file_stops_early(capsys):
    fails(capsys, "settle", CASES / "measure_rc_tran.txt", "--signal", "v(out)",
          "--start", "1u", "--end", "20u", "--name", "s")


# BAND

def band_args(path, start="1u", end="14u", low="0.882", high="0.918", signal="v(vout)"):
    return ["band", path, "--signal", signal, "--start", start, "--end", end, "--low", low, "--high", high,
            "--name", "t_enable_us"]


@pytest.mark.parametrize("low, high, expected", [
    # tau = 1 us after the 1 ns ramp at 1 us: 0.9 V is reached at ln(10) us and 0.99 V at ln(100) us
    ("0.9", "1.1", math.log(10)),
    ("0.99", "1.01", math.log(100)),
])
def test_band_rc_step_from_ngspice(capsys, low, high, expected):
    value = value_of(capsys, *band_args(CASES / "measure_rc_tran.txt", end="12u", low=low, high=high,
                                        signal="v(out)"))
    assert value == pytest.approx(expected, abs=0.01)


def test_band_entry_after_an_overshoot(capsys, tmp_path):
    # 1.2 V at 1.1 us, back to 0.9 V at 1.5 us: 0.918 V is passed at 1.476 us
    points = [(0, 0.0), (1e-6, 0.0), (1.1e-6, 1.2), (1.5e-6, 0.9), (14e-6, 0.9)]
    path = piecewise(tmp_path / "startup.txt", "v(vout)", points)
    assert value_of(capsys, *band_args(path)) == pytest.approx(0.476, abs=1e-4)


def test_band_is_fixed_and_not_taken_from_the_final_value(capsys, tmp_path):
    # settled at 0.925 V, within 2 % of its own final value but above the band
    points = [(0, 0.0), (1e-6, 0.0), (1.5e-6, 0.925), (14e-6, 0.925)]
    path = piecewise(tmp_path / "high.txt", "v(vout)", points)
    assert "outside" in fails(capsys, *band_args(path))


@pytest.mark.parametrize("up_first", [True, False])
def test_band_off_centre_in_both_orders(capsys, tmp_path, up_first):
    # Held at 0.91 V, a rise to 0.925 V leaves the band and a dip to 0.89 V does not. The rise
    # comes back through 0.918 V 46.67 ns after its peak.
    up, down = (3e-6, 6e-6) if up_first else (6e-6, 3e-6)
    points = [(0, 0.0), (1e-6, 0.0), (1.5e-6, 0.91)]
    for centre, peak in sorted([(up, 0.925), (down, 0.89)]):
        points += [(centre - 0.1e-6, 0.91), (centre, peak), (centre + 0.1e-6, 0.91)]
    points.append((14e-6, 0.91))
    path = piecewise(tmp_path / "bumps.txt", "v(vout)", points)
    expected = (up - 1e-6) * 1e6 + 0.1 * 7 / 15
    assert value_of(capsys, *band_args(path)) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("bumps, expected", [
    # the later excursion sets the answer, whichever is larger and whichever side it is on
    (((3e-6, 0.95), (5e-6, 0.87)), 4.0 + 0.1 * 12 / 30),
    (((3e-6, 0.87), (5e-6, 0.95)), 4.0 + 0.1 * 32 / 50),
])
def test_band_enters_leaves_and_enters_again(capsys, tmp_path, bumps, expected):
    points = [(0, 0.0), (1e-6, 0.0), (1.5e-6, 0.9)]
    for centre, peak in bumps:
        points += [(centre - 0.1e-6, 0.9), (centre, peak), (centre + 0.1e-6, 0.9)]
    points.append((14e-6, 0.9))
    path = piecewise(tmp_path / "bumps.txt", "v(vout)", points)
    assert value_of(capsys, *band_args(path)) == pytest.approx(expected, abs=1e-4)


def test_band_fails_when_the_signal_enters_and_leaves_for_good(capsys, tmp_path):
    points = [(0, 0.0), (1e-6, 0.0), (1.5e-6, 0.9), (8e-6, 0.9), (9e-6, 0.85), (14e-6, 0.85)]
    path = piecewise(tmp_path / "droop.txt", "v(vout)", points)
    assert "outside" in fails(capsys, *band_args(path))


def test_band_fails_when_the_signal_is_never_inside(capsys, tmp_path):
    points = [(0, 0.0), (1e-6, 0.0), (2e-6, 0.85), (14e-6, 0.87)]
    path = piecewise(tmp_path / "low.txt", "v(vout)", points)
    assert "outside" in fails(capsys, *band_args(path))


def test_band_fails_on_a_limit_cycle_across_an_edge(capsys, tmp_path):
    time = np.linspace(0, 14e-6, 14001)
    vout = 0.91 + 0.01 * np.sin(2 * np.pi * 5e6 * time)
    path = write_table(tmp_path / "ring.txt", ["time", "v(vout)"], [time, vout])
    assert "does not settle" in fails(capsys, *band_args(path, end="13.99u"))


def test_band_fails_when_the_entry_comes_too_late(capsys, tmp_path):
    # inside for the last 0.5 us only, under the default dwell of 1.3 us
    points = [(0, 0.0), (1e-6, 0.0), (13.5e-6, 0.9), (14e-6, 0.9)]
    path = piecewise(tmp_path / "slow.txt", "v(vout)", points)
    assert "does not settle" in fails(capsys, *band_args(path))


def test_band_already_inside_is_zero(capsys, tmp_path):
    path = piecewise(tmp_path / "flat.txt", "v(vout)", [(0, 0.9), (5e-6, 0.91), (14e-6, 0.9)])
    assert value_of(capsys, *band_args(path)) == 0


@pytest.mark.parametrize("low, high", [("0.918", "0.882"), ("0.9", "0.9")])
def test_band_fails_on_swapped_or_empty_edges(capsys, tmp_path, low, high):
    path = piecewise(tmp_path / "flat.txt", "v(vout)", [(0, 0.9), (14e-6, 0.9)])
    fails(capsys, *band_args(path, low=low, high=high))


# PEAK TO PEAK

@pytest.mark.parametrize("order", [(0.897, 0.903), (0.903, 0.897)])
def test_pp_known_answer_both_orders(capsys, tmp_path, order):
    first, second = order
    points = [(0, 0.9), (1e-6, 0.8), (2e-6, 0.9), (3e-6, first), (4e-6, 0.9), (5e-6, second), (6e-6, 0.9),
              (7e-6, 1.1), (8e-6, 0.9)]
    path = piecewise(tmp_path / "pp.txt", "v(vout)", points)
    value = value_of(capsys, "pp", path, "--signal", "v(vout)", "--from", "2.5u", "--to", "6u",
                     "--name", "pp_mv")
    assert value == pytest.approx(6.0, abs=1e-6)


def test_pp_uses_the_values_at_the_window_edges(capsys, tmp_path):
    path = write_table(tmp_path / "ramp.txt", ["time", "v(a)"], [np.array([0, 1e-6]), np.array([0.0, 1.0])])
    value = value_of(capsys, "pp", path, "--signal", "v(a)", "--from", "0.25u", "--to", "0.75u", "--name", "pp")
    assert value == pytest.approx(500.0)


# EXTREME

@pytest.mark.parametrize("dip_first", [True, False])
def test_extreme_min_and_max_both_orders(capsys, tmp_path, dip_first):
    dip, bump = (2e-6, 0.75), (3e-6, 0.95)
    if not dip_first:
        dip, bump = (3e-6, 0.75), (2e-6, 0.95)
    points = sorted([(0, 0.9), (1e-6, 0.9), (dip[0] - 0.5e-6, 0.9), dip, (dip[0] + 0.5e-6, 0.9),
                     (bump[0] - 0.5e-6, 0.9), bump, (bump[0] + 0.5e-6, 0.9), (5e-6, 0.9)])
    path = piecewise(tmp_path / "steps.txt", "v(vout)", points)
    common = ["--signal", "v(vout)", "--from", "1u", "--to", "5u", "--ref", "0.5u"]
    assert value_of(capsys, "extreme", path, *common, "--mode", "min", "--name", "under_mv") == pytest.approx(150.0)
    assert value_of(capsys, "extreme", path, *common, "--mode", "max", "--name", "over_mv") == pytest.approx(50.0)


def test_extreme_is_negative_when_the_signal_never_crosses_the_reference(capsys, tmp_path):
    path = piecewise(tmp_path / "up.txt", "v(vout)", [(0, 0.9), (1e-6, 0.9), (2e-6, 0.95), (3e-6, 0.92)])
    value = value_of(capsys, "extreme", path, "--signal", "v(vout)", "--from", "2u", "--to", "3u",
                     "--ref", "0.5u", "--mode", "min", "--name", "under_mv")
    assert value == pytest.approx(-20.0)


def test_extreme_fails_with_the_reference_outside_the_file(capsys, tmp_path):
    path = piecewise(tmp_path / "flat.txt", "v(vout)", [(0, 0.9), (1e-6, 0.9)])
    fails(capsys, "extreme", path, "--signal", "v(vout)", "--from", "0", "--to", "1u",
          "--ref", "2u", "--mode", "min", "--name", "u")


# DELAY

def delay_case(tmp_path, direction="down", gate_events=(), out_slope=-0.01):
    """VOUT leaves 0.9 V at 10 ns at out_slope V/ns. PG is 0.5 V apart from its events, each
    (start ns, end ns, slope V/ns)."""
    time = np.arange(0, 60e-9, 5e-12)
    ns = time * 1e9
    vout = 0.9 + out_slope * np.clip(ns - 10, 0, None)
    rate = np.zeros_like(ns)
    for start, end, slope in gate_events:
        rate[(ns >= start) & (ns < end)] = slope
    pg = 0.5 + np.concatenate(([0], np.cumsum(rate[:-1] * np.diff(ns))))
    if direction == "up":
        vout, pg = 1.8 - vout, 1.0 - pg
    return write_table(tmp_path / "delay.txt", ["time", "v(vout)", "v(pg)"], [time, vout, pg])


def delay_args(path, direction="down"):
    return ["delay", path, "--out", "v(vout)", "--gate", "v(pg)", "--ref", "5n", "--band", "0.03",
            "--direction", direction, "--slew", "0.02", "--name", "td_ns"]


@pytest.mark.parametrize("direction", ["down", "up"])
def test_delay_known_answer(capsys, tmp_path, direction):
    # VOUT is 30 mV out at 13 ns and PG starts at 20 ns at twice the threshold rate
    path = delay_case(tmp_path, direction, [(20, 30, -0.04)])
    assert value_of(capsys, *delay_args(path, direction)) == pytest.approx(7.0, abs=0.01)


def test_delay_ignores_gate_moves_before_vout_leaves(capsys, tmp_path):
    path = delay_case(tmp_path, "down", [(11, 12, -0.1), (12, 13, 0.1), (20, 30, -0.04)])
    assert value_of(capsys, *delay_args(path)) == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("events, expected", [
    ([(15, 18, -0.01), (25, 30, -0.04)], 12.0),
    ([(15, 18, -0.04), (25, 30, -0.01)], 2.0),
])
def test_delay_takes_the_first_fast_move(capsys, tmp_path, events, expected):
    path = delay_case(tmp_path, "down", events)
    assert value_of(capsys, *delay_args(path)) == pytest.approx(expected, abs=0.01)


def test_delay_ignores_a_gate_move_the_wrong_way(capsys, tmp_path):
    path = delay_case(tmp_path, "down", [(15, 18, 0.04), (25, 30, -0.04)])
    assert value_of(capsys, *delay_args(path)) == pytest.approx(12.0, abs=0.01)


def test_delay_ignores_a_solver_step_glitch(capsys, tmp_path):
    path = delay_case(tmp_path, "down", [(16, 16.005, -0.5), (16.005, 16.01, 0.5), (20, 30, -0.04)])
    assert value_of(capsys, *delay_args(path)) == pytest.approx(7.0, abs=0.01)


def test_delay_fails_when_vout_moves_the_other_way(capsys, tmp_path):
    path = delay_case(tmp_path, "down", [(20, 30, -0.04)], out_slope=0.01)
    fails(capsys, *delay_args(path))


def test_delay_fails_when_the_gate_never_slews(capsys, tmp_path):
    path = delay_case(tmp_path, "down", [(20, 30, -0.01)])
    fails(capsys, *delay_args(path))


# PHASE MARGIN

def loop_file(path, frequency, loop, name="loopgain"):
    return write_table(path, ["frequency", name, name], [frequency, loop.real, loop.imag])


def two_pole(frequency, gain=100.0, first=1e3, second=1e5):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(gain=100.0, first=1e3, second=1e5):
    low, high = first, 1e3 * second
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def test_pm_two_pole_from_ngspice(capsys):
    # 40 dB with poles at 1 kHz and 100 kHz crosses at 78.6 kHz with 52.56 degrees
    assert two_pole_margin() == pytest.approx(52.56, abs=0.01)
    value = value_of(capsys, "pm", CASES / "measure_loop_ac.txt", "--name", "pm_deg")
    assert value == pytest.approx(52.56, abs=0.3)


@pytest.mark.parametrize("second", [1e5, 1e6])
def test_pm_two_pole_known_answer(capsys, tmp_path, second):
    frequency = np.logspace(1, 8, 141)
    path = loop_file(tmp_path / "loop.txt", frequency, two_pole(frequency, second=second))
    expected = two_pole_margin(second=second)
    assert value_of(capsys, "pm", path, "--name", "pm_deg") == pytest.approx(expected, abs=0.3)


def test_pm_unwraps_past_minus_180(capsys, tmp_path):
    # three poles at 10 kHz with 30 dB: unstable, crossing at 31.6 kHz with -38.3 degrees
    frequency = np.logspace(2, 7, 201)
    loop = 31.62 / (1 + 1j * frequency / 1e4) ** 3
    path = loop_file(tmp_path / "loop.txt", frequency, loop)
    gain = 31.62
    crossing = 1e4 * math.sqrt(gain ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(crossing / 1e4))
    assert expected < 0
    assert value_of(capsys, "pm", path, "--name", "pm_deg") == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("phases, expected", [((-120, -150), 60), ((-150, -120), 30)])
def test_pm_takes_the_first_crossing(capsys, tmp_path, phases, expected):
    frequency = np.array([1e2, 1e3, 1e4, 1e5, 1e6, 1e7])
    magnitude = np.array([10.0, 2.0, 0.5, 2.0, 0.5, 0.1])
    first, second = phases
    phase = np.radians(np.array([0.0, first, first, second, second, second]))
    path = loop_file(tmp_path / "loop.txt", frequency, magnitude * np.exp(1j * phase))
    assert value_of(capsys, "pm", path, "--name", "pm_deg") == pytest.approx(expected, abs=1e-6)


def test_pm_fails_on_a_swapped_sign(capsys, tmp_path):
    frequency = np.logspace(1, 8, 141)
    path = loop_file(tmp_path / "loop.txt", frequency, -two_pole(frequency))
    assert "sign" in fails(capsys, "pm", path, "--name", "pm_deg")


def test_pm_fails_when_gain_starts_below_one(capsys, tmp_path):
    frequency = np.logspace(1, 8, 141)
    path = loop_file(tmp_path / "loop.txt", frequency, two_pole(frequency, gain=0.5))
    fails(capsys, "pm", path, "--name", "pm_deg")


def test_pm_fails_when_gain_never_crosses_one(capsys, tmp_path):
    frequency = np.logspace(1, 4, 61)
    path = loop_file(tmp_path / "loop.txt", frequency, two_pole(frequency))
    fails(capsys, "pm", path, "--name", "pm_deg")


def test_pm_picks_the_named_vector(capsys, tmp_path):
    frequency = np.logspace(1, 8, 141)
    wide, narrow = two_pole(frequency, second=1e6), two_pole(frequency)
    path = write_table(tmp_path / "two.txt", ["frequency", "wide", "wide", "narrow", "narrow"],
                       [frequency, wide.real, wide.imag, narrow.real, narrow.imag])
    fails(capsys, "pm", path, "--name", "pm_deg")
    narrow_margin = value_of(capsys, "pm", path, "--signal", "narrow", "--name", "pm_deg")
    wide_margin = value_of(capsys, "pm", path, "--signal", "wide", "--name", "pm_deg")
    assert narrow_margin == pytest.approx(two_pole_margin(), abs=0.3)
    assert wide_margin == pytest.approx(two_pole_margin(second=1e6), abs=0.3)


def test_pm_fails_on_a_transient_file(capsys):
    fails(capsys, "pm", CASES / "measure_rc_tran.txt", "--name", "pm_deg")


# BAD INPUT

COMMANDS = {
    "settle": ["--signal", "v(out)", "--start", "1u", "--end", "12u"],
    "band": ["--signal", "v(out)", "--start", "1u", "--end", "12u", "--low", "0.99", "--high", "1.01"],
    "pp": ["--signal", "v(out)", "--from", "1u", "--to", "12u"],
    "extreme": ["--signal", "v(out)", "--from", "1u", "--to", "12u", "--mode", "max", "--ref", "0.5u"],
    "delay": ["--out", "v(out)", "--gate", "v(out)", "--ref", "0.5u", "--band", "0.1",
              "--direction", "up", "--slew", "1e-6"],
}


@pytest.mark.parametrize("command", COMMANDS)
def test_reference_file_passes(capsys, command):
    value_of(capsys, command, CASES / "measure_rc_tran.txt", *COMMANDS[command], "--name", "x")


@pytest.mark.parametrize("command", [*COMMANDS, "pm"])
def test_missing_file_fails(capsys, tmp_path, command):
    assert "can't read" in fails(capsys, command, tmp_path / "none.txt", *COMMANDS.get(command, []), "--name", "x")


@pytest.mark.parametrize("command", COMMANDS)
def test_missing_column_fails(capsys, command):
    arguments = [arg.replace("v(out)", "v(nowhere)") for arg in COMMANDS[command]]
    assert "no column" in fails(capsys, command, CASES / "measure_rc_tran.txt", *arguments, "--name", "x")


GARBLED = {
    "empty": "",
    "header only": " time v(out) \n",
    "one row": " time v(out) \n 0.0 1.0 \n",
    "text in a row": " time v(out) \n 0 0.9 \n 1e-6 abc \n 2e-6 0.9 \n",
    "short row": " time v(out) \n 0 0.9 \n 1e-6 \n 2e-6 0.9 \n",
    "long row": " time v(out) \n 0 0.9 \n 1e-6 0.9 0.9 \n 2e-6 0.9 \n",
    "no header": " 0 0.9 \n 1e-6 0.9 \n 2e-6 0.9 \n",
    "nan": " time v(out) \n 0 0.9 \n 1e-6 nan \n 2e-6 0.9 \n",
    "time going back": " time v(out) \n 0 0.9 \n 2e-6 0.9 \n 1e-6 0.9 \n",
    "two scales": " time v(out) time v(out) \n 0 0.9 0 0.9 \n 2e-6 0.9 2e-6 0.9 \n",
}


@pytest.mark.parametrize("case", GARBLED)
@pytest.mark.parametrize("command", COMMANDS)
def test_garbled_file_fails(capsys, tmp_path, command, case):
    path = tmp_path / "garbled.txt"
    path.write_text(GARBLED[case])
    arguments = [arg.replace("12u", "1.5u").replace("0.5u", "0.1u") for arg in COMMANDS[command]]
    fails(capsys, command, path, *arguments, "--name", "x")


def test_binary_file_fails(capsys, tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(bytes(range(256)) * 4)
    fails(capsys, "pp", path, "--signal", "v(out)", "--from", "0", "--to", "1u", "--name", "x")


# COMMAND LINE

def test_spice_suffixes():
    assert measure.spice_number("1u") == pytest.approx(1e-6)
    assert measure.spice_number("2.5n") == pytest.approx(2.5e-9)
    assert measure.spice_number("3m") == pytest.approx(3e-3)
    assert measure.spice_number("3meg") == pytest.approx(3e6)
    assert measure.spice_number("-1e-3") == pytest.approx(-1e-3)
    for text in ("1us", "abc", "", "1..2"):
        with pytest.raises(Exception):
            measure.spice_number(text)


def test_cli_prints_one_line_and_exits_zero():
    result = subprocess.run([sys.executable, str(SCRIPT), "pp", str(CASES / "measure_rc_tran.txt"),
                             "--signal", "v(out)", "--from", "0", "--to", "12u", "--name", "pp_mv"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [result.stdout.strip()]
    assert result.stdout.startswith("pp_mv = ")
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(1000.0, abs=0.1)


def test_cli_exits_nonzero_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "pm", str(tmp_path / "none.txt"), "--name", "pm_deg"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "none.txt" in result.stderr


def test_bad_figure_name_is_refused(capsys):
    with pytest.raises(SystemExit) as exit_info:
        measure.main(["pm", str(CASES / "measure_loop_ac.txt"), "--name", "pm deg"])
    assert exit_info.value.code != 0


# RESPONSE TO A LOAD RAMP

def response_case(tmp_path, start_ns, k, step, cap=1.0, late_wobble=0.0):
    """A current that stays put until start_ns after a 100 ns load ramp begins at 10 ns, then
    moves k times as fast as the load until it meets the load's change, which it then follows,
    never past cap times the step."""
    time = np.linspace(0, 300e-9, 30001)
    size = abs(step)
    load = np.clip((time - 10e-9) / 100e-9, 0, 1) * size
    moved = np.maximum(k * size / 100e-9 * (time - 10e-9 - start_ns * 1e-9), 0)
    moved = np.minimum(np.minimum(moved, load), cap * size)
    current = 1e-4 + np.sign(step) * moved + late_wobble * np.sin(time / 3e-9) * (time > 220e-9)
    if step < 0:
        current = current - step
    sink = 1e-4 + np.sign(step) * load - min(step, 0)
    return write_table(tmp_path / "response.txt", ["time", "ipass", "iload"], [time, current, sink])


def response_args(path, figure, signal="ipass", load="iload"):
    return ["response", path, "--signal", signal, "--load", load, "--ref", "10n", "--edge", "100n",
            "--figure", figure, "--name", f"{figure}_x"]


@pytest.mark.parametrize("step", [19.9e-3, -19.9e-3])
@pytest.mark.parametrize("start, k", [(5.0, 2.0), (8.0, 3.0)])
def test_response_known_answer(capsys, tmp_path, step, start, k):
    path = response_case(tmp_path, start, k, step)
    assert value_of(capsys, *response_args(path, "t0")) == pytest.approx(start, abs=0.02)
    assert value_of(capsys, *response_args(path, "k")) == pytest.approx(k, rel=0.01)


def test_response_ignores_moves_after_the_catch_up(capsys, tmp_path):
    path = response_case(tmp_path, 5.0, 2.0, 19.9e-3, late_wobble=5e-3)
    assert value_of(capsys, *response_args(path, "k")) == pytest.approx(2.0, rel=0.01)


def test_response_fails_when_the_current_moves_the_other_way(capsys, tmp_path):
    time = np.linspace(0, 300e-9, 3001)
    load = 1e-4 + np.clip((time - 10e-9) / 100e-9, 0, 1) * 19.9e-3
    current = 2e-2 - np.clip((time - 15e-9) / 50e-9, 0, 1) * 19.9e-3
    path = write_table(tmp_path / "response.txt", ["time", "ipass", "iload"], [time, current, load])
    fails(capsys, *response_args(path, "t0"))


def test_response_slow_current_catches_up_after_the_ramp(capsys, tmp_path):
    # Starts 5 ns late at 0.9 of the load's slope and meets the flat load at 116.1 ns: the
    # charge lost is 1055.6 ns times the slope, so t0 = 2 * 1055.6 / 116.1 and k = 116.1 / (116.1 - t0).
    path = response_case(tmp_path, 5.0, 0.9, 19.9e-3)
    assert value_of(capsys, *response_args(path, "t0")) == pytest.approx(18.18, rel=0.01)
    assert value_of(capsys, *response_args(path, "k")) == pytest.approx(1.186, rel=0.01)


def test_response_fails_when_the_current_never_catches_up(capsys, tmp_path):
    path = response_case(tmp_path, 8.0, 1.5, 19.9e-3, cap=0.15)
    fails(capsys, *response_args(path, "k"))


def test_response_fails_without_its_signal(capsys, tmp_path):
    path = response_case(tmp_path, 5.0, 2.0, 19.9e-3)
    fails(capsys, *response_args(path, "t0", signal="ipass_missing"))
    fails(capsys, *response_args(path, "t0", load="iload_missing"))


def test_response_refuses_a_load_that_does_not_move(capsys, tmp_path):
    path = response_case(tmp_path, 5.0, 2.0, 19.9e-3)
    fails(capsys, "response", path, "--signal", "ipass", "--load", "iload", "--ref", "150n",
          "--edge", "100n", "--figure", "t0", "--name", "t0_ns")

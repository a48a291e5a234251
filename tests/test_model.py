import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from helpers import load_script, write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

model = load_script("model")
ModelError = model.ModelError
VDD = 1.2
UT = 0.025865


# PASS DEVICE

def pass_table(parameters):
    vsg = np.tile(np.linspace(0.1, 1.1, 201), 3)
    vsd = np.repeat([0.3, 0.45, 0.6], 201)
    return vsg, vsd, model.ekv_current(vsg, vsd, *parameters, UT)


def test_ekv_fit_recovers_its_own_curve():
    known = (2e-3, 0.40, 1.35, 1.2, 0.9)
    fitted, worst = model.fit_ekv(*pass_table(known), UT)
    assert worst < 1e-3
    vsg, vsd, current = pass_table(known)
    again = model.ekv_current(vsg, vsd, *(fitted[key] for key in
                              ("pass_is", "pass_vt", "pass_n", "pass_theta", "pass_lambda")), UT)
    keep = (current > 10e-6) & (current < 40e-3)
    assert np.allclose(again[keep], current[keep], rtol=2e-3)
    assert fitted["pass_vt"] == pytest.approx(0.40, abs=0.01)


def test_ekv_current_grows_with_gate_and_drain():
    low = model.ekv_current(0.4, 0.3, 2e-3, 0.4, 1.35, 1.2, 0.9, UT)
    assert model.ekv_current(0.5, 0.3, 2e-3, 0.4, 1.35, 1.2, 0.9, UT) > 2 * low
    assert model.ekv_current(0.4, 0.6, 2e-3, 0.4, 1.35, 1.2, 0.9, UT) > low
    assert model.ekv_current(0.4, 0.0, 2e-3, 0.4, 1.35, 1.2, 0.9, UT) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("sign", [0, -1])
def test_ekv_fit_refuses_a_flat_or_falling_current(sign):
    vsg, vsd, current = pass_table((2e-3, 0.40, 1.35, 1.2, 0.9))
    with pytest.raises(ModelError):
        model.fit_ekv(vsg, vsd, current[::-1] if sign else np.full_like(vsg, 1e-3), UT)


def test_ekv_fit_refuses_too_few_points():
    vsg = np.linspace(0.1, 0.2, 50)
    with pytest.raises(ModelError):
        model.fit_ekv(vsg, np.full_like(vsg, 0.3), np.full_like(vsg, 1e-9), UT)


# STAGE 1

def test_tanh_fit_known_answer():
    x = np.linspace(-0.15, 0.15, 301)
    middle, swing, offset, scale, error = model.fit_tanh(x, 0.7 + 0.4 * np.tanh((x - 0.004) / 0.02))
    assert (middle, swing) == (pytest.approx(0.7, abs=2e-3), pytest.approx(0.4, rel=0.02))
    assert offset == pytest.approx(0.004, abs=1.5e-3)
    assert scale == pytest.approx(0.02, rel=0.05)
    assert error < 5e-3


def test_tanh_fit_refuses_a_falling_stage():
    x = np.linspace(-0.15, 0.15, 301)
    with pytest.raises(ModelError):
        model.fit_tanh(x, 0.7 - 0.4 * np.tanh(x / 0.02))


# STEPS AND EDGES

@pytest.mark.parametrize("rising", [True, False])
def test_logistic_edge_known_answer(rising):
    x = np.linspace(0.8, 1.0, 2001)
    sign = 1 if rising else -1
    current = 5e-6 / (1 + np.exp(-sign * (x - 0.87) / 0.004))
    middle, width = model.logistic_edge(x, current, 5e-6, rising)
    assert middle == pytest.approx(0.87, abs=2e-4)
    assert width == pytest.approx(0.004, rel=0.02)


def test_logistic_edge_reads_the_sweep_in_either_order():
    x = np.linspace(0.8, 1.0, 2001)
    current = 5e-6 / (1 + np.exp((x - 0.87) / 0.004))
    assert model.logistic_edge(x[::-1], current[::-1], 5e-6, False)[0] == pytest.approx(0.87, abs=2e-4)


def test_logistic_edge_fails_when_the_step_is_outside_the_sweep():
    x = np.linspace(0.8, 1.0, 201)
    with pytest.raises(ModelError):
        model.logistic_edge(x, np.full_like(x, 1e-9), 5e-6, True)


def test_level_at_interpolates_and_refuses_an_outside_level():
    current = np.array([1e-6, 1e-5, 1e-4])
    assert model.level_at(current, 5.5e-5, np.array([0.1, 0.2, 0.3]), "gate") == pytest.approx(0.25)
    with pytest.raises(ModelError):
        model.level_at(current, 1e-3, np.array([0.1, 0.2, 0.3]), "gate")


# LAG

def test_lag_of_a_ramp_crosses_one_time_constant_late():
    time = np.linspace(0, 200e-9, 2001)
    ramp = 0.9 - 1e7 * time
    tau = 5e-9
    crossing = model.lag_crossing(time, ramp, tau, 0.5, -1)
    # A lagged ramp trails by tau(1 - exp(-t/tau)), 40 ns in.
    direct = 40e-9
    assert crossing == pytest.approx(direct + tau * (1 - math.exp(-crossing / tau)), rel=1e-3)


@pytest.mark.parametrize("tau", [2e-9, 8e-9])
def test_fit_lag_recovers_the_time_constant(tau):
    time = np.linspace(0, 100e-9, 4001)
    parabola = 0.9 - 2e15 * time ** 2
    crossing = model.lag_crossing(time, parabola, tau, 0.85, -1)
    assert model.fit_lag(time, parabola, 0.85, -1, crossing) == pytest.approx(tau, rel=0.01)


def test_fit_lag_refuses_a_response_before_the_input():
    time = np.linspace(0, 100e-9, 1001)
    parabola = 0.9 - 2e15 * time ** 2
    with pytest.raises(ModelError):
        model.fit_lag(time, parabola, 0.85, -1, 1e-9)


def test_settle_tau_known_answer():
    time = np.linspace(0, 1e-6, 10001)
    values = np.where(time < 0.2e-6, 1.0, 3.0 - 2.0 * np.exp(-(time - 0.2e-6) / 50e-9))
    assert model.settle_tau(time, values, 0.2e-6, 1e-6) == pytest.approx(50e-9, rel=0.01)


def test_settle_tau_refuses_a_still_node():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ModelError):
        model.settle_tau(time, np.ones_like(time), 0.2e-6, 1e-6)


def test_knee_known_answer():
    knee = 0.2
    ratio = (1 - math.exp(-0.5 / knee)) / (1 - math.exp(-0.9 / knee))
    assert model.knee(0.9, 0.5, ratio) == pytest.approx(knee, rel=1e-3)


# TRANSISTOR RUN

def bits(code):
    return [np.full(3, 0.0 if (code >> (5 - i)) & 1 else VDD) for i in range(6)]


@pytest.mark.parametrize("code", [0b010010, 0b101101])
def test_calibrated_code_from_active_low_bits(code):
    time = np.array([0, 9.9e-6, 10e-6])
    assert model.calibrated_code(time, bits(code), np.full(3, VDD), VDD) == code


def test_calibrated_code_refuses_ready_low_or_a_bit_in_between():
    time = np.array([0, 9.9e-6, 10e-6])
    with pytest.raises(ModelError):
        model.calibrated_code(time, bits(18), np.zeros(3), VDD)
    middle = bits(18)
    middle[2] = np.full(3, 0.6)
    with pytest.raises(ModelError):
        model.calibrated_code(time, middle, np.full(3, VDD), VDD)


def test_undershoot_is_the_dip_after_the_edge():
    time = np.linspace(9e-6, 11e-6, 2001)
    vout = 0.9 - 0.33 * np.exp(-((time - 10.016e-6) / 5e-9) ** 2) + 0.05 * (time < 9.5e-6)
    assert model.undershoot(time, vout, 10e-6) == pytest.approx(0.33, rel=1e-3)


def test_undershoot_refuses_an_edge_outside_the_run():
    time = np.linspace(9e-6, 11e-6, 201)
    with pytest.raises(ModelError):
        model.undershoot(time, np.full_like(time, 0.9), 12e-6)


# BLOCK RUN

def test_capacitance_of_a_known_block(tmp_path):
    """An .ac run of a 2.2 pF capacitor read as the bench reads its blocks."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    deck = tmp_path / "cap.sp"
    deck.write_text("\n".join(["known capacitor", "vsrc a 0 dc 0.9 ac 1", "c1 a 0 2.2p", ".control",
                               "set wr_singlescale", "set wr_vecnames", model.AC_SWEEP,
                               "wrdata cap_ac.txt i(vsrc)", ".endc", ".end", ""]))
    model.run_ngspice(deck, deck.read_text(), dict(os.environ))
    current = model.complex_value(tmp_path / "cap_ac.txt", "i(vsrc)")
    assert -current.imag / (2 * math.pi * model.AC_FREQUENCY) == pytest.approx(2.2e-12, rel=1e-3)


def test_a_failed_run_is_refused(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    deck = tmp_path / "broken.sp"
    with pytest.raises(ModelError):
        model.run_ngspice(deck, "broken block\nxa a 0 nosuchcell\n.op\n.end\n", dict(os.environ))


def test_a_missing_or_garbled_table_is_refused(tmp_path):
    with pytest.raises(ModelError):
        model.complex_value(tmp_path / "none.txt", "i(vsrc)")
    path = write_table(tmp_path / "ac.txt", ["frequency", "i(vsrc)", "i(vsrc)"],
                       [np.array([2e6, 3e6]), np.zeros(2), np.ones(2)])
    with pytest.raises(ModelError):
        model.complex_value(path, "i(vsrc)")
    path = write_table(tmp_path / "dc.txt", ["v-sweep", "i(vpg)"], [np.arange(3.0), np.zeros(3)])
    with pytest.raises(ModelError):
        model.columns(path, "v-sweep", ["v(xringamp.v1)"])


def test_the_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "is not set" in capsys.readouterr().err


def test_card_lists_every_parameter():
    line = model.card({"cout": 5e-11, "pass_vt": 0.41})
    assert line == ".model ldo_fit ldo_model cout=5e-11 pass_vt=0.41"


def test_settle_tau_stops_at_its_end():
    """A return to the start after END must not count as the final value."""
    time = np.linspace(0, 2e-6, 20001)
    values = np.where(time < 0.2e-6, 1.0, 3.0 - 2.0 * np.exp(-(time - 0.2e-6) / 50e-9))
    values = np.where(time > 1e-6, 1.0, values)
    assert model.settle_tau(time, values, 0.2e-6, 1e-6) == pytest.approx(50e-9, rel=0.01)


# FADE

def test_fade_fit_known_answer():
    sense = np.geomspace(0.3e-6, 70e-6, 200)
    boost = 0.5e-6 + 45e-6 / (1 + (sense / 6e-6) ** 2.5)
    floor, full, fade_current, power = model.fit_fade(sense, boost)
    assert floor == pytest.approx(0.5e-6, rel=0.1)
    assert full == pytest.approx(45e-6, rel=0.05)
    assert fade_current == pytest.approx(6e-6, rel=0.05)
    assert power == pytest.approx(2.5, abs=0.1)


def test_fade_fit_refuses_a_boost_that_does_not_fade():
    sense = np.geomspace(0.3e-6, 70e-6, 200)
    with pytest.raises(ModelError):
        model.fit_fade(sense, np.full_like(sense, 45e-6))
    with pytest.raises(ModelError):
        model.fit_fade(sense, -np.full_like(sense, 45e-6))

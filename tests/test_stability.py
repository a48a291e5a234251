import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from helpers import load_script, write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

stability = load_script("stability")
StabilityError = stability.StabilityError
VDD = 1.2


# HELPERS

def bit_levels(code):
    """B5N..B0N in volts for a code, active low."""
    return {net: 0.0 if (code >> (5 - i)) & 1 else VDD for i, net in enumerate(stability.CODE_NETS)}


def second_order(time, zeta, omega):
    """Unit step response of wn^2/(s^2 + 2 zeta wn s + wn^2), zero before t = 0."""
    t = np.clip(time, 0, None)
    if zeta >= 1:
        return 1 - np.exp(-omega * t) * (1 + omega * t)
    damped = omega * math.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))


def step_file(path, timing, zeta_up, zeta_down, gain=0.95, omega=2 * math.pi * 1e6):
    time = np.arange(0, timing["end"], timing["max_step"] / 2)
    time = np.append(time, timing["end"])
    size = gain * stability.STEP
    vout = 0.9 + size * (second_order(time - timing["up"], zeta_up, omega)
                         - second_order(time - timing["down"], zeta_down, omega))
    return write_table(path, ["time", "v(vout)"], [time, vout])


def overshoot_of(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


# CODE

@pytest.mark.parametrize("code", [0b010110, 0b101001])
def test_code_from_active_low_bits(code):
    assert stability.read_code(bit_levels(code), VDD) == code


def test_code_reads_bits_msb_first():
    assert stability.read_code(bit_levels(0b100000), VDD) == 32
    assert stability.read_code(bit_levels(0b000001), VDD) == 1


@pytest.mark.parametrize("volts", [0.6, float("nan")])
def test_code_fails_on_a_garbled_bit(volts):
    levels = bit_levels(0b010110)
    levels["b3n"] = volts
    with pytest.raises(StabilityError, match="b3n"):
        stability.read_code(levels, VDD)


def test_code_fails_on_a_missing_bit():
    levels = bit_levels(0b010110)
    del levels["b0n"]
    with pytest.raises(StabilityError, match="b0n"):
        stability.read_code(levels, VDD)


# START-UP STATE

@pytest.fixture(scope="module")
def state_raw(tmp_path_factory):
    """The raw file that ngspice writes for tests/cases/stability_state.sp."""
    folder = tmp_path_factory.mktemp("state")
    shutil.copy(CASES / "stability_state.sp", folder)
    result = subprocess.run(["ngspice", "-b", "stability_state.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "stability_state.raw"


def test_state_from_an_ngspice_raw_file(state_raw):
    code, state = stability.calibrated_state(state_raw, VDD)
    assert code == 0b010110
    assert state["xdut.xcore.pg"][-1] == pytest.approx(0.6, abs=1e-6)
    lines = stability.start_nodesets(state)
    assert ".nodeset v(xcore.pg)=0.6" in lines
    assert ".nodeset v(xcore.nb)=0.3" in lines
    assert ".nodeset v(vout)=0.9" in lines and ".nodeset v(fb)=0.9" in lines
    assert not [line for line in lines if "b5n" in line or "eni" in line]


def test_nodesets_leave_device_nodes_out():
    state = {"xdut.xcore.pg": np.array([0.5]), "xdut.xcore.n.xm1#gp": np.array([0.1]),
             "vout": np.array([0.9]), "vref": np.array([0.9])}
    lines = stability.start_nodesets(state)
    assert ".nodeset v(xcore.pg)=0.5" in lines
    assert not [line for line in lines if "#" in line]


def test_state_fails_on_a_control_level_unlike_the_ties(tmp_path, state_raw):
    text = state_raw.read_text()
    text = text.replace("v(xdut.caln)", "swap").replace("v(xdut.cal)", "v(xdut.caln)").replace("swap", "v(xdut.cal)")
    (tmp_path / "state.raw").write_text(text)
    with pytest.raises(StabilityError, match="cal is 1 after READY"):
        stability.calibrated_state(tmp_path / "state.raw", VDD)


def test_state_fails_without_a_bit(tmp_path, state_raw):
    text = state_raw.read_text().replace("v(xdut.b2n)", "v(xdut.b2)")
    (tmp_path / "state.raw").write_text(text)
    with pytest.raises(StabilityError, match="xdut.b2n"):
        stability.calibrated_state(tmp_path / "state.raw", VDD)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("1.200000000000000e+00", "1.2x", 1),
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("No. Points: 51", "No. Points: 52"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: "",
])
def test_raw_file_garbled_fails(tmp_path, state_raw, edit):
    (tmp_path / "state.raw").write_text(edit(state_raw.read_text()))
    with pytest.raises(StabilityError):
        stability.calibrated_state(tmp_path / "state.raw", VDD)


def test_raw_file_missing_fails(tmp_path):
    with pytest.raises(StabilityError, match="can't read"):
        stability.read_raw(tmp_path / "absent.raw")


def test_operating_point_away_from_the_start_up_fails():
    state = {"vout": np.array([0.89, 0.91]), "xdut.xcore.nb": np.array([0.3]), "xdut.xcore.pg": np.array([0.6])}
    near = {"vout": np.array([0.92]), "xcore.nb": np.array([0.3]), "xcore.pg": np.array([0.6])}
    stability.check_solution(near, state)
    far = dict(near, **{"xcore.nb": np.array([0.0])})
    with pytest.raises(StabilityError, match="xcore.nb"):
        stability.check_solution(far, state)


# LOGS

def test_transient_fallback_is_found():
    text = (CASES / "stability_fallback.log").read_text()
    fallback = ["Note: Transient op started", "Note: Transient op finished successfully"]
    assert stability.fallback_lines(text) == fallback * 2
    assert stability.stepping_lines(text)


def test_failed_transient_fallback_is_found():
    text = (CASES / "stability_optran_failed.log").read_text()
    assert stability.fallback_lines(text)
    assert [line for line in text.splitlines() if stability.FAILURE.search(line)]


def test_stepping_is_found_but_is_no_fallback():
    text = (CASES / "stability_stepping.log").read_text()
    assert "Warning: Dynamic gmin stepping failed" in stability.stepping_lines(text)
    assert "Note: Source stepping completed" in stability.stepping_lines(text)
    assert stability.fallback_lines(text) == []


def test_direct_operating_point_passes():
    text = (CASES / "stability_direct.log").read_text()
    assert stability.stepping_lines(text) == []
    assert not [line for line in text.splitlines() if stability.FAILURE.search(line)]
    assert stability.op_vout(text) == pytest.approx(0.89440242579)
    stability.check_direct(text, {"vout": np.array([0.8944])})


def test_loop_deck_with_stepping_fails():
    text = (CASES / "stability_stepping.log").read_text() + "v(vout) = 8.9792e-01\n"
    with pytest.raises(StabilityError, match="gmin stepping"):
        stability.check_direct(text, {"vout": np.array([0.89792])})


# NETLIST

def test_open_core_brings_the_sense_input_out():
    text = (CASES / "stability_core.sp").read_text()
    core, ports = stability.open_core(text, stability.subckt_ports(text, "ringamp"))
    assert ports == ["VDD", "VSS", "ENI", "VREF", "VOUT", "B0N"]
    lines = core.splitlines()
    assert lines[0] == ".subckt ldo_core_open VDD VSS ENI VREF VOUT B0N FB"
    assert "xringamp VDD VSS ENI VREF FB pg nb pb vdz ringamp" in lines
    assert "xstrap_d vout_pass VOUT Rparasitic r=0.5" in lines
    assert lines[-1] == ".ends ldo_core_open"


def test_open_core_of_the_regulator():
    ringamp = stability.subckt_ports((ROOT / "cells" / "ringamp.sp").read_text(), "ringamp")
    core, ports = stability.open_core((ROOT / "cells" / "ldo.sp").read_text(), ringamp)
    assert "VOUT" in ports
    assert len([line for line in core.splitlines() if line.endswith(" ringamp") and " FB " in line]) == 1


@pytest.mark.parametrize("old, new", [
    ("vdz dzdac", "vdz ringamp"),
    ("+ ringamp", "+ ringamp2"),
    ("VREF VOUT\n+ pg", "VOUT VREF\n+ pg"),
])
def test_open_core_fails_without_a_plain_ringamp(old, new):
    text = (CASES / "stability_core.sp").read_text()
    assert old in text
    edited = text.replace(old, new)
    with pytest.raises(StabilityError):
        stability.open_core(edited, stability.subckt_ports(text, "ringamp"))


# LOOP GAIN

def test_crossover_of_a_single_pole_loop(tmp_path):
    frequency = np.logspace(2, 9, 141)
    gain, pole = 1000.0, 1e3
    loop = gain / (1 + 1j * frequency / pole)
    path = write_table(tmp_path / "loop.txt", ["frequency", "loop", "loop"], [frequency, loop.real, loop.imag])
    margin, fc = stability.loop_figures(path)
    expected = pole * math.sqrt(gain ** 2 - 1)
    assert fc == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / pole)), abs=0.05)


def test_loop_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(StabilityError):
        stability.loop_figures(tmp_path / "absent.txt")
    (tmp_path / "loop.txt").write_text(" frequency loop loop\n 1e2 1.0 x\n 1e3 0.5 0.1\n")
    with pytest.raises(StabilityError):
        stability.loop_figures(tmp_path / "loop.txt")


# SECOND-ORDER LOOP

def test_margin_of_damping_known_values():
    assert stability.margin_of_damping(0.5) == pytest.approx(51.83, abs=0.01)
    assert stability.margin_of_damping(1.0) == pytest.approx(stability.CRITICAL_PM, abs=1e-3)


@pytest.mark.parametrize("zeta", [0.05, 0.3, 0.5, 0.9])
def test_damping_inverts_margin(zeta):
    assert stability.second_order_damping(stability.margin_of_damping(zeta)) == pytest.approx(zeta, abs=1e-6)


def test_margin_from_overshoot():
    assert stability.second_order_pm(overshoot_of(0.5)) == pytest.approx(51.83, abs=0.01)
    assert stability.second_order_pm(0) == stability.CRITICAL_PM
    assert stability.second_order_pm(1.2) == 0
    with pytest.raises(StabilityError):
        stability.second_order_pm(float("nan"))


def test_hold_follows_the_margin():
    unit = 1 / (2 * math.pi * 1e6)
    wide = stability.step_timing(1e6, 71)
    assert (wide["down"] - wide["up"]) / unit == pytest.approx(stability.STEP_HOLD, rel=1e-6)
    narrow = stability.step_timing(1e6, stability.margin_of_damping(0.05))
    assert (narrow["down"] - narrow["up"]) / unit == pytest.approx(stability.HOLD_DECAYS / 0.05, rel=1e-6)
    none = stability.step_timing(1e6, -3)
    assert (none["end"] - none["down"]) / unit == pytest.approx(stability.MAX_HOLD, rel=1e-6)


# SMALL STEP

@pytest.mark.parametrize("zetas", [(0.5, 0.7), (0.7, 0.5)])
def test_step_takes_the_worse_edge(tmp_path, zetas):
    timing = stability.step_timing(1e6, stability.margin_of_damping(0.5))
    path = step_file(tmp_path / "step.txt", timing, *zetas)
    overshoot, ringdowns, margin = stability.step_figures(path, timing)
    assert overshoot == pytest.approx(100 * overshoot_of(0.5), abs=0.1)
    assert ringdowns == 2
    assert margin == pytest.approx(51.83, abs=0.3)


def test_step_ringdowns_of_a_lightly_damped_loop(tmp_path):
    timing = stability.step_timing(1e6, stability.margin_of_damping(0.3))
    path = step_file(tmp_path / "step.txt", timing, 0.3, 0.3)
    overshoot, ringdowns, margin = stability.step_figures(path, timing)
    # Peaks of 37.2, 13.8, 5.1 and 1.9 % of the step, the last inside the 2 % band.
    assert overshoot == pytest.approx(100 * overshoot_of(0.3), abs=0.2)
    assert ringdowns == 3
    assert margin == pytest.approx(stability.margin_of_damping(0.3), abs=0.5)


def test_step_without_overshoot(tmp_path):
    timing = stability.step_timing(1e6, 80)
    path = step_file(tmp_path / "step.txt", timing, 1.0, 1.0)
    overshoot, ringdowns, margin = stability.step_figures(path, timing)
    assert overshoot < 0.01
    assert ringdowns == 0
    assert margin == stability.CRITICAL_PM


def test_step_that_goes_the_wrong_way_fails(tmp_path):
    timing = stability.step_timing(1e6, 60)
    path = step_file(tmp_path / "step.txt", timing, 0.7, 0.7, gain=-0.95)
    with pytest.raises(StabilityError, match="does not follow"):
        stability.step_figures(path, timing)


def test_step_still_ringing_fails(tmp_path):
    timing = stability.step_timing(1e6, 60)
    path = step_file(tmp_path / "step.txt", timing, 0.02, 0.02)
    with pytest.raises(StabilityError, match="still ringing"):
        stability.step_figures(path, timing)


def test_step_file_missing_or_garbled_fails(tmp_path):
    timing = stability.step_timing(1e6, 60)
    with pytest.raises(StabilityError):
        stability.step_figures(tmp_path / "absent.txt", timing)
    path = Path(step_file(tmp_path / "step.txt", timing, 0.7, 0.7))
    lines = path.read_text().splitlines()
    lines[100] = " 1.0e-07 nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StabilityError):
        stability.step_figures(path, timing)
    path.write_text(path.read_text().replace("v(vout)", "v(out)"))
    with pytest.raises(StabilityError):
        stability.step_figures(path, timing)


# BENCH

def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_ILOAD", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert stability.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err

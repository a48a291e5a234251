#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import devnames  # noqa: E402
import measure  # noqa: E402
import stability  # noqa: E402
from measure import MeasureError  # noqa: E402

VREF = 0.9
ILIGHT = 100e-6
IHEAVY = 20e-3
IMIDDLE = 1e-3              # sense ratio taken here, where the sense diode does not yet squeeze the copy's VSD
EDGE = 100e-9
STEP_AT = 10e-6             # light-to-heavy edge of the transistor run, as in load_step
STEP_END = 10.6e-6
CODE_AT = 9.9e-6
CODE_NETS = stability.CODE_NETS
PROBED = ("xm1t", "xmsense", "xmfloor")                  # tail, sense copy, sense floor
RUN_MINUTES = 20

# BLOCK STIMULI
# The load edge lowers VOUT by (dI/dt)/(2 Cout) per ns squared while the pass current stands
# still, so the comparators are timed on that parabola, from the edge's own slope.
LOAD_SLOPE = (IHEAVY - ILIGHT) / EDGE
PARABOLA_DEPTH = 0.35       # V of VOUT travel
PARABOLA_POINTS = 40
AC_FREQUENCY = 1e6
# The rate capacitor is read where stage 1 and the near-target drive no longer answer VOUT.
RATE_FREQUENCY = 1e8
AC_SWEEP = "ac lin 3 1meg 3meg"
PASS_VOUT = (0.9, 0.75, 0.6)
FIT_CURRENT = (10e-6, 40e-3)   # pass current range that the EKV fit weighs
PLATEAU_GUARD = 5e-3       # V of VOUT kept clear of each boost trip
STAGE1_SPAN = 0.15          # V of VOUT either side of VREF for the tanh fit
FADE_HOLD = 300e-9
FADE_STEP = 0.5e-9          # s, largest time step of the fade run, whose lags are tens of ns
TIMING_START = 50e-9        # s, the parabola leaves VREF
TIMING_BACK = 120e-9        # s, and returns
TIMING_END = 200e-9

FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|unable to open|no such vector|undefined parameter|is not a valid|"
                     r"too (few|many) parameters|transient op\b")


class ModelError(Exception):
    pass


# RUNS

def run_ngspice(deck, text, environment, minutes=RUN_MINUTES):
    """Writes a deck and runs it in its folder. Unlike the stability bench's loop decks, every
    deck here must reach its operating point without the transient fallback."""
    deck.write_text(text)
    try:
        return stability.run_ngspice(deck, deck.parent, environment, minutes, FAILURE)
    except stability.StabilityError as error:
        raise ModelError(str(error))


def columns(path, scale, wanted):
    """Named real columns of a wrdata table, with the scale first."""
    try:
        names, data = measure.read_table(path, scale)
        found = [data[:, 0]] + [measure.real_column(path, names, data, name) for name in wanted]
    except MeasureError as error:
        raise ModelError(str(error))
    return found


def complex_value(path, wanted, frequency=AC_FREQUENCY):
    """The complex value at FREQUENCY, the first point of an .ac table."""
    try:
        names, data = measure.read_table(path, "frequency")
        values = measure.complex_column(path, names, data, wanted)
    except MeasureError as error:
        raise ModelError(str(error))
    if not math.isclose(data[0, 0], frequency, rel_tol=1e-6):
        raise ModelError(f"{path}: first point at {data[0, 0]:g} Hz, expected {frequency:g} Hz")
    return complex(values[0])


# DECKS

def preamble(title, header, netlist):
    return [title, *stability.includes(header, netlist), ""]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def step_deck(header, netlist):
    return "\n".join([
        *preamble("model bench: transistors, 100 uA to 20 mA in 100 ns after calibration", header, netlist),
        *stability.regulator_lines(),
        "* LOAD",
        *load_lines(),
        "",
        f".tran 1n {STEP_END:.9g} uic",
        ".control",
        "save v(vout) v(ready) " + " ".join(f"v(xdut.{net})" for net in CODE_NETS),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata step.txt v(vout) v(ready) " + " ".join(f"v(xdut.{net})" for net in CODE_NETS),
        ".endc",
        ".end",
        ""])


def load_lines():
    heavy = IHEAVY - ILIGHT
    return [f"irefl 0 irefl {ILIGHT:.9g}",
            f"irefh 0 irefh {pwl([(0, 0), (STEP_AT, 0), (STEP_AT + EDGE, heavy)])}",
            "xload vout 0 irefl irefh load_sink"]


def code_ties(code):
    ties = ["xten en vdd 0 sg13g2_tiehi"]
    for position, net in enumerate(CODE_NETS):
        bit = (code >> (len(CODE_NETS) - 1 - position)) & 1
        ties.append(f"xt{net} {net} vdd 0 {'sg13g2_tielo' if bit else 'sg13g2_tiehi'}")
    return ties


def amplifier_lines(code):
    """The ring amplifier with its bias and the DAC at CODE, PG held by a source."""
    return ["* SUPPLY, REFERENCE AND CODE",
            "vsupply vdd 0 {vdd}",
            f"vref vref_src 0 {VREF}",
            "xrref vref_src vref 0 r10k",
            *code_ties(code),
            "",
            "* AMPLIFIER",
            "xbias vdd 0 en nb pb bias",
            "xringamp vdd 0 en vref vout pg nb pb vdz ringamp",
            "xdac vdd 0 pb b0n b1n b2n b3n b4n b5n vdz dzdac",
            ""]


def pass_lines():
    """The pass device with its straps, as in ldo_core."""
    return ["* PASS DEVICE",
            "vsupply vdd 0 {vdd}",
            "xstrap_s vdd vdd_pass Rparasitic r=0.5",
            "xstrap_d vout_pass vout Rparasitic r=0.5",
            "xpower vdd_pass vout_pass pg powerstage",
            ""]


def control(lines):
    return [".control", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end", ""]


def pass_dc_deck(header, netlist, vdd):
    lines = []
    for number, vout in enumerate(PASS_VOUT):
        lines += [f"alter vvout dc={vout}", f"dc vpg 0 {vdd:.6g} 2m", f"wrdata pass_dc_{number}.txt i(vsupply)"]
    return "\n".join([*preamble("model bench: pass device, drain current against PG", header, netlist),
                      *pass_lines(), "vpg pg 0 dc 0", "vvout vout 0 dc 0.9", "", *control(lines)])


def pass_ac_deck(header, netlist, pg):
    lines = [AC_SWEEP, "wrdata pass_ac_pg.txt i(vpg) i(vvout)",
             "alter vpg ac=0", "alter vvout ac=1",
             AC_SWEEP, "wrdata pass_ac_vout.txt i(vpg) i(vvout)"]
    return "\n".join([*preamble("model bench: pass device capacitances at the light-load gate level", header,
                                netlist),
                      *pass_lines(), f"vpg pg 0 dc {pg:.9g} ac 1", f"vvout vout 0 dc {VREF} ac 0", "",
                      *control(lines)])


def cout_deck(header, netlist):
    lines = [AC_SWEEP, "wrdata cout_ac.txt i(vout_src)"]
    return "\n".join([*preamble("model bench: output capacitor", header, netlist),
                      f"vout_src vout 0 dc {VREF} ac 1", "xcout vout 0 cout", "", *control(lines)])


def device_currents(names):
    """Drain-current probes of every piece of each probed device, by device."""
    kinds = {"xm1t": "nsg13_lv_nmos", "xmsense": "nsg13_lv_pmos", "xmfloor": "nsg13_lv_pmos"}
    return {device: [f"@n.xringamp.{piece}.{kinds[device]}[ids]" for piece in names[device]] for device in PROBED}


def summed(path, scale, probes):
    """Scale and the sum of the named columns of a wrdata table, by group."""
    flat = [probe for group in probes for probe in group]
    found = columns(path, scale, flat)
    sums, at = [], 1
    for group in probes:
        sums.append(np.sum(found[at:at + len(group)], axis=0))
        at += len(group)
    return found[0], sums


def amplifier_dc_deck(header, netlist, code, pg_light, pg_heavy, names, vdd):
    """VOUT swept at the light and heavy gate levels; PG swept with VOUT at VREF, with the
    pull-down boost on and with the pull-up boost on."""
    currents = " ".join(probe for group in device_currents(names).values() for probe in group)
    sweep = "v(xringamp.v1) v(xringamp.vdamp) i(vpg)"
    lines = [f"save {sweep} {currents}",
             f"alter vpg dc={pg_light:.9g}", "dc vvout 0.5 1.1 0.5m", f"wrdata amp_vout_light.txt {sweep} {currents}",
             f"alter vpg dc={pg_heavy:.9g}", "dc vvout 0.5 1.1 0.5m", f"wrdata amp_vout_heavy.txt {sweep}",
             f"alter vvout dc={VREF}", f"dc vpg {pg_heavy - 0.05:.6g} {min(pg_light + 0.05, vdd):.6g} 1m",
             f"wrdata amp_pg.txt {sweep} {currents}",
             "alter vvout dc=0.6", f"dc vpg {pg_heavy - 0.05:.6g} {min(pg_light + 0.05, vdd):.6g} 1m",
             f"wrdata amp_boost.txt {sweep}",
             "alter vvout dc=1.1", f"dc vpg {pg_heavy - 0.05:.6g} {vdd:.6g} 1m", f"wrdata amp_clamp.txt {sweep}"]
    return "\n".join([*preamble("model bench: ring amplifier, static currents into PG", header, netlist),
                      *amplifier_lines(code), f"vpg pg 0 dc {pg_light:.9g}", f"vvout vout 0 dc {VREF}", "",
                      *control(lines)])


def parabola(start, sign, depth, curvature, at, back):
    """VOUT bending away from START as sign * curvature * t^2 from time AT, held, and from time
    BACK returning to START along the mirrored curve, steepest as it arrives."""
    span = math.sqrt(depth / curvature)
    times = np.linspace(0, span, PARABOLA_POINTS)
    away = [(at + t, start + sign * curvature * t * t) for t in times]
    home = [(back + t, start + sign * (depth - curvature * t * t)) for t in times]
    return [(0, start), *away, *home]


def amplifier_tran_deck(header, netlist, code, level, points, end, name, title, max_step=0.1e-9):
    sweep = "v(vout) v(xringamp.v1) v(xringamp.vdamp) i(vpg)"
    lines = [f"save {sweep}", f"tran {max_step:.9g} {end:.9g} 0 {max_step:.9g}", f"wrdata {name} {sweep}"]
    return "\n".join([*preamble(f"model bench: ring amplifier, {title}", header, netlist), *amplifier_lines(code),
                      f"vpg pg 0 {level}", f"vvout vout 0 {pwl(points)}", "", *control(lines)])


def amplifier_ac_deck(header, netlist, code, pg_light):
    lines = [AC_SWEEP, "wrdata amp_ac.txt i(vpg)", "alter vpg ac=0", "alter vvout ac=1",
             f"ac lin 3 {RATE_FREQUENCY:g} {3 * RATE_FREQUENCY:g}", "wrdata amp_ac_vout.txt i(vpg)"]
    return "\n".join([*preamble("model bench: ring amplifier, capacitance at PG", header, netlist),
                      *amplifier_lines(code), f"vpg pg 0 dc {pg_light:.9g} ac 1", f"vvout vout 0 dc {VREF} ac 0", "",
                      *control(lines)])


def start_line(vdd, pg_light):
    """The model's internal nodes hold their distance from rest, so with VOUT at VREF and PG at
    its light-load level a run with uic starts settled. Its dead zone gives no operating point."""
    return f".ic v(vdd)={vdd:.9g} v(vref_src)={VREF} v(vref)={VREF} v(vout)={VREF} v(pg)={pg_light:.9g}"


def model_deck(header, card, start, load, end, record_from, max_step, table, title):
    """The model at a corner with the bench's load sink, whose references LOAD drives."""
    return "\n".join([
        f"model bench: Verilog-A model, {title}",
        f'.include "{header}"',
        f'.include "{ROOT}/benches/fixture.sp"',
        card,
        "",
        "* SUPPLY AND REFERENCE",
        "vsupply vdd 0 {vdd}",
        f"vref vref_src 0 {VREF}",
        "xrref vref_src vref 0 r10k",
        "",
        "* MODEL",
        "nldo vdd 0 vref vout pg ldo_fit",
        "",
        "* LOAD",
        *load,
        "",
        "* START AT REST",
        start,
        f".tran {max_step:.9g} {end:.9g} {record_from:.9g} {max_step:.9g} uic",
        ".control",
        f"pre_osdi {ROOT}/build/models/ldo.osdi",
        "save v(vout) v(pg)",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} v(vout) v(pg)",
        ".endc",
        ".end",
        ""])


# FITS

def calibrated_code(time, bits, ready, vdd):
    """The code held at CODE_AT, from the active-low bits, MSB first; READY must be high."""
    at = {net: float(np.interp(CODE_AT, time, values)) for net, values in zip(CODE_NETS, bits)}
    try:
        if stability.logic_level("READY", float(np.interp(CODE_AT, time, ready)), vdd) != 1:
            raise ModelError(f"READY is low at {CODE_AT * 1e6:g} us")
        return stability.read_code(at, vdd)
    except stability.StabilityError as error:
        raise ModelError(str(error))


def undershoot(time, vout, edge):
    """VOUT at the edge less its lowest point after it."""
    try:
        before = measure.value_at(time, vout, edge, "edge")
        _, after = measure.window(time, vout, edge, time[-1], ("edge", "end"))
    except MeasureError as error:
        raise ModelError(str(error))
    return before - float(after.min())


def level_at(current, level, values, label):
    """The value at which a monotonic current passes LEVEL, interpolated."""
    order = np.argsort(current)
    current, values = current[order], values[order]
    if not current[0] <= level <= current[-1]:
        raise ModelError(f"{label}: {level:.3g} A lies outside {current[0]:.3g} to {current[-1]:.3g} A")
    return float(np.interp(level, current, values))


def ekv_current(vsg, vsd, is_, vt, n, theta, lam, ut):
    forward = np.logaddexp(0, (vsg - vt) / (2 * n * ut))
    reverse = np.logaddexp(0, (vsg - vt - n * vsd) / (2 * n * ut))
    return is_ * (forward ** 2 - reverse ** 2) * (1 + lam * vsd) / (1 + theta * 2 * n * ut * forward)


def fit_ekv(vsg, vsd, current, ut):
    """Least squares in log current over FIT_CURRENT, by Levenberg-Marquardt from a fixed start."""
    for drain in np.unique(vsd):
        order = np.argsort(vsg[vsd == drain])
        rising = current[vsd == drain][order]
        if not rising[-1] > 100 * max(rising[0], 1e-15):
            raise ModelError(f"the pass current at VSD = {drain:.3g} V does not rise with VSG")
    keep = (current >= FIT_CURRENT[0]) & (current <= FIT_CURRENT[1])
    if keep.sum() < 10:
        raise ModelError(f"only {keep.sum()} pass-device points between {FIT_CURRENT[0]:g} and {FIT_CURRENT[1]:g} A")
    vsg, vsd, target = vsg[keep], vsd[keep], np.log(current[keep])

    def residual(p):
        model = ekv_current(vsg, vsd, math.exp(p[0]), p[1], p[2], p[3] ** 2, p[4] ** 2, ut)
        return np.log(np.maximum(model, 1e-30)) - target

    p = np.array([math.log(1e-2), 0.35, 1.3, 0.5, 0.5])
    damping = 1e-3
    error = residual(p)
    for _ in range(200):
        jacobian = np.empty((error.size, p.size))
        for k in range(p.size):
            shifted = p.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (residual(shifted) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        trial = p - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
        trial_error = residual(trial)
        if trial_error @ trial_error < error @ error:
            shrink = error @ error - trial_error @ trial_error
            p, error, damping = trial, trial_error, damping / 3
            if shrink < 1e-14:
                break
        else:
            damping *= 4
    worst = float(np.abs(error).max())
    if worst > 0.15:
        raise ModelError(f"the EKV fit misses a pass-device current by {100 * (math.exp(worst) - 1):.0f} %")
    return {"pass_is": math.exp(p[0]), "pass_vt": p[1], "pass_n": p[2], "pass_theta": p[3] ** 2,
            "pass_lambda": p[4] ** 2}, worst


def fit_tanh(x, y):
    """y = middle + swing * tanh((x - offset) / scale), by a grid over offset and scale with the
    two linear terms solved at each point."""
    best = None
    for scale in np.geomspace(2e-3, 0.5, 120):
        for offset in np.linspace(-0.05, 0.05, 101):
            basis = np.column_stack([np.ones_like(x), np.tanh((x - offset) / scale)])
            solution, *_ = np.linalg.lstsq(basis, y, rcond=None)
            error = float(np.sum((basis @ solution - y) ** 2))
            if best is None or error < best[0]:
                best = (error, solution[0], solution[1], offset, scale)
    error, middle, swing, offset, scale = best
    if swing <= 0:
        raise ModelError("V1 does not rise with VOUT")
    return middle, swing, offset, scale, math.sqrt(error / x.size)


def logistic_edge(x, current, full, rising):
    """Middle and width of a logistic step of CURRENT from 0 to FULL along X, from its 25 and
    75 % points; RISING says whether it grows with x."""
    order = np.argsort(x)
    x, current = x[order], current[order]
    if not rising:
        x, current = x[::-1], current[::-1]
    share = current / full
    points = []
    for level in (0.25, 0.5, 0.75):
        above = np.nonzero(share >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise ModelError(f"the step never crosses {level:.0%} of {full:.3g} A inside the sweep")
        i = above[0]
        fraction = (level - share[i - 1]) / (share[i] - share[i - 1])
        points.append(x[i - 1] + fraction * (x[i] - x[i - 1]))
    width = abs(points[2] - points[0]) / (2 * math.log(3))
    return points[1], max(width, 1e-5)


def lag_crossing(time, signal, tau, level, sign):
    """First time that a first-order lag of SIGNAL (tau, starting settled) passes LEVEL going
    SIGN. The lag is exact for a signal linear between samples."""
    lagged = np.empty_like(signal)
    lagged[0] = signal[0]
    for i in range(1, time.size):
        h = time[i] - time[i - 1]
        decay = math.exp(-h / tau)
        slope = (signal[i] - signal[i - 1]) / h
        lagged[i] = signal[i] - slope * tau + (lagged[i - 1] - signal[i - 1] + slope * tau) * decay
    passed = np.nonzero(sign * (lagged - level) > 0)[0]
    if passed.size == 0:
        return None
    i = passed[0]
    fraction = (level - lagged[i - 1]) / (lagged[i] - lagged[i - 1])
    return time[i - 1] + fraction * (time[i] - time[i - 1])


def fit_lag(time, signal, level, sign, crossing):
    """Lag time constant that puts the lagged signal across LEVEL at CROSSING."""
    direct = lag_crossing(time, signal, 1e-13, level, sign)
    if direct is None:
        raise ModelError(f"the stimulus never passes {level:.4g} V")
    if crossing < direct:
        raise ModelError(f"the block responds at {crossing * 1e9:.3g} ns, before its input passes "
                         f"{level:.4g} V at {direct * 1e9:.3g} ns")
    low, high = 1e-13, 1e-6
    if lag_crossing(time, signal, high, level, sign) is not None and \
            lag_crossing(time, signal, high, level, sign) < crossing:
        raise ModelError("no lag is long enough")
    for _ in range(60):
        middle = math.sqrt(low * high)
        found = lag_crossing(time, signal, middle, level, sign)
        if found is not None and found < crossing:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def first_time(time, values, level, sign, label):
    passed = np.nonzero(sign * (values - level) >= 0)[0]
    if passed.size == 0 or passed[0] == 0:
        raise ModelError(f"{label} never reaches {level:.3g}")
    i = passed[0]
    fraction = (level - values[i - 1]) / (values[i] - values[i - 1])
    return time[i - 1] + fraction * (time[i] - time[i - 1])


def settle_tau(time, values, start, end):
    """Time constant of an exponential settling from START: the time to 63 % of the change by END."""
    keep = (time >= start) & (time <= end)
    time, values = time[keep], values[keep]
    final = values[-1]
    change = final - values[0]
    if abs(change) < 1e-6:
        raise ModelError("the node does not move")
    return first_time(time, (values - values[0]) / change, 1 - math.exp(-1), 1, "settling") - start


# BENCH

def environment_value(name):
    try:
        return stability.environment_value(name)
    except stability.StabilityError as error:
        raise ModelError(str(error))


def extract(work, header, netlist, environment, vdd, code, ut):
    """Every model parameter from block runs at this corner, and the light-load gate level."""
    netlist_text = Path(netlist).read_text()
    try:
        names = devnames.names((ROOT / "cells" / "ringamp.sp").read_text(), netlist_text, "ringamp", PROBED,
                               whole=False)
    except devnames.DevnamesError as error:
        raise ModelError(f"device names: {error}")
    parameters = {}

    # PASS DEVICE
    run_ngspice(work / "pass_dc.sp", pass_dc_deck(header, netlist, vdd), environment)
    vsg, vsd, current = [], [], []
    for number, vout in enumerate(PASS_VOUT):
        pg, supply = columns(work / f"pass_dc_{number}.txt", "v-sweep", ["i(vsupply)"])
        vsg.append(vdd - pg)
        vsd.append(np.full_like(pg, vdd - vout))
        current.append(-supply)
    vsg, vsd, current = (np.concatenate(part) for part in (vsg, vsd, current))
    fitted, _ = fit_ekv(vsg, vsd, current, ut)
    parameters.update(fitted)
    at_target = vsd == vdd - VREF
    pg_light = vdd - level_at(current[at_target], ILIGHT, vsg[at_target], "light-load gate level")
    pg_heavy = vdd - level_at(current[at_target], IHEAVY, vsg[at_target], "heavy-load gate level")
    pg_middle = vdd - level_at(current[at_target], IMIDDLE, vsg[at_target], "middle-load gate level")

    run_ngspice(work / "pass_ac.sp", pass_ac_deck(header, netlist, pg_light), environment)
    omega = 2 * math.pi * AC_FREQUENCY
    gate = complex_value(work / "pass_ac_pg.txt", "i(vpg)")
    coupled = complex_value(work / "pass_ac_vout.txt", "i(vpg)")
    drain = complex_value(work / "pass_ac_vout.txt", "i(vvout)")
    pass_gate = -gate.imag / omega
    parameters["pass_cgd"] = coupled.imag / omega
    parameters["pass_cdb"] = -drain.imag / omega - parameters["pass_cgd"]

    run_ngspice(work / "cout.sp", cout_deck(header, netlist), environment)
    parameters["cout"] = -complex_value(work / "cout_ac.txt", "i(vout_src)").imag / omega

    # AMPLIFIER, STATIC
    run_ngspice(work / "amp_dc.sp", amplifier_dc_deck(header, netlist, code, pg_light, pg_heavy, names, vdd),
                environment)
    probes = device_currents(names)
    vout, v1, pull_light = columns(work / "amp_vout_light.txt", "v-sweep", ["v(xringamp.v1)", "i(vpg)"])
    _, (tail,) = summed(work / "amp_vout_light.txt", "v-sweep", [probes["xm1t"]])
    pull_light = -pull_light
    near = np.abs(vout - VREF) <= STAGE1_SPAN
    middle, swing, offset, scale, _ = fit_tanh(vout[near] - VREF, v1[near])
    rest = np.argmin(np.abs(vout - VREF))
    parameters["itail"] = abs(float(tail[rest]))
    parameters["vs1"] = scale
    parameters["vos1"] = offset
    parameters["r1"] = swing / parameters["itail"]

    def v1_relative(at):
        return swing * math.tanh((at - VREF - offset) / scale)

    _, _, pull_heavy = columns(work / "amp_vout_heavy.txt", "v-sweep", ["v(xringamp.v1)", "i(vpg)"])
    pull_heavy = -pull_heavy

    # Boosts: the full current at the ends of the sweep, the trip at its half.
    low, high = vout <= 0.6, vout >= 1.05
    down_full = float(np.median(pull_light[low]))
    up_full = float(-np.median(pull_heavy[high]))
    if down_full <= 1e-6 or up_full <= 1e-6:
        raise ModelError(f"boost currents of {down_full:.3g} and {up_full:.3g} A: a boost does not act")
    trip, width = logistic_edge(vout, pull_light, down_full, rising=False)
    parameters["boost_down_trip"], parameters["boost_down_width"] = trip, width
    trip_up, width_up = logistic_edge(vout, -pull_heavy, up_full, rising=True)
    parameters["boost_up_trip"], parameters["boost_up_width"] = trip_up, width_up

    # Near-target drive between the boost trips: its plateau and the edge at half of it. The
    # boost's tail still lifts the first millivolts past its trip, so the plateau is the upper
    # quartile of the span rather than its peak.
    levels = {}
    for label, pull in (("light", pull_light), ("heavy", pull_heavy)):
        inside = (vout > trip + PLATEAU_GUARD) & (vout < VREF)
        inside_up = (vout < trip_up - PLATEAU_GUARD) & (vout > VREF)
        if inside.sum() < 10 or inside_up.sum() < 10:
            raise ModelError("the boost trips leave no room for the near-target drive around VREF")
        levels[label] = (float(np.percentile(pull[inside], 75)), float(np.percentile(-pull[inside_up], 75)))
    down_light, up_light = levels["light"]
    down_heavy, up_heavy = levels["heavy"]
    inside = (vout > trip + PLATEAU_GUARD) & (vout < VREF + 0.02)
    edge_down, edge_width = logistic_edge(vout[inside], pull_light[inside], down_light, rising=False)
    inside_up = (vout < trip_up - PLATEAU_GUARD) & (vout > VREF - 0.02)
    edge_up, _ = logistic_edge(vout[inside_up], -pull_heavy[inside_up], up_heavy, rising=True)
    parameters["edge_down"] = v1_relative(edge_down)
    parameters["edge_up"] = v1_relative(edge_up)
    parameters["edge_width"] = abs(v1_relative(edge_down + edge_width) - parameters["edge_down"])

    # Load sense against the gate level, with VOUT at VREF.
    pg_sweep, vdamp = columns(work / "amp_pg.txt", "v-sweep", ["v(xringamp.vdamp)"])
    _, (sense, floor) = summed(work / "amp_pg.txt", "v-sweep", [probes["xmsense"], probes["xmfloor"]])
    sense, floor = np.abs(sense), np.abs(floor)
    pass_at = ekv_current(vdd - pg_sweep, vdd - VREF, *(parameters[key] for key in
                          ("pass_is", "pass_vt", "pass_n", "pass_theta", "pass_lambda")), ut)
    heavy_point = np.argmin(np.abs(pg_sweep - pg_heavy))
    light_point = np.argmin(np.abs(pg_sweep - pg_light))
    middle_point = np.argmin(np.abs(pg_sweep - pg_middle))
    parameters["sense_ratio"] = float(pass_at[middle_point] / sense[middle_point])
    parameters["sense_floor"] = float(floor[light_point])
    diode = sense + floor
    slope, _ = np.polyfit(np.log(diode), vdamp, 1)
    parameters["sense_slope"] = float(slope)
    sense_light = float(diode[light_point])
    sense_heavy = float(diode[heavy_point])

    # Near-target limits: 1/I = ratio/Isense + 1/cap through the light and heavy points.
    for key, light, heavy in (("down", down_light, down_heavy), ("up", up_light, up_heavy)):
        matrix = np.array([[1 / sense_light, 1], [1 / sense_heavy, 1]])
        ratio, inverse_cap = np.linalg.solve(matrix, [1 / light, 1 / heavy])
        if ratio <= 0 or inverse_cap <= 0:
            raise ModelError(f"near-target {key} limit of {light:.3g} A at light load and {heavy:.3g} A at heavy "
                             "load does not follow the sense current to a cap")
        parameters[f"{key}_ratio"] = float(ratio)
        parameters[f"{key}_cap"] = float(1 / inverse_cap)

    # PG clamp: the pull-up boost against the gate level.
    pg_clamp, _, push = columns(work / "amp_clamp.txt", "v-sweep", ["v(xringamp.v1)", "i(vpg)"])
    full = float(np.max(push))
    clamp_pg, clamp_width = logistic_edge(pg_clamp, push, full, rising=False)
    parameters["clamp_vsg"] = vdd - clamp_pg
    parameters["clamp_width"] = clamp_width

    # AMPLIFIER, CAPACITANCE AT PG
    run_ngspice(work / "amp_ac.sp", amplifier_ac_deck(header, netlist, code, pg_light), environment)
    amplifier_gate = -complex_value(work / "amp_ac.txt", "i(vpg)").imag / omega
    parameters["rate_cap"] = (complex_value(work / "amp_ac_vout.txt", "i(vpg)", RATE_FREQUENCY).imag
                              / (2 * math.pi * RATE_FREQUENCY))
    if parameters["rate_cap"] < 0:
        raise ModelError(f"the core couples VOUT onto PG with {parameters['rate_cap']:.3g} F")
    parameters["pass_cgs"] = pass_gate + amplifier_gate - parameters["pass_cgd"] - parameters["rate_cap"]

    # AMPLIFIER, TIMING
    # Each boost is timed as it fires on the parabola of a load edge and as it lets go when
    # VOUT comes back as fast.
    curvature = LOAD_SLOPE / (2 * parameters["cout"])
    for key, sign, depth, level, full, trip_level in (
            ("down", -1, PARABOLA_DEPTH, f"dc {pg_light:.9g}", down_full, trip),
            ("up", 1, PARABOLA_DEPTH / 2, f"dc {pg_heavy:.9g}", up_full, trip_up)):
        points = parabola(VREF, sign, depth, curvature, TIMING_START, TIMING_BACK)
        table = f"amp_{key}.txt"
        run_ngspice(work / f"amp_{key}.sp", amplifier_tran_deck(header, netlist, code, level, points, TIMING_END,
                                                                 table, f"{key} boost timing"), environment)
        time, vout_t, v1_t, _, current = columns(work / table, "time",
                                                 ["v(vout)", "v(xringamp.v1)", "v(xringamp.vdamp)", "i(vpg)"])
        # The rate capacitor's own current is the model's rate_cap, not the boost's.
        current = current - parameters["rate_cap"] * np.gradient(vout_t, time)
        boost = sign * (current - current[0])
        crossing = first_time(time, boost, full / 2, 1, f"the {key} boost current")
        parameters[f"boost_{key}_delay"] = fit_lag(time, vout_t, trip_level, sign, crossing)
        back = time >= TIMING_BACK
        release = first_time(time[back], boost[back], full / 2, -1, f"the {key} boost current") - TIMING_BACK
        parameters[f"boost_{key}_release"] = fit_lag(time[back] - TIMING_BACK, vout_t[back], trip_level, -sign,
                                                     release)
        if key == "down":
            v1_static = middle + np.array([v1_relative(v) for v in vout_t])
            target = middle + v1_relative(VREF - 0.05)
            parameters["c1"] = fit_lag(time, v1_static, target, -1, first_time(time, v1_t, target, -1, "V1")) \
                / parameters["r1"]

    # Fade: the pull-down boost held on while PG steps from the light to the heavy level and back.
    edge = 2e-9
    level = pwl([(0, pg_light), (FADE_HOLD, pg_light), (FADE_HOLD + edge, pg_heavy), (2 * FADE_HOLD, pg_heavy),
                 (2 * FADE_HOLD + edge, pg_light)])
    run_ngspice(work / "amp_fade.sp", amplifier_tran_deck(header, netlist, code, level, [(0, 0.6)],
                                                          3 * FADE_HOLD, "amp_fade.txt", "boost fade", FADE_STEP),
                environment)
    time, _, _, vdamp_t, pull_t = columns(work / "amp_fade.txt", "time",
                                          ["v(vout)", "v(xringamp.v1)", "v(xringamp.vdamp)", "i(vpg)"])
    pull_t = -pull_t
    light_on = float(np.interp(FADE_HOLD - 10e-9, time, pull_t))
    heavy_early = float(np.interp(FADE_HOLD + edge + 3e-9, time, pull_t))
    heavy_late = float(np.interp(2 * FADE_HOLD - 10e-9, time, pull_t))
    parameters["boost_down_knee"] = knee(pg_light, pg_heavy, heavy_early / light_on)

    # The static boost against the gate level gives the fade's shape, the step its delay.
    pg_boost, _, boost = columns(work / "amp_boost.txt", "v-sweep", ["v(xringamp.v1)", "i(vpg)"])
    boost = -boost / (1 - np.exp(-pg_boost / parameters["boost_down_knee"]))
    diode_at = np.interp(pg_boost, pg_sweep[::-1] if pg_sweep[0] > pg_sweep[-1] else pg_sweep,
                         (diode[::-1] if pg_sweep[0] > pg_sweep[-1] else diode))
    floor_current, full, fade_current, power = fit_fade(diode_at, boost)
    parameters.update(boost_down_floor=floor_current, boost_down_current=full, fade_current=fade_current,
                      fade_power=power)
    start_fade, end_fade = fade_state(sense_light, fade_current), fade_state(sense_heavy, fade_current)
    halfway = (heavy_early + heavy_late) / 2
    settled = time >= FADE_HOLD + edge + 3e-9      # past the gate charge of the step
    crossing = first_time(time[settled], pull_t[settled], halfway, -1, "the fading boost") - FADE_HOLD - edge
    knee_heavy = 1 - math.exp(-pg_heavy / parameters["boost_down_knee"])
    middle_state = math.log(full / (halfway / knee_heavy - floor_current) - 1) / power
    if not start_fade < middle_state < end_fade:
        raise ModelError("the fade's halfway current lies outside its static range")
    parameters["fade_delay"] = crossing / math.log((end_fade - start_fade) / (end_fade - middle_state))
    parameters["sense_cap"] = settle_tau(time, vdamp_t, 2 * FADE_HOLD + edge, 3 * FADE_HOLD) * sense_light / \
        parameters["sense_slope"]
    parameters["boost_up_current"] = up_full

    return parameters, pg_light


def fade_state(sense, fade_current):
    """The fade gate, as the log of the sense current over the fade current."""
    return math.log(sense / fade_current)


def fit_fade(sense, boost):
    """boost = floor + full / (1 + (sense / fade_current)^power), by a grid over fade_current and
    power with floor and full solved at each point, in relative error."""
    if np.any(sense <= 0) or np.any(boost <= 0):
        raise ModelError("the boost or the sense current is not positive over the sweep")
    if boost.max() < 2 * boost.min():
        raise ModelError(f"the pull-down boost does not fade with load ({boost.min():.3g} to {boost.max():.3g} A)")
    best = None
    for power in np.linspace(0.5, 6, 56):
        for fade_current in np.geomspace(sense.min(), sense.max(), 120):
            shape = 1 / (1 + (sense / fade_current) ** power)
            basis = np.column_stack([np.ones_like(sense), shape]) / boost[:, None]
            solution, *_ = np.linalg.lstsq(basis, np.ones_like(sense), rcond=None)
            if solution[0] < 0 or solution[1] <= 0:
                continue
            error = float(np.sum((basis @ solution - 1) ** 2))
            if best is None or error < best[0]:
                best = (error, solution[0], solution[1], fade_current, power)
    if best is None:
        raise ModelError("no fade fits the pull-down boost")
    error, floor_current, full, fade_current, power = best
    if math.sqrt(error / sense.size) > 0.25:
        raise ModelError(f"the fade fit misses the boost by {100 * math.sqrt(error / sense.size):.0f} % rms")
    return floor_current, full, fade_current, power


def knee(light, heavy, ratio):
    """Knee voltage k with (1 - exp(-heavy/k)) / (1 - exp(-light/k)) = ratio, heavy < light."""
    if not 0 < ratio < 1:
        return 1e-3
    low, high = 1e-3, 10.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        value = (1 - math.exp(-heavy / middle)) / (1 - math.exp(-light / middle))
        if value > ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def card(parameters):
    words = " ".join(f"{key}={value:.6g}" for key, value in sorted(parameters.items()))
    return f".model ldo_fit ldo_model {words}"


def main():
    try:
        work = Path(environment_value("SIGNOFF_DIR"))
        header = Path(environment_value("SIGNOFF_HEADER"))
        netlist = Path(environment_value("SIGNOFF_NETLIST"))
        try:
            vdd = float(environment_value("SIGNOFF_VDD"))
            temp = float(environment_value("SIGNOFF_TEMP"))
        except ValueError:
            raise ModelError("$SIGNOFF_VDD or $SIGNOFF_TEMP is not a number")
        for path in (header, netlist, ROOT / "build" / "models" / "ldo.osdi"):
            if not path.is_file():
                raise ModelError(f"{path} does not exist")
        environment = dict(os.environ, ROOT=str(ROOT))
        ut = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19

        run_ngspice(work / "step.sp", step_deck(header, netlist), environment)
        time, vout, ready, *bits = columns(work / "step.txt", "time",
                                           ["v(vout)", "v(ready)", *(f"v(xdut.{net})" for net in CODE_NETS)])
        code = calibrated_code(time, bits, ready, vdd)
        transistors = undershoot(time, vout, STEP_AT)

        parameters, pg_light = extract(work, header, netlist, environment, vdd, code, ut)
        (work / "model_card.sp").write_text(card(parameters) + "\n")
        start = start_line(vdd, pg_light)
        (work / "model_start.sp").write_text(start + "\n")
        run_ngspice(work / "model.sp", model_deck(header, card(parameters), start, load_lines(), STEP_END,
                                                  STEP_AT - 1e-6, 0.1e-9, "model_step.txt",
                                                  "100 uA to 20 mA in 100 ns"), environment)
        time, vout = columns(work / "model_step.txt", "time", ["v(vout)"])
        model = undershoot(time, vout, STEP_AT)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"transistor_undershoot_mv = {1e3 * transistors:.4g}")
    print(f"undershoot_mv = {1e3 * model:.4g}")
    print(f"undershoot_error_pct = {100 * abs(model - transistors) / transistors:.3g}")
    print(f"sense_ratio = {parameters['sense_ratio']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# START-UP
START_END = 9e-6
STATE_FROM = 8.9e-6
DUT = "xdut"
CORE = "xcore"
CODE_NETS = ("b5n", "b4n", "b3n", "b2n", "b1n", "b0n")   # MSB first, active low
CONTROL_LEVELS = {"eni": 1, "cal": 0, "caln": 1, "trst": 0, "strobe": 0}
LOGIC_BAND = 0.2            # share of VDD that a settled level may lie from its rail
STATE_NETS = ("vout", f"{CORE}.nb", f"{CORE}.pg")
STATE_MARGIN = 0.02         # V, operating point outside the range that the start-up ends in
OP_AGREE = 1e-3             # V, VOUT of the loop decks against the operating point

# LOOP
VREF = 0.9
AC_SWEEP = "dec 20 100 1g"
STEP_RELTOL = 1e-6

# SMALL STEP
# The step is kept to 10 uV so that stage 2 moves the stage-3 gates by millivolts only and the
# weak-inversion currents of the dead zone respond linearly. Larger steps already overshoot
# unequally on the two edges at the fast cold corner. It needs the tighter reltol above.
# Times are in units of 1/(2 pi fc) from the .ac, because fc changes tenfold with load and corner.
STEP = 10e-6
STEP_EDGE = 10e-9           # at most a tenth of the time unit
STEP_LEAD = 4               # time units before the rising edge
STEP_HOLD = 25              # time units after each edge, at least
HOLD_DECAYS = 5             # decay times 1/zeta of the .ac margin's second-order loop, in time units
MAX_HOLD = 200              # time units
HOLD_SPAN = 2               # time units averaged before each edge and at the end of each hold
STEP_RESOLUTION = 50        # time steps a time unit, at least
RING_BAND = 0.02            # share of the step
OVERSHOOT_FLOOR = 1e-3      # share of the step, below it the solver's noise
CRITICAL_PM = 76.345        # deg, margin_of_damping(1)

FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|unable to open|no such vector|undefined parameter|is not a valid|"
                     r"too (few|many) parameters")
# ngspice 45 prints these when Newton fails from the initial guess, before it steps gmin, then the
# sources, and last falls back on a transient (tests/cases/stability_*.log hold real logs).
STEPPING = re.compile(r"(?i)gmin step|source step|transient op\b")
FALLBACK = re.compile(r"(?i)transient op\b")
RUN_MINUTES = 20


class StabilityError(Exception):
    pass


# LOGS

def stepping_lines(text):
    """Lines that show gmin or source stepping or the transient fallback."""
    return [line.strip() for line in text.splitlines() if STEPPING.search(line)]


def fallback_lines(text):
    return [line.strip() for line in text.splitlines() if FALLBACK.search(line)]


def run_ngspice(deck, work, environment, minutes, failure=FAILURE):
    """Runs a deck in WORK and returns its output; an exit code or a line that FAILURE matches
    fails it."""
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=environment, capture_output=True,
                              text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise StabilityError("ngspice not found")
    except subprocess.TimeoutExpired:
        raise StabilityError(f"{deck.name} ran longer than {minutes} minutes")
    text = done.stdout + done.stderr
    log.write_text(text)
    failures = [line.strip() for line in text.splitlines() if failure.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise StabilityError(f"{deck.name}: {reason}, see {log}")
    return text


# STATE AT THE END OF THE START-UP

def read_raw(path):
    """Vector names, types and values of an ngspice ASCII raw file with one real plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StabilityError(f"can't read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise StabilityError(f"{path} is not a text file")
    heads = {}
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            heads[key] = value.strip()
        if line.strip() in ("Variables:", "Values:"):
            heads[line.strip()] = number
    if set(heads) != {"Flags", "No. Variables", "No. Points", "Variables:", "Values:"}:
        raise StabilityError(f"{path} is not an ngspice raw file")
    if heads["Flags"] != "real":
        raise StabilityError(f"{path} holds a {heads['Flags']!r} plot, expected 'real'")
    try:
        count, points = int(heads["No. Variables"]), int(heads["No. Points"])
    except ValueError:
        raise StabilityError(f"{path}: unreadable number of variables or points")
    start = heads["Variables:"] + 1
    rows = [line.split() for line in lines[start:start + count]]
    if len(rows) != count or any(len(row) != 3 or row[0] != str(i) for i, row in enumerate(rows)):
        raise StabilityError(f"{path}: the list of {count} variables is broken")
    words = " ".join(lines[heads["Values:"] + 1:]).split()
    if points < 1 or len(words) != points * (count + 1):
        raise StabilityError(f"{path}: {len(words)} values where {points} points of {count} variables need "
                             f"{points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise StabilityError(f"{path}: a value is not a number")
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise StabilityError(f"{path}: the point numbers or the values are broken")
    return [row[1] for row in rows], [row[2] for row in rows], table[:, 1:]


def voltages(names, kinds, values):
    """Node voltage columns keyed by net name without v()."""
    found = {}
    for name, kind, column in zip(names, kinds, values.T):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match:
            found[match[1].lower()] = column
    return found


def logic_level(name, volts, vdd):
    if not math.isfinite(volts):
        raise StabilityError(f"{name} is {volts}")
    if volts >= (1 - LOGIC_BAND) * vdd:
        return 1
    if volts <= LOGIC_BAND * vdd:
        return 0
    raise StabilityError(f"{name} is at {volts:.3g} V, neither low nor high at VDD = {vdd:g} V")


def read_code(levels, vdd):
    """SAR code from the active-low bits B5N..B0N."""
    code = 0
    for net in CODE_NETS:
        if net not in levels:
            raise StabilityError(f"no level for {net}")
        code = 2 * code + 1 - logic_level(net, levels[net], vdd)
    return code


def calibrated_state(path, vdd):
    """The code and the node voltages over the last part of the start-up."""
    state = voltages(*read_raw(path))
    nets = [f"{DUT}.{net}" for net in (*CODE_NETS, *CONTROL_LEVELS)] + ["ready"]
    missing = [net for net in nets if net not in state]
    if missing:
        raise StabilityError(f"{path} has no voltage for {', '.join(missing)}")
    if logic_level("READY", state["ready"][-1], vdd) != 1:
        raise StabilityError(f"READY is low {START_END * 1e6:g} us after the supply starts")
    for net, wanted in CONTROL_LEVELS.items():
        if logic_level(net, state[f"{DUT}.{net}"][-1], vdd) != wanted:
            raise StabilityError(f"{net} is {1 - wanted} after READY, but the loop decks tie it to {wanted}")
    for net in CODE_NETS:
        bits = state[f"{DUT}.{net}"]
        if bits.max() - bits.min() > LOGIC_BAND * vdd:
            raise StabilityError(f"{net} still moves after READY")
    code = read_code({net: state[f"{DUT}.{net}"][-1] for net in CODE_NETS}, vdd)
    return code, state


def start_nodesets(state):
    """The core's nets and the output at the end of the start-up, renamed for the loop decks,
    where the core stands at the top level. Device-internal nodes (with #) are left to ngspice."""
    prefix = f"{DUT}.{CORE}."
    lines = [f".nodeset v({CORE}.{net[len(prefix):]})={column[-1]:.9g}" for net, column in state.items()
             if net.startswith(prefix) and "#" not in net]
    if not lines:
        raise StabilityError(f"the start-up state holds no net of {prefix[:-1]}")
    for net in ("vout", "vref"):
        if net not in state:
            raise StabilityError(f"the start-up state has no voltage for {net}")
        lines.append(f".nodeset v({net})={state[net][-1]:.9g}")
    lines.append(f".nodeset v(fb)={state['vout'][-1]:.9g}")
    return lines


def solution_nodesets(solution):
    lines = [f".nodeset v({net})={column[-1]:.12g}" for net, column in solution.items() if "#" not in net]
    if not lines:
        raise StabilityError("the operating point holds no node voltage")
    return lines


def check_solution(solution, state):
    """The operating point must lie where the calibrated regulator ran, within STATE_MARGIN of the
    range over the start-up's last part (which can be a limit cycle)."""
    for net in STATE_NETS:
        started = state.get(f"{DUT}.{net}" if net.startswith(CORE) else net)
        if started is None or net not in solution:
            raise StabilityError(f"no voltage for {net} in the start-up or the operating point")
        volts = float(solution[net][-1])
        low, high = started.min() - STATE_MARGIN, started.max() + STATE_MARGIN
        if not low <= volts <= high:
            raise StabilityError(f"the operating point puts {net} at {volts:.4g} V, outside {low:.4g} to "
                                 f"{high:.4g} V where the start-up ended")


# NETLISTS

def spice_lines(text):
    """Lines with continuations joined and comments taken out."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s(;|\$\s).*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subckt_ports(text, name):
    found = [line.split()[2:] for line in spice_lines(text)
             if line.lower().startswith(".subckt ") and line.split()[1].lower() == name]
    if len(found) != 1:
        raise StabilityError(f"expected one .subckt {name}, found {len(found)}")
    return [port for port in found[0] if "=" not in port]


def open_core(ldo_text, ringamp_ports):
    """ldo_core as ldo_core_open with the ring amplifier's VOUT input brought out as FB.
    The input drives gates only, so a 0 V source from VOUT to FB breaks the loop unloaded."""
    ports = subckt_ports(ldo_text, "ldo_core")
    lines = spice_lines(ldo_text)
    start = [i for i, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+ldo_core\s", line)][0]
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise StabilityError("ldo_core has no .ends")
    body = lines[start + 1:end]
    if "VOUT" not in ports or "FB" in ports:
        raise StabilityError(f"ldo_core ports {' '.join(ports)}: expected VOUT and no FB")
    if "VOUT" not in ringamp_ports:
        raise StabilityError(f"ringamp ports {' '.join(ringamp_ports)}: expected VOUT")
    where = ringamp_ports.index("VOUT")
    amplifiers = [i for i, line in enumerate(body) if re.match(r"(?i)x", line)
                  and [word for word in line.split() if "=" not in word][-1].lower() == "ringamp"]
    if len(amplifiers) != 1:
        raise StabilityError(f"ldo_core holds {len(amplifiers)} ringamp instances, expected one")
    words = body[amplifiers[0]].split()
    nodes = words[1:1 + len(ringamp_ports)]
    if len(nodes) != len(ringamp_ports) or nodes[where] != "VOUT":
        raise StabilityError(f"the ringamp instance {words[0]} does not take VOUT at its VOUT port")
    words[1 + where] = "FB"
    body[amplifiers[0]] = " ".join(words)
    text = "\n".join([f".subckt ldo_core_open {' '.join(ports)} FB", *body, ".ends ldo_core_open"])
    return text, ports


# DECKS

def load_lines(iload):
    light, heavy = min(iload, 100e-6), max(iload - 100e-6, 0.0)
    return [f"irefl 0 irefl {light:.9g}", f"irefh 0 irefh {heavy:.9g}", "xload vout 0 irefl irefh load_sink"]


def includes(header, netlist):
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/benches/fixture.sp"',
            f'.include "{ROOT}/cells/ldo.sp"']


def regulator_lines():
    """Supply, EN, CLK and VREF as every bench feeds them, and the regulator with its output
    capacitor, from every node at 0 V."""
    return ["* SUPPLY AND INPUTS",
            "vsupply vdd 0 pwl(0 0 200n {vdd})",
            "ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})",
            "vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)",
            f"vref vref_src 0 {VREF}",
            "xren en_src en 0 r1k",
            "xrclk clk_src clk 0 r1k",
            "xrref vref_src vref 0 r10k",
            "",
            "* DUT",
            f"{DUT} vdd 0 en clk vref vout ready ldo",
            "xcout vout 0 cout",
            ""]


def start_deck(header, netlist, iload, raw_name):
    return "\n".join([
        f"stability start-up: calibration at {iload:g} A, state after READY for the loop decks",
        *includes(header, netlist),
        "",
        *regulator_lines(),
        "* LOAD",
        *load_lines(iload),
        "",
        f".tran 2n {START_END:.9g} {STATE_FROM:.9g} uic",
        ".control",
        "save all",
        "run",
        "set filetype=ascii",
        f"write {raw_name}",
        ".endc",
        ".end",
        ""])


def step_timing(crossover, margin):
    """Edge, rising and falling edge times, end, averaging span and largest time step, in s.
    A hold lasts long enough for the ringing that the .ac margin predicts to die down."""
    if not crossover > 0:
        raise StabilityError(f"crossover frequency {crossover} Hz is not positive")
    unit = 1 / (2 * math.pi * crossover)
    zeta = second_order_damping(margin)
    hold = MAX_HOLD if zeta == 0 else min(max(STEP_HOLD, HOLD_DECAYS / zeta), MAX_HOLD)
    up = STEP_LEAD * unit
    down = up + hold * unit
    timing = {"edge": min(STEP_EDGE, unit / 10), "up": up, "down": down, "end": down + hold * unit,
              "span": HOLD_SPAN * unit, "max_step": unit / STEP_RESOLUTION}
    # Rounded as the deck prints them, so that the measure windows end exactly at the file's end.
    return {name: float(f"{value:.9g}") for name, value in timing.items()}


def op_control(raw_name):
    return ["op", "set filetype=ascii", f"write {raw_name}"]


def ac_control(ac_name):
    return ["op", "print v(vout)", f"ac {AC_SWEEP}", "let loop = -v(vout)/v(fb)", "set wr_singlescale",
            "set wr_vecnames", f"wrdata {ac_name} loop"]


def step_control(timing, step_name):
    return ["op", "print v(vout)", "save v(vout)", f"option reltol={STEP_RELTOL:g}",
            f"tran {timing['max_step']:.9g} {timing['end']:.9g} 0 {timing['max_step']:.9g}",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {step_name} v(vout)"]


def loop_deck(header, netlist, iload, code, core, ports, nodeset_lines, control, timing=None):
    ties = []
    for position, net in enumerate(CODE_NETS):
        bit = (code >> (len(CODE_NETS) - 1 - position)) & 1
        ties.append(f"x{net} {net} vdd 0 {'sg13g2_tielo' if bit else 'sg13g2_tiehi'}")
    for net, level in CONTROL_LEVELS.items():
        ties.append(f"x{net} {net} vdd 0 {'sg13g2_tiehi' if level else 'sg13g2_tielo'}")
    nets = {port: port.lower() for port in ports} | {"VSS": "0", "FB": "fb"}
    vref = f"vref vref_src 0 dc {VREF}"
    if timing:
        high, up, down, edge = VREF + STEP, timing["up"], timing["down"], timing["edge"]
        vref += (f" pwl(0 {VREF} {up:.9g} {VREF} {up + edge:.9g} {high:.9g} {down:.9g} {high:.9g} "
                 f"{down + edge:.9g} {VREF})")
    return "\n".join([
        f"stability loop: code {code:06b} tied, loop broken at the stage-1 input",
        *includes(header, netlist),
        "",
        core,
        "",
        "* SUPPLY AND REFERENCE",
        "vsupply vdd 0 {vdd}",
        vref,
        "xrref vref_src vref 0 r10k",
        "",
        "* CODE AND CONTROLS",
        *ties,
        "",
        "* CORE WITH THE LOOP BROKEN",
        f"{CORE} {' '.join(nets[port] for port in [*ports, 'FB'])} ldo_core_open",
        "vinject fb vout dc 0 ac 1",
        "xcout vout 0 cout",
        "",
        "* LOAD",
        *load_lines(iload),
        "",
        "* INITIAL GUESS",
        *nodeset_lines,
        "",
        ".control",
        *control,
        ".endc",
        ".end",
        ""])


def op_vout(text):
    found = re.findall(r"(?m)^v\(vout\) = (\S+)\s*$", text)
    if len(found) != 1:
        raise StabilityError(f"the loop log holds {len(found)} operating-point lines for v(vout), expected one")
    try:
        return float(found[0])
    except ValueError:
        raise StabilityError(f"v(vout) = {found[0]!r} is not a number")


# SMALL STEP

def hold_mean(time, values, start, end):
    times, points = measure.window(time, values, start, end, ("hold start", "hold end"))
    return float(np.trapezoid(points, times) / (times[-1] - times[0]))


def edge_response(time, values, edge, hold_end, span, direction):
    """Overshoot as a share of the settled change, and ring-downs: the excursions beyond
    RING_BAND of the change, on alternate sides, after the response first crosses its final value."""
    before = hold_mean(time, values, edge - span, edge)
    after = hold_mean(time, values, hold_end - span, hold_end)
    change = after - before
    if direction * change < STEP / 2:
        raise StabilityError(f"VOUT moves {change * 1e6:.3g} uV at the {direction * STEP * 1e6:+g} uV VREF edge at "
                             f"{edge * 1e6:.3g} us: it does not follow")
    _, points = measure.window(time, values, edge, hold_end, ("edge", "hold end"))
    response = (points - before) / change
    _, last = measure.window(time, values, hold_end - span, hold_end, ("hold end", "hold end"))
    if np.abs((last - before) / change - 1).max() > RING_BAND:
        raise StabilityError(f"VOUT is still ringing beyond {RING_BAND:.0%} of the step at the end of the hold "
                             f"after the edge at {edge * 1e6:.3g} us")
    runs = []
    for side in np.sign(response - 1) * (np.abs(response - 1) > RING_BAND):
        if side and (not runs or runs[-1] != side):
            runs.append(side)
    if runs and runs[0] < 0:
        runs.pop(0)
    return max(float(response.max() - 1), 0.0), len(runs)


def margin_of_damping(zeta):
    """Phase margin in degrees of the unity-feedback loop wn^2/(s(s + 2 zeta wn))."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def second_order_damping(margin):
    """Damping of that loop for a phase margin, 0 up to 1 (critical)."""
    if not math.isfinite(margin):
        raise StabilityError(f"phase margin {margin} is not a number")
    if margin <= 0:
        return 0.0
    if margin >= CRITICAL_PM:
        return 1.0
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if margin_of_damping(middle) < margin else (low, middle)
    return (low + high) / 2


def second_order_pm(overshoot):
    """Phase margin of that loop when its closed-loop step overshoots by this share. A step without
    overshoot reads as critically damped, a lower bound."""
    if not math.isfinite(overshoot) or overshoot < 0:
        raise StabilityError(f"overshoot {overshoot} is not a share")
    if overshoot < OVERSHOOT_FLOOR:
        return CRITICAL_PM
    if overshoot >= 1:
        return 0.0
    log = math.log(overshoot)
    return margin_of_damping(-log / math.sqrt(math.pi ** 2 + log ** 2))


def step_figures(path, timing):
    """Worst overshoot (percent) and ring-downs of the two VREF edges, and the phase margin of a
    second-order loop with that overshoot. The comparison with the .ac margin assumes that the
    step stays small-signal, that VREF reaches VOUT through the same pole pair as the loop (it
    enters the matched stage-1 pair) and that one complex pole pair dominates the closed loop."""
    try:
        names, data = measure.read_table(path, "time")
        vout = measure.real_column(path, names, data, "v(vout)")
        time = data[:, 0]
        up = edge_response(time, vout, timing["up"], timing["down"], timing["span"], 1)
        down = edge_response(time, vout, timing["down"], timing["end"], timing["span"], -1)
    except MeasureError as error:
        raise StabilityError(str(error))
    overshoot = max(up[0], down[0])
    return 100 * overshoot, max(up[1], down[1]), second_order_pm(overshoot)


def crossover(frequency, loop):
    """First frequency at which |T| falls through 1, interpolated in log-log."""
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 1 or below.size == 0:
        raise StabilityError("|T| does not fall through 1 in the sweep")
    i = below[0] - 1
    gain = np.log(magnitude[i:i + 2])
    fraction = -gain[0] / (gain[1] - gain[0])
    return float(frequency[i] * (frequency[i + 1] / frequency[i]) ** fraction)


def loop_figures(path):
    """Phase margin in degrees and crossover frequency in Hz of the .ac loop gain."""
    try:
        names, data = measure.read_table(path, "frequency")
        loop = measure.complex_column(path, names, data, "loop")
        return measure.phase_margin(data[:, 0], loop), crossover(data[:, 0], loop)
    except MeasureError as error:
        raise StabilityError(str(error))


# BENCH

def check_direct(text, solution):
    """A loop deck must converge at once from the operating point, and to it."""
    stepping = stepping_lines(text)
    if stepping:
        raise StabilityError(f"the loop deck did not converge directly from the operating point: {stepping[0]}")
    drift = op_vout(text) - float(solution["vout"][-1])
    if abs(drift) > OP_AGREE:
        raise StabilityError(f"the loop deck puts VOUT {drift * 1e3:+.2f} mV from the operating point")


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise StabilityError(f"${name} is not set")
    return value


def main():
    try:
        work = Path(environment_value("SIGNOFF_DIR"))
        header = Path(environment_value("SIGNOFF_HEADER"))
        netlist = Path(environment_value("SIGNOFF_NETLIST"))
        try:
            iload = float(environment_value("SIGNOFF_ILOAD"))
            vdd = float(environment_value("SIGNOFF_VDD"))
        except ValueError:
            raise StabilityError("$SIGNOFF_ILOAD or $SIGNOFF_VDD is not a number")
        for path in (header, netlist):
            if not path.is_file():
                raise StabilityError(f"{path} does not exist")
        environment = dict(os.environ, ROOT=str(ROOT))
        minutes = RUN_MINUTES

        start = work / "stability_start.sp"
        start.write_text(start_deck(header, netlist, iload, "stability_state.raw"))
        run_ngspice(start, work, environment, minutes)
        code, state = calibrated_state(work / "stability_state.raw", vdd)

        ldo = ROOT / "cells" / "ldo.sp"
        core, ports = open_core(ldo.read_text(), subckt_ports(netlist.read_text(), "ringamp"))
        circuit = (header, netlist, iload, code, core, ports)

        # The start-up can end in a limit cycle, and Newton does not converge from a point of
        # it. This deck alone may step gmin and the sources, and the loop decks start from its
        # solution and must converge at once.
        op = work / "stability_op.sp"
        op.write_text(loop_deck(*circuit, start_nodesets(state), op_control("stability_op.raw")))
        fallback = fallback_lines(run_ngspice(op, work, environment, minutes))
        if fallback:
            raise StabilityError(f"no operating point without the transient fallback: {fallback[0]}")
        solution = voltages(*read_raw(work / "stability_op.raw"))
        check_solution(solution, state)
        nodeset_lines = solution_nodesets(solution)

        ac = work / "stability_ac.sp"
        ac.write_text(loop_deck(*circuit, nodeset_lines, ac_control("stability_ac.txt")))
        check_direct(run_ngspice(ac, work, environment, minutes), solution)
        pm, fc = loop_figures(work / "stability_ac.txt")

        # The small step checks the .ac and is no figure of its own. A step that the dead zone
        # swallows, or that rings on, is reported and leaves pm_deg standing.
        step_lines = []
        try:
            timing = step_timing(fc, pm)
            step = work / "stability_step.sp"
            step.write_text(loop_deck(*circuit, nodeset_lines, step_control(timing, "stability_step.txt"), timing))
            check_direct(run_ngspice(step, work, environment, minutes), solution)
            overshoot, ringdowns, pm_step = step_figures(work / "stability_step.txt", timing)
            step_lines = [f"step_overshoot_pct = {overshoot:.3g}", f"step_ringdowns = {ringdowns}",
                          f"pm_step_deg = {pm_step:.4g}"]
        except StabilityError as error:
            print(f"stability: no small-step figure: {error}", file=sys.stderr)
    except (StabilityError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"pm_deg = {pm:.4g}")
    print(f"ugf_khz = {fc / 1e3:.4g}")
    for line in step_lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

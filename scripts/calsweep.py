#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from time import monotonic

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import doctools  # noqa: E402
from measure import MeasureError  # noqa: E402

BENCHES = ROOT / "benches"
REPORT = ROOT / "doc" / "calsweep.rst"

# CORNERS
# name: MOS, resistor, capacitor, temperature, supply
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 1.2),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", -40, 1.08),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 85, 1.32),
}

# SWEEP AND PASS RULES
CODES = 64
TARGETS = (0.5, 4.5, 31.5, 40.5, 62.5)
TARGET_TOLERANCE = 0.2      # LSB, static answer against its target
BISECTION_TOLERANCE = 0.02  # LSB, leaves room for the confirming run
BISECTION_STEPS = 200
CONFIRM_BELOW = 3           # codes rerun below and above the target
CONFIRM_ABOVE = 4
SAR_LIMIT = 1.0             # LSB

# STATIC WINDOW
# The static deck stores 3.9 to 6 us after the supply starts. Each half is averaged on its own too.
STATIC_START = 4e-6
STATIC_MIDDLE = 5e-6
STATIC_END = 6e-6

# SAR TIMING
# Test current flat from TEST_ON to TEST_OFF (benches/calsweep_sar.sp). A trial takes the current
# from its reset release, 62.5 ns before the strobe, so each strobe needs a clock period of margin.
EN_RISE = 1.05e-6
TEST_ON = 2.01e-6
TEST_OFF = 4.95e-6
TRIAL_LEAD = 125e-9
CODE_READ = 5.3e-6
STROBES = 6
RAIL_BAND = 0.1             # share of VDD
VOUT_BEFORE_EN_MIN = -0.05  # V

# CODE 0 REGULATION
REGULATION_WINDOWS = {"100 uA": (7e-6, 9e-6), "20 mA": (14e-6, 16e-6)}
VOUT_NOMINAL = 0.9
VOUT_BAND = 0.02            # share of VOUT_NOMINAL


class SweepError(Exception):
    pass


# DECKS

def replace_once(text, pattern, value, label):
    text, count = re.subn(pattern, value, text, flags=re.M)
    if count != 1:
        raise SweepError(f"{label}: expected exactly one line matching {pattern!r}, found {count}")
    return text


def corner_deck(text, corner):
    """Replace the settings between '* CORNER' and '* END CORNER' with those of one corner."""
    if corner not in CORNERS:
        raise SweepError(f"unknown corner {corner!r}")
    mos, res, cap, temp, vdd = CORNERS[corner]
    if text.count("* CORNER\n") != 1 or text.count("* END CORNER\n") != 1:
        raise SweepError("the deck has no single CORNER block")
    head, rest = text.split("* CORNER\n")
    block, tail = rest.split("* END CORNER\n")
    swaps = [(r"\bmos_(tt|ss|ff)\b", mos), (r"\bres_(typ|wcs|bcs)\b", res),
             (r"\bcap_(typ|wcs|bcs)\b", cap), (r"^\.temp .*$", f".temp {temp}"),
             (r"^\.param vdd=.*$", f".param vdd={vdd}")]
    for pattern, value in swaps:
        block = replace_once(block, pattern, value, "CORNER block")
    return head + "* CORNER\n" + block + "* END CORNER\n" + tail


def static_deck(text, corner, codes, itest):
    if not codes or any(not 0 <= code < CODES for code in codes):
        raise SweepError(f"codes must lie in 0 to {CODES - 1}: {codes}")
    text = corner_deck(text, corner)
    text = replace_once(text, r"^\.param itest=.*$", f".param itest={itest:.9e}", "static deck")
    listing = " ".join(str(code) for code in codes)
    return replace_once(text, r"^set codes = \(.*\)$", f"set codes = ( {listing} )", "static deck")


def sar_deck(text, corner, itest):
    text = corner_deck(text, corner)
    return replace_once(text, r"^\.param itest=.*$", f".param itest={itest:.9e}", "SAR deck")


# WAVEFORM MEASUREMENTS

def time_mean(time, values):
    span = time[-1] - time[0]
    if not span > 0:
        raise MeasureError("the window has no length")
    return float(np.trapezoid(values, time) / span)


def window_mean(time, values, start, end):
    times, points = measure.window(time, values, start, end, ("window start", "window end"))
    return time_mean(times, points)


def static_point(path):
    """One code of the static sweep: the free copy's Y against VREF and the net current that the
    held copy's Y sinks (positive when the MN3 copy takes more than I_T and the test current)."""
    names, data = measure.read_table(path, "time")
    time = data[:, 0]
    y = measure.real_column(path, names, data, "v(xfree.xcore.y)")
    vref = measure.real_column(path, names, data, "v(xfree.vref)")
    probe = measure.real_column(path, names, data, "i(vprobe)")
    vout = measure.real_column(path, names, data, "v(vout_free)")

    offset = window_mean(time, y - vref, STATIC_START, STATIC_END)
    first = -window_mean(time, probe, STATIC_START, STATIC_MIDDLE)
    second = -window_mean(time, probe, STATIC_MIDDLE, STATIC_END)
    _, probe_points = measure.window(time, probe, STATIC_START, STATIC_END, ("window start", "window end"))
    _, vout_points = measure.window(time, vout, STATIC_START, STATIC_END, ("window start", "window end"))
    return {
        "offset": offset,
        "below": window_mean(time, (y < vref).astype(float), STATIC_START, STATIC_END),
        "decision": "below" if offset < 0 else "above",
        "difference": (first + second) / 2,
        "drift": second - first,
        "ripple": float(probe_points.max() - probe_points.min()),
        "vout_pp": float(vout_points.max() - vout_points.min()),
    }


def static_answer(differences):
    """Code at which the decision changes, from the net current at each code in code order.
    The fraction interpolates the current between the last code that keeps its trial bit and the
    next. Returns +inf when every code keeps it and -inf when none does."""
    values = np.asarray(differences, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise SweepError("the sweep needs at least two codes")
    if not np.all(np.isfinite(values)):
        raise SweepError("the sweep holds a missing or non-finite current")
    keep = values > 0
    changes = np.nonzero(keep[:-1] != keep[1:])[0]
    if changes.size == 0:
        return math.inf if keep[0] else -math.inf
    if changes.size > 1:
        listed = ", ".join(f"{code}/{code + 1}" for code in changes)
        raise SweepError(f"the decision changes {changes.size} times (between codes {listed})")
    code = int(changes[0])
    if not keep[code]:
        raise SweepError(f"the decision turns the wrong way between codes {code} and {code + 1}")
    return code + values[code] / (values[code] - values[code + 1])


def bisect_test_current(differences, target, tolerance=BISECTION_TOLERANCE, steps=BISECTION_STEPS):
    """Test current into Y that moves the static answer to target. The held copy's Y sits at a
    fixed voltage, so the current adds to every code's net current unchanged."""
    values = np.asarray(differences, dtype=float)
    if not np.all(np.isfinite(values)):
        raise SweepError("the sweep holds a missing or non-finite current")
    if not 0 < target < values.size - 1:
        raise SweepError(f"target {target} lies outside the codes")
    margin = max(float(values.max() - values.min()), 1e-12)
    low = float(values.min()) - margin    # every code keeps its bit
    high = float(values.max()) + margin   # no code does
    for _ in range(steps):
        middle = (low + high) / 2
        answer = static_answer(values - middle)
        if abs(answer - target) <= tolerance:
            return middle, answer
        if answer > target:
            low = middle
        else:
            high = middle
    raise SweepError(f"no test current within {tolerance} LSB of {target} after {steps} steps")


def edges(time, values, level):
    """Rising and falling crossings of level, interpolated."""
    above = values > level
    rising, falling = [], []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - values[i]) / (values[i + 1] - values[i])
        instant = float(time[i] + fraction * (time[i + 1] - time[i]))
        (rising if above[i + 1] else falling).append(instant)
    return rising, falling


def sar_result(path, vdd):
    """Final code of one calibration, with the checks that make it valid."""
    names, data = measure.read_table(path, "time")
    time = data[:, 0]
    ready = measure.real_column(path, names, data, "v(ready)")
    strobe = measure.real_column(path, names, data, "v(xdut.strobe)")
    vout = measure.real_column(path, names, data, "v(vout)")
    half = vdd / 2

    strobe_rises, strobe_falls = edges(time, strobe, half)
    if len(strobe_rises) != STROBES or len(strobe_falls) != STROBES:
        raise SweepError(f"{len(strobe_rises)} strobes, expected {STROBES}")
    if strobe_rises[0] - TRIAL_LEAD < TEST_ON or strobe_falls[-1] > TEST_OFF:
        raise SweepError(f"the trials ({strobe_rises[0] * 1e6:.3f} to {strobe_falls[-1] * 1e6:.3f} us) "
                         f"don't lie inside the test current ({TEST_ON * 1e6:.3f} to {TEST_OFF * 1e6:.3f} us)")
    ready_rises, _ = edges(time, ready, half)
    if len(ready_rises) != 1 or not TEST_OFF < ready_rises[0] < CODE_READ:
        raise SweepError(f"READY rises at {[round(t * 1e6, 3) for t in ready_rises]} us, "
                         f"expected once between {TEST_OFF * 1e6:.3f} and {CODE_READ * 1e6:.3f} us")

    code = 0
    for bit in range(6):
        level = measure.value_at(time, measure.real_column(path, names, data, f"v(xdut.b{bit}n)"),
                                 CODE_READ, "code read")
        if RAIL_BAND * vdd < level < (1 - RAIL_BAND) * vdd:
            raise SweepError(f"B{bit}N sits at {level:.3f} V after READY, not at a rail")
        if level < half:
            code |= 1 << bit
    _, before = measure.window(time, vout, time[0], EN_RISE, ("file start", "EN"))
    vout_before = float(before.min())
    if vout_before < VOUT_BEFORE_EN_MIN:
        raise SweepError(f"VOUT falls to {vout_before * 1e3:.1f} mV before EN")
    return {"code": code, "ready": ready_rises[0], "vout_before": vout_before}


def sar_error(code, answer):
    """The SAR code c places the crossing between c and c + 1, so its middle is compared."""
    return code + 0.5 - answer


def regulation_result(path):
    names, data = measure.read_table(path, "time")
    time = data[:, 0]
    vout = measure.real_column(path, names, data, "v(vout)")
    results = {}
    for load, (start, end) in REGULATION_WINDOWS.items():
        _, points = measure.window(time, vout, start, end, ("window start", "window end"))
        mean = window_mean(time, vout, start, end)
        results[load] = {
            "mean": mean,
            "low": float(points.min()),
            "high": float(points.max()),
            "regulates": abs(mean - VOUT_NOMINAL) <= VOUT_BAND * VOUT_NOMINAL,
        }
    return results


# SIMULATION

@dataclass
class Job:
    name: str
    deck: str
    folder: Path
    seconds: float = 0.0
    error: str = ""


def run_job(job):
    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    pdk_root = Path(os.environ["PDK_ROOT"])
    spiceinit = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (job.folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (job.folder / "deck.sp").write_text(job.deck)
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", ROOT=str(ROOT))
    start = monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=job.folder, env=env,
                                capture_output=True, text=True)
    except OSError as error:
        job.error = f"ngspice did not start: {error.strerror}"
        return job
    job.seconds = monotonic() - start
    (job.folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        job.error = f"ngspice exited with {result.returncode}, see {job.folder / 'ngspice.log'}"
    print(f"calsweep: {job.name} done in {job.seconds:.0f} s{' (' + job.error + ')' if job.error else ''}",
          flush=True)
    return job


def run_jobs(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_job, jobs))


def read_sweep(jobs, codes):
    """Static points by code; a code whose file is missing or unreadable maps to its error."""
    points = {}
    for job in jobs:
        for code in codes[job.name]:
            path = job.folder / f"static_{code}.txt"
            if not path.exists():
                points[code] = job.error or f"no data for code {code} ({job.folder / 'ngspice.log'})"
                continue
            try:
                points[code] = static_point(str(path))
            except MeasureError as error:
                points[code] = str(error)
    return points


def sweep_jobs(label, corner, codes, itest, folder, parts):
    template = (BENCHES / "calsweep_static.sp").read_text()
    jobs, owned = [], {}
    for part in range(parts):
        share = codes[part::parts]
        if not share:
            continue
        name = f"{corner} {label} static {part + 1}/{parts}"
        jobs.append(Job(name, static_deck(template, corner, share, itest), folder / f"{label}_static_{part + 1}"))
        owned[name] = share
    return jobs, owned


def differences_of(points, codes):
    failed = {code: points[code] for code in codes if isinstance(points[code], str)}
    if failed:
        code, reason = next(iter(failed.items()))
        raise SweepError(f"{len(failed)} codes have no static result (code {code}: {reason})")
    return np.array([points[code]["difference"] for code in codes])


def disagreements(points):
    """Codes whose free decision differs from the sign of the held current."""
    return sorted(code for code, point in points.items()
                  if not isinstance(point, str) and (point["decision"] == "below") != (point["difference"] > 0))


# ONE CORNER

@dataclass
class Row:
    label: str
    target: float | None
    itest: float = math.nan
    answer: float = math.nan
    code: int | None = None
    error: float = math.nan
    passed: bool = False
    notes: list = field(default_factory=list)     # failures
    remarks: list = field(default_factory=list)


def run_corner(corner, folder, workers):
    started = monotonic()
    vdd = CORNERS[corner][4]
    folder = folder / corner
    codes = list(range(CODES))
    outcome = {"corner": corner, "rows": [], "base": {}, "regulation": None, "regulation_error": "",
               "failures": [], "remarks": [], "jobs": []}

    # BASE SWEEP
    jobs, owned = sweep_jobs("base", corner, codes, 0.0, folder, workers)
    jobs = run_jobs(jobs, workers)
    outcome["jobs"] += jobs
    base = read_sweep(jobs, owned)
    outcome["base"] = base
    try:
        base_differences = differences_of(base, codes)
        natural = static_answer(base_differences)
    except SweepError as error:
        base_differences, natural = None, math.nan
        outcome["failures"].append(f"Base sweep: {error}.")
    mixed = disagreements(base)
    if mixed:
        outcome["remarks"].append("Base sweep: the free decision and the sign of the held current differ at "
                                f"codes {', '.join(map(str, mixed))}.")

    # TEST CURRENTS
    rows = [Row("natural", None, itest=0.0, answer=natural)]
    for target in TARGETS:
        row = Row(f"{target:g}", target)
        if base_differences is None:
            row.notes.append("no base sweep")
        else:
            try:
                row.itest, _ = bisect_test_current(base_differences, target)
            except SweepError as error:
                row.notes.append(f"no test current places the static answer: {error}")
                code = int(math.floor(target))
                if code + 1 < CODES:
                    row.itest = (base_differences[code] + base_differences[code + 1]) / 2
                    row.remarks.append(f"the test current centres the target between codes {code} and {code + 1}, "
                                       "and the calibration is shown for information")
        rows.append(row)

    # CONFIRMING SWEEPS, CALIBRATIONS AND CODE 0
    template = (BENCHES / "calsweep_sar.sp").read_text()
    confirm_jobs, confirm_codes, sar_jobs = {}, {}, {}
    for row in rows:
        if math.isnan(row.itest):
            continue
        tag = "natural" if row.target is None else f"target_{row.target:g}"
        if row.target is not None:
            predicted = int(math.floor(row.target))
            share = [code for code in range(predicted - CONFIRM_BELOW, predicted + CONFIRM_ABOVE + 1)
                     if 0 <= code < CODES]
            confirm_codes[row.label] = share
            jobs, owned = sweep_jobs(tag, corner, share, row.itest, folder, 1)
            confirm_jobs[row.label] = (jobs[0], owned)
        sar_jobs[row.label] = Job(f"{corner} {tag} SAR", sar_deck(template, corner, row.itest), folder / f"{tag}_sar")
    code0 = Job(f"{corner} code 0 regulation", corner_deck((BENCHES / "calsweep_code0.sp").read_text(), corner),
                folder / "code0")
    queue = [job for job, _ in confirm_jobs.values()] + list(sar_jobs.values()) + [code0]
    outcome["jobs"] += run_jobs(queue, workers)

    # RESULTS
    for row in rows:
        if row.label not in sar_jobs:
            continue
        if row.target is not None:
            job, owned = confirm_jobs[row.label]
            confirmed = read_sweep([job], owned)
            merged = {code: base_differences[code] - row.itest for code in codes}
            try:
                for code in confirm_codes[row.label]:
                    if isinstance(confirmed[code], str):
                        raise SweepError(f"confirming run, code {code}: {confirmed[code]}")
                    merged[code] = confirmed[code]["difference"]
                row.answer = static_answer([merged[code] for code in codes])
            except SweepError as error:
                row.notes.append(f"confirming run: {error}")
            mixed = disagreements(confirmed)
            if mixed:
                row.remarks.append("the free decision and the sign of the held current differ at codes "
                                   + ", ".join(map(str, mixed)))
            if math.isfinite(row.answer) and abs(row.answer - row.target) > TARGET_TOLERANCE:
                row.notes.append(f"static answer {row.answer:.2f} is more than {TARGET_TOLERANCE} LSB "
                                 f"from the target")
        job = sar_jobs[row.label]
        try:
            if not (job.folder / "sar.txt").exists():
                raise SweepError(job.error or f"no SAR data ({job.folder / 'ngspice.log'})")
            row.code = sar_result(str(job.folder / "sar.txt"), vdd)["code"]
        except (SweepError, MeasureError) as error:
            row.notes.append(f"SAR run: {error}")
        if not math.isfinite(row.answer) and not row.notes:
            row.notes.append("the static sweep gives no crossing")
        if row.code is not None and math.isfinite(row.answer):
            row.error = sar_error(row.code, row.answer)
            if abs(row.error) > SAR_LIMIT:
                row.notes.append(f"SAR code is more than {SAR_LIMIT:g} LSB from the static answer")
        row.passed = not row.notes
    outcome["rows"] = rows

    try:
        if not (code0.folder / "code0.txt").exists():
            raise SweepError(code0.error or f"no data ({code0.folder / 'ngspice.log'})")
        outcome["regulation"] = regulation_result(str(code0.folder / "code0.txt"))
    except (SweepError, MeasureError) as error:
        outcome["regulation_error"] = str(error)
    outcome["seconds"] = monotonic() - started
    return outcome


def corner_passed(outcome):
    regulation = outcome["regulation"]
    return (all(row.passed for row in outcome["rows"]) and regulation is not None
            and all(load["regulates"] for load in regulation.values()) and not outcome["failures"])


# REPORT

def schematic_state():
    """Commit, uncommitted changes and a digest of the simulated sources."""
    sources = sorted(list((ROOT / "cells").glob("*.sp")) + list((ROOT / "rtl").glob("*.sv"))
                     + [BENCHES / "fixture.sp"] + sorted(BENCHES.glob("calsweep_*.sp")))
    return doctools.source_state(ROOT, sources, ["cells", "rtl", "benches"])


def answer_text(answer):
    if math.isnan(answer):
        return "none"
    if answer == math.inf:
        return "above 63"
    if answer == -math.inf:
        return "below 0"
    return f"{answer:.2f}"


def corner_section(outcome):
    corner = outcome["corner"]
    mos, res, cap, temp, vdd = CORNERS[corner]
    title = f"Results at {corner}"
    lines = [title, "-" * len(title), "",
             f"Models {mos}, {res} and {cap} at {temp} C and {vdd} V. The corner took "
             f"{outcome['seconds'] / 60:.0f} minutes of wall time, with {outcome['workers']} simulations at once "
             f"and {sum(job.seconds for job in outcome['jobs']) / 60:.0f} minutes of simulation in all.", ""]

    body = []
    for row in outcome["rows"]:
        body.append([
            "none" if row.target is None else f"{row.target:g}",
            "n/a" if math.isnan(row.itest) else f"{row.itest * 1e9:.3f}",
            answer_text(row.answer),
            "none" if row.code is None else str(row.code),
            "n/a" if math.isnan(row.error) else f"{row.error:+.2f}",
            "pass" if row.passed else "FAIL",
        ])
    lines += doctools.table(["Target (LSB)", "Test current (nA)", "Static answer (LSB)", "SAR code", "Error (LSB)",
                    "Result"], body)
    lines.append("")
    for title, key in (("Failures", "failures"), ("Remarks", "remarks")):
        notes = list(outcome[key])
        for row in outcome["rows"]:
            name = "no test current" if row.target is None else f"target {row.target:g}"
            notes += [f"{name}: {note}." for note in getattr(row, "notes" if key == "failures" else key)]
        if notes:
            lines += [f"{title}:", ""] + [f"- {note}" for note in notes] + [""]

    lines.append("Regulation with the code tied to 000000 and the calibration off:")
    lines.append("")
    if outcome["regulation"] is None:
        lines.append(f"- the run failed: {outcome['regulation_error']}.")
    else:
        body = [[load, f"{result['mean']:.4f}", f"{result['low']:.4f} to {result['high']:.4f}",
                 "yes" if result["regulates"] else "no"] for load, result in outcome["regulation"].items()]
        lines += doctools.table(["Load", "VOUT mean (V)", "VOUT range (V)", "Regulates"], body)
    lines.append("")

    lines.append("Base sweep, no test current:")
    lines.append("")
    body = []
    for code in range(CODES):
        point = outcome["base"].get(code, "not run")
        if isinstance(point, str):
            body.append([str(code), "failed", "", "", "", "", ""])
            continue
        body.append([str(code), f"{point['difference'] * 1e9:.3f}", f"{point['drift'] * 1e9:.3f}",
                     f"{point['ripple'] * 1e9:.3f}",
                     f"{point['offset'] * 1e3:+.1f}", f"{point['below']:.2f}", f"{point['vout_pp'] * 1e3:.1f}"])
    lines += doctools.table(["Code", "Net current (nA)", "Drift (nA)", "Ripple (nA)", "Y - VREF (mV)", "Time below",
                    "VOUT pp (mV)"], body)
    failed = [(code, point) for code, point in outcome["base"].items() if isinstance(point, str)]
    if failed:
        lines.append("")
        lines += [f"- code {code}: {point}." for code, point in failed]
    return lines + [""]


def report(outcomes, command):
    commit, changed, digest = schematic_state()
    state = f"commit {commit}"
    if changed:
        state += " with uncommitted changes to " + ", ".join(changed)
    corners = ", ".join(outcome["corner"] for outcome in outcomes)
    lines = [
        "Calibration sweep",
        "=================",
        "",
        "This file is generated by scripts/calsweep.py and is rewritten by ``make calsweep``, so it "
        "should not be edited by hand.",
        "",
        "The start-up calibration sets the dead-zone DAC code by a SAR search on the replica. We check "
        "the code that the SAR finds against a static sweep of all 64 codes, as design-review finding "
        "DR6 asks.",
        "",
        "Static sweep",
        "------------",
        "",
        "Every code is simulated on its own for 6 us from power-up, with the bits driven by kit "
        "buffers, CAL high, TRST low and VOUT loaded at 1 mA. Two copies of ldo_core run side by side:",
        "",
        "- in the free copy Y moves as it does in a trial, and its mean against VREF over the last "
        "2 us gives the decision,",
        "- in the held copy a test probe holds Y at the VREF level and carries the net current at Y, "
        "that is the MN3 copy's current less I_T and less the test current.",
        "",
        "A positive net current pulls Y down, so the comparator keeps the trial bit. The static answer "
        "is the last code with a positive net current plus the fraction at which the current, "
        "interpolated linearly, reaches zero on the way to the next code. An ideal SAR returns its "
        "integer part.",
        "",
        "The ring amplifier limit-cycles at many codes, and the replica shares VDZ, NB and PB with it. "
        "The net current is therefore averaged over the last 2 us. The base sweep table gives the "
        "difference between the two halves of that window (drift), the peak-to-peak ripple of the "
        "current, the share of time that the free Y spends below VREF and the peak-to-peak VOUT.",
        "",
        "Test current",
        "------------",
        "",
        "The natural answer lies wherever the circuit puts it. To place it near 0.5, 4.5, 31.5, 40.5 "
        "and 62.5 LSB the testbench, not the product, adds a current from VDD into Y in parallel with "
        "I_T. A negative value sinks current from Y. Because the held Y sits at a fixed voltage, the "
        "test current shifts every code's net current by the same amount, and it is found by "
        "bisection on the base sweep. The eight codes around the target are then simulated again "
        f"with the test current, and the static answer taken from them must lie within "
        f"{TARGET_TOLERANCE} LSB of its target. Where the base sweep's decision changes more than once "
        "near a target, no test current places the answer there. That row fails, and the calibration "
        "is still run, for information, with the current that centres the target between its two codes.",
        "",
        "Calibration",
        "-----------",
        "",
        "Each target then gets one real calibration on the ldo top level with calctl. EN and CLK "
        "(8 MHz) come through 1 kOhm, VREF through 10 kOhm, and VOUT is loaded at 1 mA by load_sink "
        f"and cout. The test current flows from {TEST_ON * 1e6:.2f} to {TEST_OFF * 1e6:.2f} us, which "
        "holds all six trials, and the code is read after READY. The SAR code c places the crossing "
        "between c and c + 1, so the error is c + 0.5 less the static answer. A row passes when the "
        f"static answer is on target and the error is within {SAR_LIMIT:g} LSB. The row without a test "
        "current checks the natural answer in the same way.",
        "",
        "With the code tied to 000000 by kit tie cells and CAL low, ldo_core is taken to regulate when "
        f"its mean VOUT lies within {VOUT_BAND * 100:g} % of {VOUT_NOMINAL} V at 100 uA and at 20 mA.",
        "",
        "Run",
        "---",
        "",
        f"The results below come from ``{command}`` on the schematic, the ring amplifier without its wire estimate and the other blocks with theirs "
        f"({state}, sources digest {digest}). They cover {corners} only.",
        "",
    ]
    if any(outcome.get("sources_changed") for outcome in outcomes):
        lines += ["The simulated sources changed while the run was going, so these results mix two "
                  "versions.", ""]
    for outcome in outcomes:
        lines += corner_section(outcome)
    return "\n".join(lines).rstrip() + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the SAR calibration with a static sweep of all codes.")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to run, repeat for several (default tt)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "calsweep"), help="run folder")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="simulations at once")
    parser.add_argument("--output", default=str(REPORT), help="generated note")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or ["tt"]
    folder = Path(arguments.folder).resolve()
    command = "scripts/calsweep.py " + " ".join(f"--corner {corner}" for corner in corners)

    if not (ROOT / "build" / "dzcal" / "dzcal_cosim.inc").exists():
        print("calsweep: build/dzcal is missing, run make cosim first", file=sys.stderr)
        return 1
    # The note is rewritten after every corner, so a later crash keeps the corners already done.
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    _, _, digest_before = schematic_state()
    outcomes = []
    for corner in corners:
        outcome = run_corner(corner, folder, arguments.jobs)
        outcome["workers"] = arguments.jobs
        outcomes.append(outcome)
        _, _, digest_after = schematic_state()
        for done in outcomes:
            done["sources_changed"] = digest_before != digest_after
        output.write_text(report(outcomes, command))
    passed = all(corner_passed(outcome) for outcome in outcomes) and digest_before == digest_after
    for outcome in outcomes:
        for row in outcome["rows"]:
            print(f"calsweep {outcome['corner']}: target {row.label}: answer {answer_text(row.answer)}, "
                  f"code {row.code}, error {row.error:+.2f}, {'pass' if row.passed else 'FAIL'} "
                  f"{'; '.join(row.notes)}")
    print(f"calsweep: wrote {arguments.output}, {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

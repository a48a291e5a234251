#!/usr/bin/env python3
import argparse
import math
import os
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
import model  # noqa: E402
import doctools  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SEEDS = (1, 2, 3)
WORKERS = 3
BENCH_MINUTES = 15
RUN_MINUTES = 20

# PROFILES
LISTEN = model.ILIGHT
HEAVY = model.IHEAVY
MIDDLE = (1e-3, 2e-3, 5e-3, 10e-3)
LEVELS = (*MIDDLE, HEAVY)
WEIGHTS = (0.15, 0.15, 0.15, 0.15, 0.4)
EDGE = model.EDGE
DURATION = 1e-3
LEAD = 20e-6                # listen before the first burst
TAIL = 20e-6                # listen after the last one
HOLD = (2e-6, 50e-6)        # each level of a burst, log-uniform
GAP = (3e-6, 100e-6)        # listen between bursts, log-uniform
MOST_LEVELS = 3

# MEASURES
BAND_LOW = 0.882
BAND_HIGH = 0.918
BAND_FROM = 10e-6
RIPPLE_WINDOW = 10e-6       # end of the last listen, for a limit cycle at 100 uA
RIPPLE_LIMIT = 10e-3        # the ripple row's limit

# RUNS
# At a 10 ns maximum step the model stopped with 'timestep too small' at ff_cold and read some
# undershoots low at tt, so the step is 2 ns. The profile with the worst undershoot is rerun at
# 10 ns to keep that comparison in the note.
MAX_STEP = 2e-9
COARSE_STEP = 10e-9
STEP_TOLERANCE = 0.03       # halved step against the normal one, share of the undershoot
PLOT_BEFORE = 10e-6
PLOT_AFTER = 50e-6
SOURCES = ("models/ldo.va", "scripts/model.py", "scripts/bursts.py", "benches/fixture.sp", "cells")
OSDI = ROOT / "build" / "models" / "ldo.osdi"


class BurstError(Exception):
    pass


# PROFILES

def log_uniform(rng, bounds):
    return float(math.exp(rng.uniform(math.log(bounds[0]), math.log(bounds[1]))))


def burst_levels(rng):
    count = int(rng.integers(1, MOST_LEVELS + 1))
    levels = []
    while len(levels) < count:
        level = float(rng.choice(LEVELS, p=WEIGHTS))
        if not levels or level != levels[-1]:
            levels.append(level)
    return levels


def profile(seed):
    """Load breakpoints (time, total load) of one packet-burst pattern."""
    rng = np.random.default_rng(seed)
    points = [(0.0, LISTEN)]
    time = LEAD
    while True:
        levels = burst_levels(rng)
        holds = [log_uniform(rng, HOLD) for _ in levels]
        gap = log_uniform(rng, GAP)
        if time + sum(holds) + (len(levels) + 1) * EDGE + TAIL > DURATION:
            break
        level = LISTEN
        for target, hold in zip(levels + [LISTEN], holds + [gap]):
            points += [(time, level), (time + EDGE, target)]
            time += EDGE + hold
            level = target
    points.append((DURATION, LISTEN))
    return points


def load_lines(points):
    """The bench's load sink with irefh carrying the load above the fixed 100 uA of irefl."""
    return [f"irefl 0 irefl {LISTEN:.9g}",
            f"irefh 0 irefh {model.pwl([(time, load - LISTEN) for time, load in points])}",
            "xload vout 0 irefl irefh load_sink"]


# MEASURES

def steps(points):
    """Start time, load before and load after of every load edge, and the profile's end."""
    if len(points) < 2:
        raise BurstError("the profile holds fewer than two points")
    try:
        times = np.array([point[0] for point in points], dtype=float)
        loads = np.array([point[1] for point in points], dtype=float)
    except (TypeError, ValueError, IndexError):
        raise BurstError("the profile is not a list of (time, load) points")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(loads)):
        raise BurstError("the profile holds NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise BurstError("the profile's times do not rise")
    found = [(float(times[i]), float(loads[i]), float(loads[i + 1])) for i in np.nonzero(np.diff(loads))[0]]
    return found, float(times[-1])


def edges(points):
    """Start time and direction (1 for light to heavy, -1 for heavy to light) of every load edge."""
    found, end = steps(points)
    return [(start, 1 if after > before else -1) for start, before, after in found], end


def check_record(time, vout, start, end):
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.ndim != 1 or time.shape != vout.shape or time.size < 2:
        raise BurstError("time and VOUT must be two records of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(vout)):
        raise BurstError("the record holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise BurstError("the record's time is not in increasing order")
    if time[0] > start or time[-1] < end * (1 - 1e-9):
        raise BurstError(f"the record covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {end:g} s")
    return time, vout


def worst_excursion(time, vout, points, direction):
    """Largest move of VOUT away from its value at the start of each edge of DIRECTION (down
    after a rising load, up after a falling one), up to the next edge, and where it starts."""
    found, end = edges(points)
    if not found:
        raise BurstError("the profile has no load edge")
    time, vout = check_record(time, vout, found[0][0], end)
    worst = None
    for number, (start, sign) in enumerate(found):
        if sign != direction:
            continue
        stop = found[number + 1][0] if number + 1 < len(found) else time[-1]
        try:
            _, values = measure.window(time, vout, start, stop, ("edge", "next edge"))
        except MeasureError as error:
            raise BurstError(str(error))
        move = values[0] - values.min() if direction > 0 else values.max() - values[0]
        if worst is None or move > worst[0]:
            worst = (float(move), start)
    if worst is None:
        raise BurstError(f"the profile has no {'rising' if direction > 0 else 'falling'} load edge")
    return worst


def worst_undershoot(time, vout, points):
    return worst_excursion(time, vout, points, 1)


def worst_overshoot(time, vout, points):
    return worst_excursion(time, vout, points, -1)


def share_above(first, second, level):
    """Share of each straight segment from FIRST to SECOND that lies above LEVEL."""
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = np.clip((level - first) / (second - first), 0, 1)
    share = np.where(second > first, 1 - crossing, crossing)
    return np.where(second == first, (first > level).astype(float), share)


def time_out_of_band(time, vout, low=BAND_LOW, high=BAND_HIGH, start=BAND_FROM):
    """Time that VOUT, straight between samples, spends outside low to high after START."""
    time, vout = check_record(time, vout, start, start)
    if not time[-1] > start:
        raise BurstError(f"the record ends at {time[-1]:g} s, not after {start:g} s")
    times, values = measure.window(time, vout, start, time[-1], ("band start", "end"))
    first, second = values[:-1], values[1:]
    outside = share_above(first, second, high) + share_above(-first, -second, -low)
    return float(np.sum(np.diff(times) * outside))


def listen_ripple(time, vout, end, window=RIPPLE_WINDOW):
    """Peak-to-peak VOUT over the last WINDOW before END."""
    time, vout = check_record(time, vout, end - window, end)
    _, values = measure.window(time, vout, end - window, end, ("ripple start", "end"))
    return float(values.max() - values.min())


def read_record(path):
    try:
        time, vout = model.columns(path, "time", ["v(vout)"])
    except model.ModelError as error:
        raise BurstError(str(error))
    return time, vout


# RUNS

@dataclass
class Run:
    corner: str
    seed: int
    max_step: float = MAX_STEP
    folder: Path = None
    error: str = ""
    seconds: float = 0.0
    undershoot: float = math.nan
    undershoot_at: float = math.nan
    overshoot: float = math.nan
    overshoot_at: float = math.nan
    out_of_band: float = math.nan
    ripple: float = math.nan


@dataclass
class Corner:
    name: str
    error: str = ""
    seconds: float = 0.0
    card: str = ""
    start: str = ""
    header: Path = None
    step_error_pct: float = math.nan
    missed: list = field(default_factory=list)
    runs: list = field(default_factory=list)


def environment():
    return dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2", ROOT=str(ROOT))


def only_line(path, prefix):
    lines = [line for line in path.read_text().splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise BurstError(f"{path} holds {len(lines)} lines starting with {prefix!r}, expected one")
    return lines[0]


def model_bench(corner, out):
    """The model bench at one corner through signoff, and the card, start line and header it leaves."""
    folder = out / corner.name
    # A failed bench can leave the card of an earlier run behind, so the folder is emptied first.
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", "signoff/ldo.toml", "model", "--corner", corner.name,
               "--out", os.path.relpath(folder, ROOT)]
    start = monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment(), capture_output=True, text=True,
                              timeout=60 * BENCH_MINUTES)
    except FileNotFoundError:
        raise BurstError("signoff not found")
    except subprocess.TimeoutExpired:
        raise BurstError(f"the model bench ran longer than {BENCH_MINUTES} minutes")
    finally:
        corner.seconds = monotonic() - start
    log = out / f"{corner.name}.log"
    log.write_text(done.stdout + done.stderr)
    # signoff sim also exits with 1 when the bench finished and one of its rows missed. The card
    # of such a run is used, and the missed rows are listed in the note.
    printed = [line for line in done.stdout.splitlines() if line.startswith(f"model {corner.name}:")]
    if "exited with" in done.stdout or not any(line.startswith(f"model {corner.name}: code=") for line in printed):
        raise BurstError(printed[0] if printed else f"the model bench printed no figures, see {log}")
    corner.missed = [line.split(",")[0].split()[1] for line in done.stdout.splitlines()
                     if line.startswith("row ") and ", missed" in line]
    if done.returncode not in (0, 1) or done.returncode == 1 and not corner.missed:
        raise BurstError(f"signoff sim exited with {done.returncode}, see {log}")
    run = folder / "spec" / "model" / corner.name
    try:
        corner.card = only_line(run / "model_card.sp", ".model ldo_fit ")
        corner.start = only_line(run / "model_start.sp", ".ic ")
    except OSError as error:
        raise BurstError(f"the model bench left no {Path(error.filename).name}")
    corner.header = run / "header.spice"
    if not corner.header.is_file():
        raise BurstError(f"the model bench left no {corner.header}")
    for line in done.stdout.splitlines():
        if line.startswith(f"model {corner.name}:") and "undershoot_error_pct=" in line:
            try:
                corner.step_error_pct = float(line.split("undershoot_error_pct=")[1].split(",")[0])
            except ValueError:
                raise BurstError(f"unreadable figure in {line!r}")


def simulate(corner, run, out):
    points = profile(run.seed)
    run.folder = out / "runs" / f"{corner.name}_{run.seed}_{run.max_step * 1e9:g}ns"
    shutil.rmtree(run.folder, ignore_errors=True)
    run.folder.mkdir(parents=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (run.folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    deck = model.model_deck(corner.header, corner.card, corner.start, load_lines(points), DURATION, 0,
                            run.max_step, "vout.txt", f"packet bursts, seed {run.seed}")
    start = monotonic()
    try:
        model.run_ngspice(run.folder / "bursts.sp", deck, environment(), minutes=RUN_MINUTES)
        time, vout = read_record(run.folder / "vout.txt")
        run.undershoot, run.undershoot_at = worst_undershoot(time, vout, points)
        run.overshoot, run.overshoot_at = worst_overshoot(time, vout, points)
        run.out_of_band = time_out_of_band(time, vout)
        run.ripple = listen_ripple(time, vout, DURATION)
    except (model.ModelError, BurstError, OSError) as error:
        run.error = str(error)
    run.seconds = monotonic() - start
    print(f"bursts {corner.name} seed {run.seed} step {run.max_step * 1e9:g} ns: "
          f"{run.error or describe(run)} ({run.seconds:.0f} s)", flush=True)


def describe(run):
    return (f"undershoot {run.undershoot * 1e3:.1f} mV, overshoot {run.overshoot * 1e3:.1f} mV, "
            f"out of band {run.out_of_band * 1e6:.2f} us, final listen ripple {run.ripple * 1e3:.1f} mV")


def run_corner(corner, out):
    try:
        model_bench(corner, out)
    except (BurstError, OSError) as error:
        corner.error = str(error)
        print(f"bursts {corner.name}: model bench failed: {corner.error}", flush=True)
        return corner
    print(f"bursts {corner.name}: model bench done in {corner.seconds:.0f} s", flush=True)
    for seed in SEEDS:
        run = Run(corner.name, seed)
        corner.runs.append(run)
        simulate(corner, run, out)
    return corner


# REPORT

def source_state():
    """Commit, uncommitted changes to the simulated sources and a digest of them."""
    files = []
    for source in SOURCES:
        path = ROOT / source
        files += sorted(path.glob("*.sp")) if path.is_dir() else [path]
    return doctools.source_state(ROOT, files + [OSDI], SOURCES)


def minutes(seconds):
    return f"{int(seconds // 60)} min {int(round(seconds % 60))} s"


def profile_summary():
    rows = []
    for seed in SEEDS:
        found, _ = steps(profile(seed))
        rising = sum(1 for _, before, after in found if after > before)
        count = sum(1 for _, before, _ in found if before == LISTEN)
        from_middle = sum(1 for _, before, after in found if before in MIDDLE and after == HEAVY)
        rows.append([str(seed), str(count), str(rising), str(len(found) - rising), str(from_middle)])
    return doctools.table(["Seed", "Bursts", "Rising edges", "Falling edges", "Middle load to 20 mA"], rows)


def figure_text(value, scale, digits):
    return "" if math.isnan(value) else f"{value * scale:.{digits}f}"


def report(corners, check, state, command, seconds, figure):
    commit, changed, digest = state
    provenance = f"commit {commit}"
    if changed:
        provenance += " with uncommitted changes to " + ", ".join(changed)
    provenance += f", sources digest {digest}"
    names = ", ".join(corner.name for corner in corners)
    lines = [
        "Packet bursts on the model",
        "==========================",
        "",
        "This file is generated by scripts/bursts.py and is rewritten by ``make bursts``, so it should not "
        "be edited by hand.",
        "",
        "The regulator feeds a packet radio, whose load sits at a listen level for most of the time and "
        "jumps to the receive or synthesizer current in short bursts. The load-step rows judge one edge from "
        "rest. Here we drive the Verilog-A model (ldo_model in models/ldo.va) with long random burst "
        "patterns, so that edges arrive while VOUT is still recovering from the one before. Every figure "
        "below comes from the model and not from the circuit.",
        "",
        "Profiles",
        "--------",
        "",
        f"Each profile is made by ``numpy.random.default_rng(seed)`` from a fixed seed ({', '.join(map(str, SEEDS))}), "
        "and the same profiles are run at every corner:",
        "",
        f"- the load listens at {LISTEN * 1e6:g} uA for {LEAD * 1e6:g} us, then bursts and gaps follow until "
        f"{DURATION * 1e3:g} ms, with at least {TAIL * 1e6:g} us of listening at the end,",
        f"- a burst holds 1 to {MOST_LEVELS} levels drawn from 1, 2, 5, 10 and 20 mA, 20 mA with probability "
        f"{WEIGHTS[-1]:g} and each middle load with {WEIGHTS[0]:g}, two neighbouring levels never being equal,",
        f"- each level is held for {HOLD[0] * 1e6:g} to {HOLD[1] * 1e6:g} us and each gap at the listen level "
        f"lasts {GAP[0] * 1e6:g} to {GAP[1] * 1e6:g} us, both log-uniform,",
        f"- every edge takes {EDGE * 1e9:g} ns.",
        "",
        "A burst that begins at a middle load and then steps to 20 mA stands for a synthesizer settling "
        "ahead of receive. The load is the bench's load_sink (benches/fixture.sp), with irefl at 100 uA and "
        "irefh carrying the rest as a PWL source.",
        "",
        *profile_summary(),
        "",
        "Measures",
        "--------",
        "",
        "- Undershoot: VOUT at the start of a rising load edge less the lowest VOUT before the next edge, "
        "worst over the rising edges. Every rise counts, middle to middle too.",
        "- Overshoot: the highest VOUT before the next edge less VOUT at the start of a falling load edge, "
        "worst over the falling edges.",
        f"- Time out of band: the total time that VOUT spends outside {BAND_LOW} to {BAND_HIGH} V "
        f"(0.9 V within 2 %) after the first {BAND_FROM * 1e6:g} us, with VOUT taken as straight between "
        "samples.",
        f"- Final ripple: VOUT peak to peak over the last {RIPPLE_WINDOW * 1e6:g} us, which lie in the closing "
        "listen stretch. It shows whether the model is left in a limit cycle at 100 uA.",
        "",
        "The model has no DC operating point, so each run starts from the rest state that the model bench "
        f"writes (model_start.sp) with ``uic``. The maximum time step is {MAX_STEP * 1e9:g} ns, and the PWL "
        "breakpoints force the solver onto every edge.",
        "",
        "Run",
        "---",
        "",
        f"The figures below come from the model, run by ``{command}`` (the command of ``make bursts``) at "
        f"{provenance}, at {names}. For each "
        "corner the model bench (``signoff sim signoff/ldo.toml model``) first fits the model to the blocks "
        f"at that corner, with at most {WORKERS} corners at once, and the corner's profiles then run one "
        f"after another. The whole run took {minutes(seconds)} of wall-clock time. Because of its length, "
        "``make bursts`` is outside CI.",
        "",
    ]
    if state[2] != check.get("digest_after", state[2]):
        lines += ["The simulated sources changed while the run was going, so these results mix two versions.", ""]

    lines += ["Model bench at each corner", "~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
              "The step undershoot error is the model bench's own check, the model's undershoot on one 100 uA "
              "to 20 mA step against the transistors' at that corner. A bench whose rows missed still leaves a "
              "card, and that card is used.", ""]
    rows = [[corner.name, "failed" if corner.error else "finished", f"{corner.seconds:.0f}",
             figure_text(corner.step_error_pct, 1, 2), ", ".join(corner.missed) or "none"] for corner in corners]
    lines += doctools.table(["Corner", "Model bench", "Time (s)", "Step undershoot error (%)", "Rows missed"], rows) + [""]

    lines += ["Results", "~~~~~~~", "",
              f"Figures from the model, ``{command}``, {provenance}.", ""]
    rows = []
    for corner in corners:
        if corner.error:
            rows += [[corner.name, str(seed), "", "", "", "", "not run", ""] for seed in SEEDS]
            continue
        for run in corner.runs:
            rows.append([corner.name, str(run.seed), figure_text(run.undershoot, 1e3, 1),
                         figure_text(run.overshoot, 1e3, 1), figure_text(run.out_of_band, 1e6, 2),
                         figure_text(run.ripple, 1e3, 1), "failed" if run.error else "finished",
                         f"{run.seconds:.0f}"])
    lines += doctools.table(["Corner", "Seed", "Worst undershoot (mV)", "Worst overshoot (mV)", "Out of band (us)",
                    "Final ripple (mV)", "Run", "Time (s)"], rows) + [""]

    failures = [f"- {corner.name}: the model bench failed: {corner.error}" for corner in corners if corner.error]
    failures += [f"- {run.corner}, seed {run.seed}: {run.error}" for corner in corners for run in corner.runs
                 if run.error]
    cycling = [f"{run.corner} seed {run.seed}" for corner in corners for run in corner.runs
               if not run.error and run.ripple > RIPPLE_LIMIT]
    if cycling:
        lines += [f"The model is left in a limit cycle at 100 uA, with more than {RIPPLE_LIMIT * 1e3:g} mV of final "
                  f"ripple, in {len(cycling)} of the runs ({', '.join(cycling)}). An edge that starts inside "
                  "such a cycle has its undershoot or overshoot measured from wherever the cycle stands at the "
                  "edge.", ""]
    if failures:
        lines += ["Failures:", "", *failures, ""]
    else:
        lines += ["Every model bench and every run finished.", ""]

    lines += ["Time step", "~~~~~~~~~", ""]
    base = check.get("base")
    if base is None:
        lines += [f"The time-step check did not run: {check.get('reason', 'no finished run')}. This counts as "
                  "a failure.", ""]
    else:
        halved, coarse = check["halved"], check["coarse"]
        lines += [
            f"We ran the profile with the worst undershoot ({base.corner}, seed {base.seed}) again at half the "
            f"step and, for comparison, at {COARSE_STEP * 1e9:g} ns. Figures from the model, ``{command}``, "
            f"{provenance}.", ""]
        rows = [[f"{run.max_step * 1e9:g}", figure_text(run.undershoot, 1e3, 2), figure_text(run.overshoot, 1e3, 2),
                 figure_text(run.out_of_band, 1e6, 2), figure_text(run.ripple, 1e3, 1),
                 "failed" if run.error else "finished"] for run in (coarse, base, halved)]
        lines += doctools.table(["Maximum step (ns)", "Worst undershoot (mV)", "Worst overshoot (mV)", "Out of band (us)",
                        "Final ripple (mV)", "Run"], rows) + [""]
        if halved.error:
            lines += [f"The run at half the step failed ({halved.error}), so the check fails.", ""]
        else:
            lines += [f"At half the step the undershoot moves by {check['change'] * 100:.2f} %, against a limit "
                      f"of {STEP_TOLERANCE * 100:g} %, so the check {'passes' if check['passed'] else 'fails'}. "
                      f"The overshoot moves by {check['overshoot_change'] * 100:.2f} % and the time out of band "
                      f"by {check['band_change'] * 100:.1f} %, which the check does not judge.", ""]
        if coarse.error:
            lines += [f"The run at {COARSE_STEP * 1e9:g} ns failed: {coarse.error}", ""]

    if figure:
        lines += ["Waveform", "~~~~~~~~", "",
                  f"VOUT and the load around the worst undershoot, {figure['corner']} and seed {figure['seed']}, "
                  f"from the model, ``{command}``, {provenance}. The dashed lines mark the 2 % band.", "",
                  ".. image:: bursts.png", ""]
    else:
        lines += ["No run finished, so there is no waveform.", ""]
    return "\n".join(lines).rstrip() + "\n"


def plot(path, run, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, vout = read_record(run.folder / "vout.txt")
    points = profile(run.seed)
    start = max(0.0, run.undershoot_at - PLOT_BEFORE)
    end = min(time[-1], run.undershoot_at + PLOT_AFTER)
    keep = (time >= start) & (time <= end)
    load_time = np.array([point[0] for point in points])
    load = np.array([point[1] for point in points])

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time[keep] * 1e6, vout[keep], color="tab:blue", linewidth=1)
    for level in (BAND_LOW, BAND_HIGH):
        upper.axhline(level, color="gray", linestyle="--", linewidth=0.8)
    upper.set_ylabel("VOUT (V)")
    upper.set_title(title, fontsize=9)
    lower.plot(load_time * 1e6, load * 1e3, color="tab:red", linewidth=1)
    lower.set_xlim(start * 1e6, end * 1e6)
    lower.set_ylabel("Load (mA)")
    lower.set_xlabel("Time (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Packet-burst load profiles on the Verilog-A model.")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corner to run, repeat for several "
                        "(default all five)")
    parser.add_argument("--out", default=str(ROOT / "build" / "bursts"), help="run folder")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "bursts.rst"), help="generated note")
    parser.add_argument("--figure", default=str(ROOT / "doc" / "bursts.png"), help="waveform")
    arguments = parser.parse_args(argv)
    names = arguments.corner or list(CORNERS)
    out = Path(arguments.out).resolve()
    command = " ".join(["python3 scripts/bursts.py", *(f"--corner {name}" for name in arguments.corner or [])])

    if not OSDI.is_file() or OSDI.stat().st_mtime < (ROOT / "models" / "ldo.va").stat().st_mtime:
        print("bursts: build/models/ldo.osdi is missing or older than models/ldo.va, run make model",
              file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    started = monotonic()
    state = source_state()

    # CORNERS
    corners = [Corner(name) for name in names]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(lambda corner: run_corner(corner, out), corners))

    # TIME STEP
    check = {}
    finished = [run for corner in corners for run in corner.runs if not run.error]
    worst = max(finished, key=lambda run: run.undershoot) if finished else None
    if worst is None:
        check["reason"] = "no profile run finished"
    else:
        corner = next(corner for corner in corners if corner.name == worst.corner)
        halved = Run(corner.name, worst.seed, max_step=MAX_STEP / 2)
        coarse = Run(corner.name, worst.seed, max_step=COARSE_STEP)
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(lambda run: simulate(corner, run, out), (halved, coarse)))
        check.update(base=worst, halved=halved, coarse=coarse, passed=False)
        if not halved.error:
            check["change"] = abs(halved.undershoot - worst.undershoot) / max(worst.undershoot, 1e-6)
            check["overshoot_change"] = abs(halved.overshoot - worst.overshoot) / max(worst.overshoot, 1e-6)
            check["band_change"] = abs(halved.out_of_band - worst.out_of_band) / max(worst.out_of_band, 1e-9)
            check["passed"] = check["change"] <= STEP_TOLERANCE
    check["digest_after"] = source_state()[2]
    seconds = monotonic() - started

    # REPORT
    figure = None
    if worst is not None:
        plot(arguments.figure, worst, f"Model at {worst.corner}, seed {worst.seed}, "
             f"commit {state[0]}: worst undershoot {worst.undershoot * 1e3:.0f} mV")
        figure = {"corner": worst.corner, "seed": worst.seed}
    Path(arguments.doc).write_text(report(corners, check, state, command, seconds, figure))

    failed = [corner.name for corner in corners if corner.error]
    failed += [f"{run.corner} seed {run.seed}" for corner in corners for run in corner.runs if run.error]
    passed = not failed and check.get("passed", False) and check["digest_after"] == state[2]
    print(f"bursts: {len(finished)} of {len(names) * len(SEEDS)} runs finished in {minutes(seconds)}; "
          f"time-step check {'passed' if check.get('passed') else 'FAILED'}; wrote {arguments.doc}")
    if failed:
        print("bursts: failed: " + ", ".join(failed))
    print(f"bursts: {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

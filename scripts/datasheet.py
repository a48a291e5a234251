#!/usr/bin/env python3
import argparse
import csv
import itertools
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# SOURCES
# Every bench that is not listed here simulates the regulator.
SOURCES = {"model": "model against extracted core", "logic": "RTL", "flow": "routed logic"}
# The model bench's block runs measure the extracted core itself.
FIGURE_SOURCES = {"model.sense_ratio": "extracted core, block runs"}
REGULATOR = "extracted core"

# Values that a deck prints several times under one name, in the order of its echo lines.
PRINTED_AT = {"regulation.vout_v": ("100 uA", "1 mA", "10 mA", "20 mA")}

# BENCH FACTS
BAND = (0.882, 0.918)       # V, 2 % about 0.9 V
EN_RISE = 1e-6              # s, EN edge in every deck
LOAD_STEP_VIEW = (9e-6, 20.2e-6)
LINE_HOLDS = (("vout_mid_start_v", 1.2), ("vout_low_v", 1.08), ("vout_mid_up_v", 1.2),
              ("vout_high_v", 1.32), ("vout_mid_down_v", 1.2))
LOGS = ("run.log", "post.log", "command.log")

README_START = "<!-- results table: written by scripts/datasheet.py -->"
README_END = "<!-- end of results table -->"
FIGURE_SIZE = (6.4, 4.0)    # in, 640 x 400 px at 100 dpi
HEADERS = ("Row", "Limit", "Typical", "Worst", "Where", "Status", "Source")
# signoff's text for a row with figures, as against the reason for a row without
FIGURE_TEXT = re.compile(r"\S+( \S+)? \((at least|at most|no limit)")


class DatasheetError(Exception):
    pass


# CONFIGURATION

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}")


def read_config(path, root):
    """Locked rows from the included limits file, then the configuration's own rows."""
    config = read_toml(path)
    include = config.get("include")
    if not include:
        raise DatasheetError(f"{path} includes no limits file")
    limits = read_toml(root / include)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{root / include} has no [[corner]]")
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = []
    for kind, table in (("locked", limits), ("own", config)):
        for spec in table.get("spec", []):
            name, figure = spec.get("name"), spec.get("figure", "")
            if not name or "." not in figure:
                raise DatasheetError(f"a [[spec]] row in {path} or its include has no name or figure")
            rows.append({
                "name": name, "kind": kind, "bench": figure.rpartition(".")[0],
                "quantity": figure.rpartition(".")[2], "unit": spec.get("unit", ""),
                "min": spec.get("min"), "max": spec.get("max"), "stretch": spec.get("stretch", False),
                "corners": spec.get("corners") or corners, "at": spec.get("at", {}),
                "samples": spec.get("samples", 0)})
    return rows, benches, corners


# RUN FOLDER

def read_values(path):
    """Rows of spec/values.csv as {row: [(value, where), ...]} in file order."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}")
    except (UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path} is not a CSV file: {error}")
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5 or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}, line {number}: expected row, where, value, unit and netlist")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {fields[0]} has no number ({fields[2]!r})")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: {fields[0]} is {fields[2]}")
        values.setdefault(fields[0], []).append((value, fields[1]))
    return values


def read_report(path):
    """Each row's status and text from the spec check: items for binding rows, notes for
    stretch rows."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}")
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON: {error}")
    try:
        spec = report["checks"]["spec"]
        judged = {item["name"]: (item["status"], item["text"]) for item in spec["items"]}
        notes = list(spec["notes"])
    except (KeyError, TypeError):
        raise DatasheetError(f"{path} has no spec check with items and notes")
    for note in notes:
        match = re.fullmatch(r"stretch row (\S+), ([^:]+): (.*)", str(note), re.DOTALL)
        if match:
            judged[match[1]] = ("pass" if match[2].startswith("met") else "fail", match[3])
    return judged


def point_folder(run, bench, where):
    """Run folder of one point, named as signoff names it."""
    return run / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def printed(folder, quantity):
    """Numbers printed as 'quantity = number' in a run folder's logs, in order."""
    found = []
    pattern = re.compile(rf"^\s*{re.escape(quantity)}\s*=\s*(\S+)", re.MULTILINE)
    for name in LOGS:
        log = folder / name
        if log.is_file():
            for word in pattern.findall(log.read_text(errors="replace")):
                try:
                    found.append(float(word))
                except ValueError:
                    pass
    return [number for number in found if math.isfinite(number)]


def expected_points(row):
    """Point names of a row, as signoff writes them: corner, conditions, then the sample."""
    conditions = [[(name, value) for value in (values if isinstance(values, list) else [values])]
                  for name, values in row["at"].items()]
    points = []
    for corner in row["corners"]:
        for combination in itertools.product(*conditions):
            words = [corner, *(f"{name}={value}" for name, value in combination)]
            if row["samples"]:
                points += [" ".join([*words, f"sample {seed}"]) for seed in range(1, row["samples"] + 1)]
            else:
                points.append(" ".join(words))
    return points


# FIGURES

def si(value, unit):
    for factor, prefix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n")):
        if abs(value) >= factor * 0.999:
            return f"{value / factor:g} {prefix}{unit}"
    return f"{value:g} {unit}"


def describe(where, row, benches, samples=None):
    """'tt iload=0.0001 sample 3' as 'tt, iload 100 uA, sample 3 of 10'."""
    words = where.split()
    if benches.get(row["bench"], {}).get("no_corners"):
        words[0] = "no corner"
    parts = [words[0]]
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            parts.append(f"sample {rest.pop(0)} of {samples or row['samples']}")
            continue
        name, _, value = word.partition("=")
        try:
            number = float(value)
        except ValueError:
            parts.append(word)
            continue
        unit = "A" if name.startswith("i") else "V" if name.startswith("v") else "C" if name == "temp" else ""
        parts.append(f"{name} {si(number, unit)}" if unit else f"{name} {number:g}")
    return ", ".join(parts)


def badness(row, value):
    """Larger is worse: how far a value lies beyond, or how near it lies to, the bound it faces."""
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        return abs(value - (low + high) / 2) / ((high - low) / 2)
    if high is not None:
        return value
    if low is not None:
        return -value
    raise DatasheetError(f"row {row['name']} has neither min nor max")


def worst(row, values):
    """The worst (value, where); the first in file order on a tie."""
    return max(values, key=lambda pair: badness(row, pair[0]))


def corner_of(where):
    return where.split()[0]


def load_label(run, row, value, where):
    """Load of a value that the deck printed several times at one point, from its log's order."""
    labels = PRINTED_AT.get(f"{row['bench']}.{row['quantity']}")
    folder = point_folder(run, row["bench"], where)
    numbers = list(dict.fromkeys(printed(folder, row["quantity"])))
    matches = [i for i, number in enumerate(numbers) if math.isclose(number, value, rel_tol=1e-6, abs_tol=1e-15)]
    if not matches:
        raise DatasheetError(f"{row['name']}: {value:g} at {where} is not printed in {folder}")
    if labels and len(numbers) == len(labels):
        return labels[matches[0]]
    return f"value {matches[0] + 1} of {len(numbers)}"


def number_text(value, unit):
    return f"{value:.4g} {unit}".strip()


def limit_text(row):
    low, high, unit = row["min"], row["max"], row["unit"]
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if high is not None:
        return f"at most {high:g} {unit}".strip()
    return f"at least {low:g} {unit}".strip()


def status_text(row, status):
    word = "met" if status == "pass" else "missed"
    return f"stretch, {word}" if row["stretch"] else word


def no_figure(run, row):
    """For a row without values: the points whose logs print no figure, and the typical figure
    where the tt run printed one."""
    missing, typical = [], None
    for where in expected_points(row):
        folder = point_folder(run, row["bench"], where)
        numbers = printed(folder, row["quantity"]) if folder.is_dir() else []
        if not numbers:
            missing.append(where)
        elif corner_of(where) == "tt" and typical is None:
            typical = worst(row, [(number, where) for number in numbers])
    return missing, typical


def summarize(run, rows, benches, values, judged):
    """One line of the table for each row."""
    lines = []
    for row in rows:
        name = row["name"]
        if name not in judged:
            raise DatasheetError(f"report.json does not judge row {name}")
        status, text = judged[name]
        if status not in ("pass", "fail", "error"):
            raise DatasheetError(f"report.json gives row {name} the status {status!r}")
        found = values.get(name, [])
        unit = row["unit"]
        entry = {"row": name + (" (stretch)" if row["stretch"] else " (own)" if row["kind"] == "own" else ""),
                 "limit": limit_text(row), "status": status_text(row, status),
                 "source": FIGURE_SOURCES.get(f"{row['bench']}.{row['quantity']}",
                                              SOURCES.get(row["bench"], REGULATOR))}
        if found:
            several = {where: sum(1 for _, other in found if other == where) for _, where in found}
            drawn = len({where for _, where in found if " sample " in where})

            def place(pair):
                value, where = pair
                label = describe(where, row, benches, drawn)
                if several[where] > 1:
                    label += ", " + load_label(run, row, value, where)
                return label

            typical = [pair for pair in found if corner_of(pair[1]) == "tt"]
            if not typical and len({corner_of(where) for _, where in found}) == 1:
                typical = found
            chosen = worst(row, typical) if typical else None
            entry["typical"] = number_text(chosen[0], unit) if chosen else "no tt figure"
            if chosen and len(typical) > 1:
                entry["typical"] += f" ({place(chosen)})"
            value, where = worst(row, found)
            entry["worst"] = number_text(value, unit)
            entry["where"] = place((value, where))
        else:
            if status == "pass" or not text.strip() or FIGURE_TEXT.match(text):
                raise DatasheetError(f"row {name} has no figure in values.csv, and report.json gives no reason")
            missing, typical = no_figure(run, row)
            entry["typical"] = number_text(typical[0], unit) if typical else "no figure"
            entry["worst"] = "no figure"
            if missing and len(missing) < len(expected_points(row)):
                entry["where"] = "no figure at " + "; ".join(describe(where, row, benches) for where in missing)
            else:
                entry["where"] = " ".join(text.split())
        lines.append(entry)
    return lines


# TABLES

def rst_text(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def rst_table(lines, run):
    text = [f".. Written by scripts/datasheet.py from {run}. Edits are lost on the next run.", "",
            ".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADERS, *([line[key] for key in ("row", "limit", "typical", "worst", "where", "status",
                                                        "source")] for line in lines)]:
        text.append(f"   * - {rst_text(cells[0])}")
        text += [f"     - {rst_text(cell)}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def markdown_table(lines, run):
    def cell(text):
        return str(text).replace("|", r"\|")
    text = [f"Written by scripts/datasheet.py from {run}.", "",
            "| " + " | ".join(HEADERS) + " |", "|---" * len(HEADERS) + "|"]
    for line in lines:
        text.append("| " + " | ".join(cell(line[key]) for key in ("row", "limit", "typical", "worst", "where",
                                                                   "status", "source")) + " |")
    return "\n".join(text) + "\n"


def splice(readme_text, table):
    """README text with the table between the two marker lines, which stay."""
    lines = readme_text.splitlines(keepends=True)
    starts = [i for i, line in enumerate(lines) if line.strip() == README_START]
    ends = [i for i, line in enumerate(lines) if line.strip() == README_END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DatasheetError(f"the README needs '{README_START}' once, followed by '{README_END}' once")
    return "".join(lines[:starts[0] + 1]) + "\n" + table + "\n" + "".join(lines[ends[0]:])


# CURVES

def columns(path, scale, names):
    try:
        header, data = measure.read_table(path, scale)
        return data[:, 0], [measure.real_column(path, header, data, name) for name in names]
    except MeasureError as error:
        raise DatasheetError(str(error))


def loop_gain(path):
    try:
        header, data = measure.read_table(path, "frequency")
        return data[:, 0], measure.complex_column(path, header, data, "loop")
    except MeasureError as error:
        raise DatasheetError(str(error))


def bench_folder(run, bench):
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder} does not exist")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def title(axis, text, run):
    axis.set_title(f"{text[0].upper()}{text[1:]}\n{run}", fontsize=8)


def curve_load_step(run, values, out, name):
    bench_folder(run, "load_step")
    shown = ["tt"]
    if values.get("undershoot"):
        corner = corner_of(max(values["undershoot"], key=lambda pair: pair[0])[1])
        if corner != "tt":
            shown.append(corner)
    else:
        print("datasheet: undershoot has no figure, so the load step is drawn at tt alone", file=sys.stderr)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner in shown:
        time, (vout,) = columns(point_folder(run, "load_step", corner) / "load_step.txt", "time", ["v(vout)"])
        keep = (time >= LOAD_STEP_VIEW[0]) & (time <= LOAD_STEP_VIEW[1])
        label = corner if corner == "tt" else f"{corner}, worst undershoot"
        axis.plot(time[keep] * 1e6, vout[keep], linewidth=0.8, label=label)
    for level in BAND:
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.legend(fontsize=8)
    title(axis, f"100 uA to 20 mA at 10 us and back at 15.1 us, {' and '.join(shown)}", name)
    save(figure, out / "datasheet_load_step.png")
    return shown


def curve_startup(run, out, name):
    bench_folder(run, "startup")
    folder = point_folder(run, "startup", "tt")
    time, (vout, bias) = columns(folder / "startup.txt", "time", ["v(vout)", "ibias"])
    after = (time - EN_RISE) * 1e6
    keep = after >= -0.5
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    top.plot(after[keep], vout[keep], linewidth=0.8)
    for level in BAND:
        top.axhline(level, color="grey", linestyle="--", linewidth=0.6)
    top.set_ylabel("VOUT (V)")
    bottom.plot(after[keep], bias[keep] * 1e6, linewidth=0.8)
    bottom.set_ylabel("NB diode current (uA)")
    bottom.set_xlabel("time after EN (us)")
    ready = printed(folder, "t_ready_us")
    if ready:
        for axis in (top, bottom):
            axis.axvline(ready[-1], color="grey", linestyle=":", linewidth=0.8)
        top.annotate("READY", (ready[-1], top.get_ylim()[0]), fontsize=7, xytext=(3, 3),
                     textcoords="offset points")
    else:
        print(f"datasheet: {folder} prints no t_ready_us, so READY is not marked", file=sys.stderr)
    title(top, "start-up at 1 mA, tt", name)
    save(figure, out / "datasheet_startup.png")


def in_corner_order(folders, corners):
    def rank(folder):
        found = [corner for corner in corners if folder.name == corner or folder.name.startswith(corner + "_")]
        return (corners.index(max(found, key=len)) if found else len(corners), folder.name)
    return sorted(folders, key=rank)


def point_label(folder_name):
    """'tt_iload_0.0001' as 'tt, 100 uA'."""
    corner, _, load = folder_name.partition("_iload_")
    try:
        return f"{corner}, {si(float(load), 'A')}" if load else corner
    except ValueError:
        return folder_name


def curve_line(run, corners, out, name):
    folders = in_corner_order([path for path in bench_folder(run, "line").iterdir() if path.is_dir()], corners)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    shown = []
    for folder in folders:
        levels = [printed(folder, quantity) for quantity, _ in LINE_HOLDS]
        if not all(levels):
            print(f"datasheet: {folder} prints no settled VOUT for every hold, so it is not drawn",
                  file=sys.stderr)
            continue
        supply = [vdd for _, vdd in LINE_HOLDS]
        axis.plot(supply, [found[-1] * 1e3 for found in levels], marker="o", linewidth=0.8, label=folder.name)
        shown.append(folder.name)
    if not shown:
        raise DatasheetError(f"no run under {run / 'spec' / 'line'} prints the settled VOUT of its holds")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("VOUT (mV)")
    axis.legend(fontsize=8)
    title(axis, f"line at 10 mA, VOUT at the end of each hold, {', '.join(shown)}", name)
    save(figure, out / "datasheet_line.png")
    return shown


def curve_loop(run, corners, out, name):
    folders = in_corner_order([path for path in bench_folder(run, "stability").iterdir() if path.is_dir()], corners)
    made = [folder for folder in folders if (folder / "stability_ac.txt").is_file()]
    for folder in folders:
        if folder not in made:
            print(f"datasheet: {folder} holds no stability_ac.txt", file=sys.stderr)
    if not made:
        print("datasheet: no stability run wrote a loop gain, so there is no loop gain curve", file=sys.stderr)
        return []
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for folder in made:
        frequency, loop = loop_gain(folder / "stability_ac.txt")
        label = point_label(folder.name)
        top.semilogx(frequency, 20 * np.log10(np.abs(loop)), linewidth=0.8, label=label)
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), linewidth=0.8, label=label)
    top.axhline(0, color="grey", linestyle="--", linewidth=0.6)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=7)
    title(top, "loop gain, code tied, loop broken at the stage-1 input", name)
    save(figure, out / "datasheet_loop_gain.png")
    return [point_label(folder.name) for folder in made]


def curves_rst(name, load_corners, line_corners, loop_points):
    """Figure directives with captions that name the run."""
    source = (f"From {name}, on the extracted core (the ring amplifier from its layout's extraction, "
              "the other blocks from their schematics).")
    entries = [("datasheet_load_step.png",
                f"Load step from 100 uA to 20 mA and back at {' and '.join(load_corners)}. {source} "
                "The dashed lines are the 2 % band.")]
    entries.append(("datasheet_startup.png",
                    f"Start-up at 1 mA and tt, VOUT and the NB diode current of the bias after EN. {source} "
                    "The dotted line marks READY."))
    entries.append(("datasheet_line.png",
                    f"Settled VOUT at the end of each supply hold at 10 mA, {', '.join(line_corners)}. {source}"))
    if loop_points:
        entries.append(("datasheet_loop_gain.png",
                        f"Loop gain with the code tied, {'; '.join(loop_points)}. {source}"))
    text = [f".. Written by scripts/datasheet.py from {name}. Edits are lost on the next run.", ""]
    for image, caption in entries:
        text += [f".. figure:: {image}", "   :width: 640px", "", f"   {caption}", ""]
    return "\n".join(text)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table and curves from a sign-off run")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "signoff" / "ldo"), type=Path)
    parser.add_argument("--run", required=True, help="name of the run, for the titles and the table")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "ldo.toml"), type=Path)
    parser.add_argument("--out", default=str(ROOT / "doc"), type=Path)
    parser.add_argument("--readme", type=Path, help="README to receive the Markdown table between its markers")
    args = parser.parse_args(argv)
    name = " ".join(args.run.split())

    try:
        if not name:
            raise DatasheetError("--run is empty")
        if not args.folder.is_dir():
            raise DatasheetError(f"{args.folder} does not exist")
        rows, benches, corners = read_config(args.config, ROOT)
        values = read_values(args.folder / "spec" / "values.csv")
        judged = read_report(args.folder / "report.json")
        unknown = sorted(set(values) - {row["name"] for row in rows})
        if unknown:
            raise DatasheetError(f"values.csv holds rows that {args.config} does not: {', '.join(unknown)}")
        lines = summarize(args.folder, rows, benches, values, judged)
        readme = None
        if args.readme:
            try:
                readme = splice(args.readme.read_text(), markdown_table(lines, name))
            except OSError as error:
                raise DatasheetError(f"can't read {args.readme}: {error.strerror}")

        args.out.mkdir(parents=True, exist_ok=True)
        load_corners = curve_load_step(args.folder, values, args.out, name)
        curve_startup(args.folder, args.out, name)
        line_corners = curve_line(args.folder, corners, args.out, name)
        loop_points = curve_loop(args.folder, corners, args.out, name)
        (args.out / "datasheet_rows.rst").write_text(rst_table(lines, name))
        (args.out / "datasheet_curves.rst").write_text(curves_rst(name, load_corners, line_corners, loop_points))
        if readme is not None:
            args.readme.write_text(readme)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

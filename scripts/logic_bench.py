#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/dzcal.sv"]
BENCHES = [
    ("dzcal_tb", "tests/logic/dzcal_tb.sv", "failures"),
    ("dzcal_reset", "tests/logic/dzcal_reset_tb.sv", "unknowns"),
]


class BenchError(Exception):
    pass


def last_figure(text, name):
    """Value of the 'name = N' line that a bench prints last."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"no output, expected '{name} = N' last")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if not match:
        raise BenchError(f"last line is {lines[-1]!r}, expected '{name} = N'")
    return int(match.group(1))


def run(command, log_path):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"can't run {command[0]}: {error.strerror}")
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")

        figures = []
        for top, bench, figure in BENCHES:
            image = work / f"{top}.vvp"
            image.unlink(missing_ok=True)
            run(["iverilog", "-g2012", "-o", str(image), *RTL, bench], work / f"{top}.compile.log")
            output = run(["vvp", "-n", str(image)], work / f"{top}.log")
            figures.append((figure, last_figure(output, figure)))
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

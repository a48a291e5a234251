#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

TARGETS = (0, 1, 31, 32, 62, 63)
DECK = Path(__file__).resolve().with_name("calctl_tb.sp")
ROOT = DECK.parents[2]
RESULT = re.compile(
    r"^calctl_tb target=(\S+) code=(\S+) ready_us=(\S+) failed=(\S+)\s*$", re.MULTILINE
)


def run_target(target, run_dir, supply, timeout):
    command = ["ngspice", "-b", "-D", f"target={target}"]
    if supply is not None:
        command += ["-D", f"supply={supply}"]
    command.append(str(DECK))
    environment = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT))
    log = run_dir / f"calctl_tb_{target}.log"

    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=run_dir, env=environment, capture_output=True,
                                text=True, timeout=timeout)
        output = result.stdout + result.stderr
        returncode = result.returncode
    except (OSError, subprocess.TimeoutExpired) as error:
        output = f"ngspice did not run: {error}\n"
        returncode = None
    seconds = time.monotonic() - start
    log.write_text(output)

    # One result line, for this target, with no failed check
    lines = RESULT.findall(output)
    if returncode != 0 or len(lines) != 1:
        return False, f"no result line (exit {returncode}), see {log}", seconds
    reported, code, ready_us, failed = lines[0]
    try:
        matches = int(float(reported)) == target and int(float(code)) == target
        clean = int(float(failed)) == 0
        ready = float(ready_us)
    except ValueError:
        return False, f"garbled result line, see {log}", seconds
    ready_text = f"ready at {ready:.3f} us" if ready > 0 else "ready not seen"
    summary = f"code {code}, {ready_text}, {failed} failed checks"
    return matches and clean, summary, seconds


def main():
    parser = argparse.ArgumentParser(description="Run calctl_tb.sp for each target code.")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "calctl_tb")
    parser.add_argument("--targets", type=int, nargs="+", default=list(TARGETS))
    parser.add_argument("--supply", type=float, help="VDD in volts (default: the deck's 1.2)")
    parser.add_argument("--timeout", type=float, default=300, help="seconds for each run")
    args = parser.parse_args()

    # Run folder with the kit's init file
    args.run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, args.run_dir / ".spiceinit")

    passed = failed = 0
    for target in args.targets:
        ok, summary, seconds = run_target(target, args.run_dir, args.supply, args.timeout)
        print(f"target {target:2d}: {summary}, {seconds:.1f} s: {'pass' if ok else 'FAIL'}")
        if ok:
            passed += 1
        else:
            failed += 1

    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())

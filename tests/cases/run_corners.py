#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# CORNERS
# name: MOS, resistor, capacitor, temperature, supply
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 1.2),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", -40, 1.08),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 85, 1.08),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", -40, 1.32),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 85, 1.32),
    # crossings outside the signoff set: passives against transistors, supply against speed
    "ss_cold_bcs": ("mos_ss", "res_bcs", "cap_bcs", -40, 1.08),
    "ss_hot_bcs": ("mos_ss", "res_bcs", "cap_bcs", 85, 1.32),
    "ff_cold_wcs": ("mos_ff", "res_wcs", "cap_wcs", -40, 1.08),
    "ff_hot_wcs": ("mos_ff", "res_wcs", "cap_wcs", 85, 1.08),
    "ff_hot_low": ("mos_ff", "res_bcs", "cap_bcs", 85, 1.08),
    "ss_cold_high": ("mos_ss", "res_wcs", "cap_wcs", -40, 1.32),
}
SIGNOFF = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

RESULT = re.compile(r"^RESULT (\w+) (\S+)\s*$")


def corner_deck(text, corner):
    """Replace the CORNER block of a deck with the settings of one corner."""
    mos, res, cap, temp, vdd = CORNERS[corner]
    if text.count("* CORNER\n") != 1 or text.count("* END CORNER\n") != 1:
        raise ValueError("deck has no single CORNER block")
    head, rest = text.split("* CORNER\n")
    block, tail = rest.split("* END CORNER\n")
    swaps = [(r"\bmos_(tt|ss|ff)\b", mos), (r"\bres_(typ|wcs|bcs)\b", res),
             (r"\bcap_(typ|wcs|bcs)\b", cap), (r"^\.temp .*$", f".temp {temp}"),
             (r"^\.param vsupply=.*$", f".param vsupply={vdd}"),
             (r"^\.param check_iq=.*$", f".param check_iq={int(corner == 'tt')}")]
    for pattern, value in swaps:
        block, count = re.subn(pattern, value, block, flags=re.M)
        if count != 1:
            raise ValueError(f"CORNER block must hold exactly one match of {pattern}")
    return head + "* CORNER\n" + block + "* END CORNER\n" + tail


def parse_results(log):
    """RESULT lines of a log as a dict; a missing or garbled figure raises."""
    results = {}
    for line in log.splitlines():
        if line.startswith("RESULT"):
            match = RESULT.match(line)
            if not match:
                raise ValueError(f"garbled result line: {line!r}")
            results[match.group(1)] = float(match.group(2))
    if not results:
        raise ValueError("the log holds no RESULT line")
    return results


def run(deck, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ["PDK_ROOT"])
    shutil.copy(pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    # The copy stays beside the original so that its relative includes still resolve.
    copy = deck.parent / f".{deck.stem}_{corner}.sp"
    copy.write_text(corner_deck(deck.read_text(), corner))
    try:
        env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", str(copy)], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=3600)
    finally:
        copy.unlink()
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}_{corner}.log").write_text(log)
    passed = result.returncode == 0 and "\nPASS" in log
    return passed, parse_results(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a block testbench at several corners.")
    parser.add_argument("deck")
    parser.add_argument("corners", nargs="*", default=SIGNOFF)
    parser.add_argument("--folder", default=None, help="run folder (default /tmp/<deck>_run)")
    args = parser.parse_args(argv)
    deck = Path(args.deck).resolve()
    folder = Path(args.folder or f"/tmp/{deck.stem}_run")
    failures = 0
    for corner in args.corners:
        try:
            passed, results = run(deck, corner, folder)
        except ValueError as error:
            passed, results = False, {}
            print(f"{corner:14s} ERROR {error}")
        failures += not passed
        figures = "  ".join(f"{name}={value:.4g}" for name, value in results.items())
        print(f"{corner:14s} {'PASS' if passed else 'FAIL'}  {figures}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

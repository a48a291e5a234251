"""The schematic of a drawn cell with the wiring capacitance of its extraction added.

A trial of a changed circuit runs on the schematic, so that new devices need no layout, while
the nets it shares with the drawn cell carry the capacitance that Magic extracted for them.
Each extracted capacitor between two nets that the schematic also names becomes a kit
cparasitic instance before the cell's .ends; capacitors to nets that the schematic does not
name (inside drawn devices, or wiring that the change removes) are left out and counted.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devnames  # noqa: E402


class WiringError(Exception):
    pass


def schematic_nets(text, cell):
    """Ports and element nodes of subcircuit CELL, lowercased."""
    ports = None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word.lower() for word in words[2:] if "=" not in word]
    if ports is None:
        raise WiringError(f"no subcircuit {cell} in the schematic")
    try:
        lines = devnames.subckt_lines(text, cell)
    except devnames.DevnamesError as error:
        raise WiringError(str(error)) from None
    nets = set(ports)
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].lower().startswith("x") or len(words) < 3:
            raise WiringError(f"not a subcircuit instance: {line!r}")
        nets.update(word.lower() for word in words[1:-1])
    return nets


def extracted_caps(text):
    """(net, net, farad) for every two-terminal C line of the extraction."""
    caps = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise WiringError(f"can't read the capacitor line {line.strip()!r}")
        try:
            value = devnames.number(words[3])
        except devnames.DevnamesError as error:
            raise WiringError(f"{line.strip()!r}: {error}") from None
        if value < 0:
            raise WiringError(f"{line.strip()!r}: negative capacitance")
        caps.append((words[1].lower(), words[2].lower(), value))
    if not caps:
        raise WiringError("the extraction holds no capacitor")
    return caps


def wired(schematic, extracted, cell, source):
    nets = schematic_nets(schematic, cell)
    kept, left = [], 0
    for first, second, value in extracted_caps(extracted):
        if first in nets and second in nets and first != second:
            kept.append((first, second, value))
        else:
            left += 1
    if not kept:
        raise WiringError("no extracted capacitor joins two nets of the schematic")
    lines = [f"* WIRING FROM THE EXTRACTION: {len(kept)} capacitors of {source} between nets of this",
             f"* schematic, written by scripts/wiring.py; {left} to nets that it does not name are left out."]
    lines += [f"xcwire{i} {a} {b} cparasitic c={value:.4g}" for i, (a, b, value) in enumerate(kept)]
    out, done = [], False
    for line in schematic.splitlines():
        words = line.split()
        if not done and words and words[0].lower() == ".ends" and (len(words) == 1 or words[1].lower() == cell.lower()):
            out += lines
            done = True
        out.append(line)
    if not done:
        raise WiringError(f"no .ends of {cell}")
    return "\n".join(out) + "\n", len(kept), left


def main(argv=None):
    top = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    top.add_argument("--schematic", required=True)
    top.add_argument("--extracted", required=True)
    top.add_argument("--cell", required=True)
    top.add_argument("--out", required=True)
    arguments = top.parse_args(argv)
    try:
        schematic = Path(arguments.schematic).read_text()
        extracted = Path(arguments.extracted).read_text()
        text, kept, left = wired(schematic, extracted, arguments.cell, arguments.extracted)
    except (OSError, WiringError) as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"wiring.py: {kept} capacitors kept, {left} left out, {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Extracted names of chosen devices of a drawn cell, as a .control include that sets dev_NAME.

Magic numbers the devices of a flat extraction, so a bench that probes a device current of the
drawn core takes the name from here.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


class DevnamesError(Exception):
    pass


def number(text):
    try:
        return measure.spice_number(text)
    except argparse.ArgumentTypeError:
        raise DevnamesError(f"'{text}' is not a number") from None


def subckt_lines(text, cell):
    """The element lines of subcircuit CELL, with continuations joined and comments cut."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.strip())
    bodies, body = [], None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            body = []
        elif words[0].lower().startswith(".ends") and body is not None:
            bodies.append(body)
            body = None
        elif body is not None and not line.startswith("*"):
            body.append(line)
    if len(bodies) > 1:
        raise DevnamesError(f"subcircuit {cell} is defined {len(bodies)} times")
    if not bodies:
        raise DevnamesError(f"no complete subcircuit {cell}")
    if not bodies[0]:
        raise DevnamesError(f"subcircuit {cell} holds no device")
    return bodies[0]


def mos_devices(lines):
    """name -> (model, drain, gate, source, bulk, w, l) for every four-terminal MOS line."""
    devices = {}
    for line in lines:
        words = line.split()
        plain = [word for word in words if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if len(plain) != 6 or not plain[5].lower().startswith(("sg13_lv_nmos", "sg13_lv_pmos",
                                                                "sg13_hv_nmos", "sg13_hv_pmos")):
            continue
        if "w" not in values or "l" not in values:
            raise DevnamesError(f"{plain[0]}: no w or l in '{line}'")
        name = plain[0].lower()
        if name in devices:
            raise DevnamesError(f"device {name} appears twice")
        drain, gate, source, bulk = (node.lower() for node in plain[1:5])
        devices[name] = (plain[5].lower(), drain, gate, source, bulk, number(values["w"]),
                         number(values["l"]))
    return devices


def same_size(a, b):
    return abs(a - b) <= 1e-3 * max(abs(a), abs(b))


def extracted_pieces(device, extracted):
    """The extracted devices that together are DEVICE: same model, gate, bulk and length, drain
    and source in either order, and the same total width."""
    model, drain, gate, source, bulk, width, length = device
    pieces = [name for name, (m, d, g, s, b, w, l) in extracted.items()
              if m == model and g == gate and b == bulk and same_size(l, length)
              and {d, s} == {drain, source}]
    if not pieces:
        raise DevnamesError("no extracted device on its nets")
    total = sum(extracted[name][5] for name in pieces)
    if not same_size(total, width):
        raise DevnamesError(f"extracted devices on its nets are {total * 1e6:g} um wide in all, "
                            f"not {width * 1e6:g} um")
    return sorted(pieces)


def extracted_name(device, extracted):
    """The one extracted device that is DEVICE. A device drawn in several pieces can't be probed as one."""
    pieces = extracted_pieces(device, extracted)
    if len(pieces) != 1:
        raise DevnamesError(f"drawn as {len(pieces)} devices ({' '.join(pieces)})")
    return pieces[0]


def names(schematic_text, extracted_text, cell, wanted, whole=True):
    """Extracted name of each wanted device, or with whole=False the list of its pieces."""
    schematic = mos_devices(subckt_lines(schematic_text, cell))
    extracted = mos_devices(subckt_lines(extracted_text, cell))
    found = {}
    for name in wanted:
        key = name.lower()
        if key not in schematic:
            raise DevnamesError(f"{name}: not a MOS device of {cell} in the schematic")
        try:
            found[key] = (extracted_name if whole else extracted_pieces)(schematic[key], extracted)
        except DevnamesError as error:
            raise DevnamesError(f"{name}: {error}") from None
    return found


def include(found):
    lines = [".control"] + [f"set dev_{name} = {extracted}" for name, extracted in found.items()]
    return "\n".join(lines + [".endc", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--device", action="append", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in (args.schematic, args.extracted):
            try:
                texts.append(Path(path).read_text())
            except OSError as error:
                raise DevnamesError(f"can't read {path}: {error.strerror}") from None
        found = names(texts[0], texts[1], args.cell, args.device)
    except DevnamesError as error:
        print(f"devnames: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(include(found))
    for name, extracted in found.items():
        print(f"{name} = {extracted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Parallel transistors of an extracted netlist merged into one instance each, with m and mult.

Magic writes every finger of a drawn block as a transistor of its own, which makes the
pass array 400 instances and the test sink over 800. Fingers with the same gate, bulk,
model, width and length between the same two nets are one device to the circuit, so they
are written as one instance of m fingers. mult carries the count into the kit's mismatch
terms (which divide by sqrt(l w mult)), so a mismatch draw has the spread of the average
of m fingers, as the schematics' own m and mult have. Junction areas and perimeters are
averaged after turning each finger to the group's drain, so their totals are unchanged.
Every other line is copied as it is."""

import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTIONS = ("ad", "as", "pd", "ps")
MERGED_PARAMETERS = set(JUNCTIONS) | {"w", "l"}


def number(text):
    """A SPICE number with its scale suffix (1.5k, 3meg, 2u)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def transistor(tokens, where):
    """(name, drain, gate, source, bulk, model, parameters) of an X line of a kit FET, or None."""
    if len(tokens) < 6 or tokens[0][0] not in "Xx" or "fet" not in tokens[5]:
        return None
    parameters = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals:
            raise ValueError(f"{where}: '{token}' in a transistor's parameters")
        parameters[key.lower()] = value
    missing = MERGED_PARAMETERS - set(parameters)
    if missing:
        raise ValueError(f"{where}: transistor {tokens[0]} has no {', '.join(sorted(missing))}")
    return tokens[0], tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], parameters


def merged_line(group):
    name, drain, gate, source, bulk, model, width, length = group[0][:8]
    count = len(group)
    average = {key: sum(finger[8][key] for finger in group) / count for key in JUNCTIONS}
    junctions = " ".join(f"{key}={average[key]:.9g}" for key in JUNCTIONS)
    return f"{name} {drain} {gate} {source} {bulk} {model} {junctions} w={width:.9g} l={length:.9g} mult={count} m={count}"


def merge(lines):
    """The lines with the parallel fingers of each subcircuit merged, in the order of their first finger."""
    out, groups = [], {}

    def flush():
        for position, group in groups.values():
            out[position] = merged_line(group)
        groups.clear()

    for number_, line in enumerate(lines, start=1):
        tokens = line.split()
        if tokens and tokens[0].startswith("+"):
            raise ValueError(f"line {number_}: continuation lines are not read")
        device = transistor(tokens, f"line {number_}") if tokens else None
        if device is None or set(device[6]) != MERGED_PARAMETERS:
            if tokens and tokens[0].lower() == ".ends":
                flush()
            out.append(line)
            continue

        name, drain, gate, source, bulk, model, parameters = device
        junctions = {key: number(parameters[key]) for key in JUNCTIONS}
        if source < drain:
            drain, source = source, drain
            junctions = {"ad": junctions["as"], "as": junctions["ad"], "pd": junctions["ps"], "ps": junctions["pd"]}
        width, length = number(parameters["w"]), number(parameters["l"])
        key = (drain, gate, source, bulk, model.lower(), round(width, 6), round(length, 6))
        if key not in groups:
            groups[key] = (len(out), [])
            out.append(None)
        groups[key][1].append((name, drain, gate, source, bulk, model, width, length, junctions))
    if groups:
        raise ValueError("transistors after the last .ends")
    return out


def merge_file(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise FileNotFoundError(f"{source}: no such file")
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{source}: no subcircuit")
    merged = merge(lines)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with its parallel fingers merged by ferrule.merge\n" + "\n".join(merged) + "\n")
    before = sum(1 for line in lines if transistor(line.split(), source) is not None)
    after = sum(1 for line in merged if transistor(line.split(), target) is not None)
    return before, after


def main(arguments):
    """python3 -m ferrule.merge SOURCE_DIR TARGET_DIR CELL [CELL ...]"""
    if len(arguments) < 3:
        print("usage: python3 -m ferrule.merge SOURCE_DIR TARGET_DIR CELL [CELL ...]", file=sys.stderr)
        return 1
    source, target, cells = Path(arguments[0]), Path(arguments[1]), arguments[2:]
    try:
        for cell in cells:
            before, after = merge_file(source / f"{cell}.spice", target / f"{cell}.spice")
            print(f"{cell}: {before} transistors as {after} instances")
    except (OSError, ValueError) as error:
        print(f"ferrule.merge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Loop gain broken at the error amplifier's input gates, inside the flat macro or inside the amplifier's own netlist."""

import math
import os
import re
import sys
from pathlib import Path

from ferrule import print_figures
from ferrule.loop import CASES, measure
from ferrule.model import FIGURE, ROOT, deck, run_spice

TOP = "ferrule"
NET = "fb"
BROKEN = "fb_x"
# the same break on the leaf netlists: inside the amplifier, whose inn port the top ties to fb
AMPLIFIER, INPUT, INPUT_BROKEN = "ferrule_ea", "inn", "inn_x"
PARAMETER = re.compile(r"[^\s=]+=[^\s=]+")
COUNT = re.compile(r"[1-9]\d*")
DEFAULTS = {"esr": 0.1, "iload": 10e-3}
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")


def records(lines):
    """Each element of the netlist as a list of (line index, start, end, token), continuation lines joined."""
    found = []
    for index, line in enumerate(lines):
        stripped = line.lstrip()
        if not stripped.strip() or stripped[0] == "*":
            continue
        offset = len(line) - len(stripped)
        continued = stripped[0] == "+"
        if continued:
            if not found:
                raise ValueError(f"line {index + 1}: a continuation line with nothing before it")
            offset += 1
        content = re.split(r";|\s\$", line[offset:], maxsplit=1)[0]
        tokens = [(index, offset + match.start(), offset + match.end(), match.group())
                  for match in re.finditer(r"\S+", content)]
        if continued:
            found[-1] += tokens
        elif tokens:
            found.append(tokens)
    return found


def top_cell(elements, cell):
    """The .subckt line of cell and the elements inside it, nested subcircuits left out."""
    header, body, depth, inside = None, [], 0, False
    for element in elements:
        keyword = element[0][3].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and len(element) > 1 and element[1][3].lower() == cell:
                if header:
                    raise ValueError(f"line {element[0][0] + 1}: subckt {cell} is defined twice")
                header, inside = element, True
            continue
        if keyword == ".ends":
            depth -= 1
            if depth < 0:
                raise ValueError(f"line {element[0][0] + 1}: .ends without .subckt")
            if depth == 0:
                inside = False
            continue
        if inside and depth == 1:
            body.append(element)
    if not header:
        raise ValueError(f"no subckt {cell} in the netlist")
    if depth:
        raise ValueError(f"subckt {cell} or a subckt after it has no .ends")
    return header, body


def ports(header):
    names = []
    for token in header[2:]:
        if "=" in token[3] or token[3].lower() == "params:":
            break
        names.append(token)
    return names


def transistor(element):
    """The gate token of an X line of a FET and its multiplier m, or None for another X line; a garbled line raises."""
    tokens = [token[3] for token in element]
    where = f"line {element[0][0] + 1}: {tokens[0]}"
    first = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    for token in tokens[first:]:
        if not PARAMETER.fullmatch(token):
            raise ValueError(f"{where} is garbled at '{token}', a parameter is name=value")
    model, nodes = tokens[first - 1], tokens[1 : first - 1]
    if "fet" not in model.lower():
        return None
    if len(nodes) != 4:
        raise ValueError(f"{where} is garbled: {len(nodes)} nodes before model {model}, 4 expected")
    count = dict(token.lower().split("=") for token in tokens[first:]).get("m", "1")
    if not COUNT.fullmatch(count):
        raise ValueError(f"{where} is garbled: m={count} is not a whole number of devices")
    return element[2], int(count)


def break_loop(text, cell=TOP, net=NET, broken=BROKEN, net_is_port=False):
    """The netlist with the FET gates of cell on net moved to broken, and the number of gates moved.

    broken becomes a port of cell, and so does net unless net_is_port says that it is one already."""
    lines = text.splitlines(keepends=True)
    header, body = top_cell(records(lines), cell)
    # nets already taken
    names = [token[3].lower() for token in ports(header)]
    if broken in names or (net in names) != net_is_port:
        taken = broken if broken in names else net
        raise ValueError(f"subckt {cell} {'already has' if taken in names else 'has no'} port {taken}")
    for element in body:
        for index, _, _, token in element:
            if token.lower() == broken:
                raise ValueError(f"line {index + 1}: net {broken} is already in subckt {cell}")

    # gates on net, counted with their m so that one merged pair and its two fingers read the same
    gates, edits = 0, []
    for element in body:
        if element[0][3][0] not in "Xx":
            continue
        device = transistor(element)
        if device and device[0][3].lower() == net:
            (index, start, end, _), count = device
            edits.append((index, start, end, broken))
            gates += count
    if not gates:
        raise ValueError(f"no transistor of subckt {cell} has its gate on {net}")

    # ports after the last one
    index, _, end, _ = (ports(header) or header[:2])[-1]
    edits.append((index, end, end, f" {broken}" if net_is_port else f" {net} {broken}"))
    for index, start, end, new in sorted(edits, reverse=True):
        lines[index] = lines[index][:start] + new + lines[index][end:]
    return "".join(lines), gates


def broken_top():
    """The schematic top with fb and fb_x for ports, fb_x wired to the amplifier's broken input."""
    lines = (ROOT / "cells" / "ferrule.spice").read_text().splitlines()
    subckt = [k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {TOP} ")]
    amplifier = [k for k, line in enumerate(lines) if line.split()[-1:] == [AMPLIFIER]]
    if len(subckt) != 1 or len(amplifier) != 1:
        raise ValueError(f"cells/ferrule.spice: {len(subckt)} subckt lines and {len(amplifier)} {AMPLIFIER} instances")
    lines[subckt[0]] += f" {NET} {BROKEN}"
    words = lines[amplifier[0]].split()
    lines[amplifier[0]] = " ".join(words[:-1] + [BROKEN, words[-1]])
    return lines


def setting(name, default=None):
    value = os.environ.get(name, "")
    if not value:
        if default is None:
            raise ValueError(f"{name} not set")
        return default
    try:
        result = float(value)
    except ValueError:
        raise ValueError(f"{name}={value} is not a number") from None
    if not math.isfinite(result):
        raise ValueError(f"{name}={value} is not finite")
    return result


def loop_bench(leaves=False):
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = setting("SIGNOFF_VDD")
    parameters = {name: setting(f"SIGNOFF_{name.upper()}", default) for name, default in DEFAULTS.items()}

    if leaves:
        broken, gates = break_loop(netlist.read_text(), AMPLIFIER, INPUT, INPUT_BROKEN, net_is_port=True)
        top = broken_top()
    else:
        broken, gates = break_loop(netlist.read_text())
        top = []
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "ferrule_broken.spice"
    cells.write_text(broken)

    lines = deck("macro_loop.sp", [f'.include "{header}"', f'.include "{cells}"', *top])
    log = run_spice(folder, "macro_loop", lines, vdd, parameters)
    biases = [float(value) for name, value in FIGURE.findall(log) if name == "forward_bias_v"]
    if len(biases) != len(CASES):
        raise ValueError(f"{folder / 'macro_loop.log'}: forward_bias_v printed {len(biases)} times, {len(CASES)} expected")
    return measure(folder) | {"forward_bias_v": max(biases), "loop_break_gates": gates}


def main(arguments):
    try:
        if arguments not in (["loop"], ["loop", "--leaves"]):
            raise ValueError("usage: python3 -m ferrule.macro loop [--leaves]")
        missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if missing:
            raise ValueError(f"{', '.join(missing)} not set: run it as a command bench of signoff")
        print_figures(loop_bench(leaves=len(arguments) == 2))
    except (OSError, ValueError) as error:
        print(f"ferrule.macro: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

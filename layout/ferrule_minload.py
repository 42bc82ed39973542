#!/usr/bin/env python3
"""ferrule_minload: the minimum load, a leaking pass finger mirrored 1 : 150 into vout, into build/layout/."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Block, assemble, finger_part, mirror_array, nm, run_alone, strip_part  # noqa: E402

# Transistors: name, (type, drain, gate, source, W um, L um, fingers)
MINLOAD_MOS = {
    "xcascode": ("p", "mirror_in", "vout", "leak_drain", 10, 0.15, 2),
}
MINLOAD_PORTS = ["vin", "vss", "vout", "bulk"]
BLOCK = Block("ferrule_minload", MINLOAD_MOS, ports=MINLOAD_PORTS)

# 150 sink units of 2 / 2 um in six rows of 25, the diode in the third row
SINK_ROWS = [25] * 6
DIODE_AT = (2, 12)


def sink(c, x, top):
    return mirror_array(c, "n", nm(2), nm(2), SINK_ROWS, DIODE_AT, ("mirror_in", "vss", "vout", "mirror_in"),
                        x + 1300, top + 500)


def draw(layout):
    lower = [
        ("p:bulk", [finger_part("leak_drain", "vin", "vin"), strip_part(BLOCK, ["xcascode"])]),
        ("array", sink),
    ]
    return assemble(layout, BLOCK, lower, [], {})


if __name__ == "__main__":
    sys.exit(run_alone(draw))

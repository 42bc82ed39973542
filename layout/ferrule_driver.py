#!/usr/bin/env python3
"""ferrule_driver: the gate driver, its replica finger and cascode, into build/layout/."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import HEAVY_STUB, HEAVY_TRACK, Block, assemble, finger_part, run_alone, strapped_part, strip_part  # noqa: E402


# Transistors: name, (type, drain, gate, source, W um, L um, fingers)
DRIVER_MOS = {
    "xdrive": ("n", "gate", "ctrl", "vss", 12, 0.5, 2),
    "xcascode": ("p", "gate", "gate", "replica_drain", 60, 0.5, 4),
}
DRIVER_PORTS = ["vin", "vss", "ctrl", "gate"]
BLOCK = Block("ferrule_driver", DRIVER_MOS, ports=DRIVER_PORTS)


def draw(layout):
    lower = [
        ("p:vin", [finger_part("replica_drain", "gate", "vin"), strip_part(BLOCK, ["xcascode"], lvt=True)]),
        ("n", [strapped_part(BLOCK, "xdrive", lvt=True, stub=HEAVY_STUB, stripe=500)]),
    ]
    widths = {"gate": HEAVY_TRACK, "vss": HEAVY_TRACK}
    return assemble(layout, BLOCK, lower, [], widths)


if __name__ == "__main__":
    sys.exit(run_alone(draw))

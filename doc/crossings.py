#!/usr/bin/env python3
"""Write doc/crossings.md from a signoff sim run of benches/crossings.toml."""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = range(4)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

INTRO = """\
# Crossings

`make crossings` runs each block's shortest bench once at every crossing of the
specification's ranges, outside CI, with every block simulated from its drawn layout,
extracted with capacitance only. It runs the configuration benches/crossings.toml with the benches
{benches}. The 47 crossings are five processes by three supplies (1.75, 1.8 and 1.95 V) by
three temperatures (-40, 27 and 125 C), with resistors and capacitors high at ss and low at
ff, and two more with the passives set against the transistors. Our own block and envelope
rows and the specification's supply rejection and start-up rows are judged at each crossing's
own supply, except the error amplifier's, which its bench takes at 1.75 V. Where the table says "on the schematic",
signoff means that some of the bench's blocks are schematic netlists. The tables below are
written by doc/crossings.py from that run, failures included. The run was made on {run}.

## Rows

"""

BULK_TEXT = """
## Bulk gain at each crossing

The optimum k is the gain (vbulk - vin) / vin that nulls the ripple at 200 kHz in the closed
loop. The psr bench reads each code's gain over the optimum as the real part of
1 - vout(code) / vout(off), since vout is linear in k and the bulk-off case is k = 0. The table
divides the best code's k from the bulk bench by that ratio. The gds / gmbs column is the pass
bench's estimate from one finger with the gate held, which reads below the closed loop's
optimum because the driver and the error amplifier add their own supply feedthrough.
PSR is the best code's at the worse ESR end, and the improvement is the smaller of the two ESR
ends. Rout and the phase are the bulk bench's, the phase the worst over the four codes.

| Crossing | Best code | PSR (dB) | Improvement (dB) | Optimum k | gds / gmbs | k of codes 0 to 3 | Rout (kOhm) | Phase (deg) |
|---|---|---|---|---|---|---|---|---|
"""


def figures(path):
    """Every 'name = number' line of a bench log, the last value of each name."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def need(found, name, path):
    if name not in found:
        raise ValueError(f"{path}: no figure '{name}'")
    return found[name]


def crossing_row(spec, corner):
    psr_log = spec / "psr" / corner / "post.log"
    bulk_log = spec / "bulk" / corner / "run.log"
    pass_log = spec / "pass" / corner / "run.log"
    psr, bulk, pass_ = figures(psr_log), figures(bulk_log), figures(pass_log)

    best = int(need(psr, "best_code", psr_log))
    if best not in CODES:
        raise ValueError(f"{psr_log}: best_code {best} is not a code")
    ratio = need(psr, f"k{best}_over_opt", psr_log)
    if ratio <= 0:
        raise ValueError(f"{psr_log}: code {best} drives the well the wrong way (ratio {ratio})")
    gains = [need(bulk, f"k_code{code}", bulk_log) for code in CODES]
    phases = [need(bulk, f"k_deg_code{code}", bulk_log) for code in CODES]

    return {
        "corner": corner,
        "best": best,
        "psr": need(psr, "psr_200k_db", psr_log),
        "improvement": need(psr, "improvement_200k_db", psr_log),
        "optimum": gains[best] / ratio,
        "gds_gmbs": need(pass_, "k_opt", pass_log),
        "gains": gains,
        "rout": need(bulk, "rout_kohm", bulk_log),
        "phase": max(phases, key=abs),
    }


def format_row(row):
    gains = ", ".join(f"{gain:.3f}" for gain in row["gains"])
    return (f"| {row['corner']} | {row['best']} | {row['psr']:.1f} | {row['improvement']:.1f} "
            f"| {row['optimum']:.3f} | {row['gds_gmbs']:.3f} | {gains} | {row['rout']:.2f} "
            f"| {row['phase']:+.2f} |")


def summary(rows):
    worst_psr = max(rows, key=lambda row: row["psr"])
    worst_gain = min(rows, key=lambda row: row["improvement"])
    worst_rout = max(rows, key=lambda row: row["rout"])
    worst_phase = max(rows, key=lambda row: abs(row["phase"]))
    low = min(rows, key=lambda row: row["optimum"])
    high = max(rows, key=lambda row: row["optimum"])
    code_low = min(row["gains"][0] for row in rows)
    code_high = max(row["gains"][-1] for row in rows)
    shortfall = [100 * (1 - row["gds_gmbs"] / row["optimum"]) for row in rows]
    return [
        f"Worst PSR {worst_psr['psr']:.1f} dB at {worst_psr['corner']} (code {worst_psr['best']}).",
        f"Least improvement {worst_gain['improvement']:.1f} dB at {worst_gain['corner']} "
        f"(code {worst_gain['best']}).",
        f"Highest bulk output resistance {worst_rout['rout']:.2f} kOhm at {worst_rout['corner']}.",
        f"Largest bulk phase {worst_phase['phase']:+.2f} deg at {worst_phase['corner']}.",
        f"Optimum k from {low['optimum']:.3f} at {low['corner']} to {high['optimum']:.3f} at "
        f"{high['corner']}, codes from {code_low:.3f} (code 0) to {code_high:.3f} (code 3).",
        f"gds / gmbs reads {min(shortfall):.0f} to {max(shortfall):.0f}% below the optimum.",
    ]


def main(arguments):
    if len(arguments) != 4:
        print("usage: doc/crossings.py RUN_FOLDER BENCHES OUTPUT TREE", file=sys.stderr)
        return 1
    run, benches, output, tree = Path(arguments[0]), arguments[1], Path(arguments[2]), arguments[3]
    spec = run / "spec"
    corners = [corner["name"] for corner in
               tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())["corner"]]
    try:
        table = (spec / "table.md").read_text()
        rows = [crossing_row(spec, corner) for corner in corners]
    except (OSError, ValueError) as error:
        print(f"doc/crossings.py: {error}", file=sys.stderr)
        return 1

    lines = summary(rows)
    text = (INTRO.format(benches=", ".join(benches.split()), run=tree) + table.rstrip() + "\n"
            + BULK_TEXT + "\n".join(format_row(row) for row in rows) + "\n\n"
            + " ".join(lines) + "\n")
    output.write_text(text)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

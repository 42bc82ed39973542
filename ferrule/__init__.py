"""Measurements on the output of the ferrule benches: ngspice runs, the model's fit and the decoder's flow."""

import math
import sys


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def print_figures(figures):
    # check them all first, so a bad figure leaves no partial report
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a number ({value})")
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")


def run_command(module, usage, measure, arguments):
    """Print the figures of measure(*arguments); on any failure print why and return 1."""
    try:
        if len(arguments) != len(usage.split()):
            raise ValueError(f"usage: python3 -m {module} {usage}")
        print_figures(measure(*arguments))
    except (OSError, ValueError) as error:
        print(f"{module}: {error}", file=sys.stderr)
        return 1
    return 0

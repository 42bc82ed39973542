import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet_rows", ROOT / "doc" / "datasheet_rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)


def make_table(tmp_path, values=CASES / "values.csv"):
    output = tmp_path / "rows.rst"
    assert rows.main([str(CASES / "rows.toml"), str(values), str(output)]) == 0
    return output.read_text()


def entry(text, about):
    """The seven cells of one table entry."""
    lines = text.splitlines()
    start = lines.index(f"   * - {about}")
    return [line.split("- ", 1)[1] for line in lines[start:start + 7]]


def test_worst_of_a_max_row_is_the_highest(tmp_path):
    cells = entry(make_table(tmp_path), "PSR at 200 kHz")
    assert cells[1] == "at most -40 dB"
    assert cells[2] == "-55.00"
    assert cells[3] == "-38.50 (missed)"
    assert cells[4] == "-70.00"


def test_worst_of_a_min_row_is_the_lowest(tmp_path):
    cells = entry(make_table(tmp_path), "PSR improvement")
    assert cells[2] == "10.50"
    assert cells[4] == "9.000 (missed)"


def test_worst_in_either_order(tmp_path):
    swapped = tmp_path / "values.csv"
    lines = (CASES / "values.csv").read_text().splitlines()
    header, body = lines[0], lines[1:]
    swapped.write_text("\n".join([header] + body[::-1]) + "\n")
    cells = entry(make_table(tmp_path, swapped), "PSR at 200 kHz")
    assert cells[2] == "-55.00"
    cells = entry(make_table(tmp_path, swapped), "PSR improvement")
    assert cells[2] == "10.50"


def test_window_row_and_sources(tmp_path):
    text = make_table(tmp_path)
    cells = entry(text, "Sink at code 7")
    assert cells[1] == "7.4 to 10.1"
    assert cells[3] == "8.440"
    assert cells[4] == "10.50 (missed)"
    assert cells[5] == "extracted blocks"
    assert entry(text, "PSR at 200 kHz")[5] == "extracted blocks"
    undrawn = entry(text, "Undrawn block")
    assert undrawn[5] == "schematic"
    assert undrawn[3] == "6.000 (missed)"
    assert entry(text, "Pass k")[5] == "kit device"
    decoder = entry(text, "Decoder failures")
    assert decoder[5] == "RTL in Icarus"
    assert decoder[3] == "" and decoder[4] == ""


def test_missing_values_fail(tmp_path):
    assert rows.main([str(CASES / "rows.toml"), str(tmp_path / "none.csv"),
                      str(tmp_path / "rows.rst")]) == 1


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text((CASES / "values.csv").read_text().replace("-60.0", "-6O.0"))
    assert rows.main([str(CASES / "rows.toml"), str(garbled), str(tmp_path / "rows.rst")]) == 1


def test_row_without_values_fails(tmp_path):
    short = tmp_path / "values.csv"
    short.write_text("".join(line for line in (CASES / "values.csv").read_text().splitlines(True)
                             if not line.startswith("pass_k")))
    assert rows.main([str(CASES / "rows.toml"), str(short), str(tmp_path / "rows.rst")]) == 1

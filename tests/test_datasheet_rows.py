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


LEAF = """row,where,value,unit,netlist
psr_200k,tt vdd=1.8,-65.27,dB,layout
psr_200k,ss_cold vdd=1.8,-66.65,dB,layout
psr_200k,ff_hot vdd=1.8,-68.22,dB,layout
psr_improvement_200k,tt vdd=1.8,19.12,dB,layout
psr_improvement_200k,ss_cold vdd=1.8,17.73,dB,layout
psr_improvement_200k,ff_hot vdd=1.8,27.73,dB,layout
phase_margin_gates,tt esr=0.01 iload=0.01,69.22,deg,layout
phase_margin_gates,tt esr=0.1 iload=0.01,86.84,deg,layout
phase_margin_gates,ss_cold esr=0.01 iload=0.01,66.79,deg,layout
phase_margin_gates,ss_cold esr=0.1 iload=0.01,87.52,deg,layout
phase_margin_gates,ff_hot esr=0.01 iload=0.01,79.92,deg,layout
phase_margin_gates,ff_hot esr=0.1 iload=0.01,91.29,deg,layout
"""


def macro_values(text):
    return (text.replace("psr_200k,", "macro_psr_200k,").replace("psr_improvement", "macro_psr_improvement")
            .replace("phase_margin_gates", "macro_phase_margin"))


def cost(tmp_path, leaf=LEAF, macro=None):
    (tmp_path / "leaf.csv").write_text(leaf)
    (tmp_path / "macro.csv").write_text(macro if macro is not None else macro_values(LEAF))
    output = tmp_path / "cost.rst"
    code = rows.main(["cost", "leaf.toml", str(tmp_path / "leaf.csv"), "macro.toml", str(tmp_path / "macro.csv"),
                      str(output)])
    return code, output.read_text() if code == 0 else ""


def test_cost_names_each_corner_and_esr_with_its_difference(tmp_path):
    macro = macro_values(LEAF).replace("-66.65", "-66.87").replace("86.84", "86.34").replace("79.92,", "79.65,")
    code, text = cost(tmp_path, macro=macro)
    assert code == 0
    assert entry_cells(text, "PSR at 200 kHz, best code") == ["-65.27 against -65.27 (+0.00 dB)",
                                                             "-66.87 against -66.65 (-0.22 dB)",
                                                             "-68.22 against -68.22 (+0.00 dB)"]
    assert entry_cells(text, "Phase margin, 10 mA, 100 mOhm ESR")[0] == "86.34 against 86.84 (-0.50 deg)"
    assert entry_cells(text, "Phase margin, 10 mA, 10 mOhm ESR")[2] == "79.65 against 79.92 (-0.27 deg)"


def entry_cells(text, label):
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 4]]


def test_cost_refuses_a_missing_row_or_place(tmp_path):
    missing_row = "\n".join(line for line in macro_values(LEAF).splitlines() if "improvement" not in line) + "\n"
    assert cost(tmp_path, macro=missing_row)[0] == 1
    missing_place = "\n".join(line for line in macro_values(LEAF).splitlines() if "ff_hot esr=0.1" not in line) + "\n"
    assert cost(tmp_path, macro=missing_place)[0] == 1
    garbled = macro_values(LEAF).replace("-68.22", "-6B.22")
    assert cost(tmp_path, macro=garbled)[0] == 1


def test_macro_configuration_names_the_whole_extraction():
    _, benches, cells = rows.configuration(ROOT / "signoff" / "macro.toml")
    assert cells == ["ferrule"]
    assert rows.source(benches["psr"], whole=True) == "whole extracted macro"
    assert rows.source(benches["macro_loop"], whole=True) == "whole extracted macro"
    assert rows.source(benches["psr"]) == "extracted blocks"

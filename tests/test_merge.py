import pytest

from ferrule.merge import main, merge, merge_file, number

NFET = "sky130_fd_pr__nfet_01v8"


def fet(name, drain, gate, source, ad=1.0, as_=2.0, pd=3.0, ps=4.0, w="2", l="0.5", model=NFET):
    return f"{name} {drain} {gate} {source} vss {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}"


def cell(*lines):
    return [".subckt block a b g vss", *lines, ".ends block"]


def parameters(line):
    return dict(token.split("=") for token in line.split()[6:])


def test_number_suffixes():
    assert number("1.5k") == pytest.approx(1500)
    assert number("3meg") == pytest.approx(3e6)
    assert number("2u") == pytest.approx(2e-6)
    assert number("391.20001") == pytest.approx(391.20001)
    with pytest.raises(ValueError):
        number("1.5x")


def test_parallel_fingers_turned_to_one_drain():
    # the second finger is drawn the other way round, so its source area is the first's drain area
    out = merge(cell(fet("X0", "a", "g", "b", ad=1, as_=5, pd=2, ps=6), fet("X1", "b", "g", "a", ad=3, as_=7, pd=4, ps=8)))
    fets = [line for line in out if line.startswith("X")]
    assert len(fets) == 1
    assert fets[0].split()[:6] == ["X0", "a", "g", "b", "vss", NFET]
    merged = parameters(fets[0])
    assert merged["m"] == "2" and merged["mult"] == "2"
    # a: 1 + 7 over two, b: 5 + 3 over two
    assert float(merged["ad"]) == pytest.approx(4)
    assert float(merged["as"]) == pytest.approx(4)
    assert float(merged["pd"]) == pytest.approx(5)
    assert float(merged["ps"]) == pytest.approx(5)


def test_unlike_fingers_stay_apart():
    lines = cell(
        fet("X0", "a", "g", "b"),
        fet("X1", "a", "b", "b"),            # other gate
        fet("X2", "a", "g", "b", w="4"),      # other width
        fet("X3", "a", "g", "b", l="1"),      # other length
        fet("X4", "a", "g", "b", model="sky130_fd_pr__nfet_01v8_lvt"),
        fet("X5", "a", "g", "vss"),           # other source
    )
    out = merge(lines)
    assert [line for line in out if line.startswith("X")] and len([line for line in out if line.startswith("X")]) == 6
    assert all("m=1" in line for line in out if line.startswith("X"))


def test_other_lines_kept_in_place():
    lines = cell(
        "C0 a vss 1.5f",
        fet("X0", "a", "g", "b"),
        "X9 a b vss sky130_fd_pr__res_high_po w=0.69 l=2.07",
        fet("X1", "a", "g", "b"),
    )
    out = merge(lines)
    assert out[0] == lines[0] and out[-1] == lines[-1]
    assert out[1] == "C0 a vss 1.5f"
    assert out[2].startswith("X0 ") and "m=2" in out[2]
    assert out[3] == "X9 a b vss sky130_fd_pr__res_high_po w=0.69 l=2.07"


def test_subcircuits_are_merged_apart():
    lines = cell(fet("X0", "a", "g", "b")) + cell(fet("X0", "a", "g", "b"))
    out = merge(lines)
    assert sum("m=1" in line for line in out) == 2


def test_device_with_its_own_m_is_copied():
    line = fet("X0", "a", "g", "b") + " m=3"
    assert merge(cell(line, fet("X1", "a", "g", "b")))[1] == line


def test_transistor_without_width_fails():
    with pytest.raises(ValueError):
        merge(cell(f"X0 a g b vss {NFET} ad=1 pd=1 as=1 ps=1 l=0.5"))


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        merge(cell(fet("X0", "a", "g", "b", w="2x")))


def test_continuation_line_fails():
    with pytest.raises(ValueError):
        merge(cell(fet("X0", "a", "g", "b"), "+ nf=2"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        merge_file(tmp_path / "none.spice", tmp_path / "out.spice")
    assert main([str(tmp_path), str(tmp_path / "out"), "none"]) == 1


def test_file_counts(tmp_path):
    (tmp_path / "block.spice").write_text("\n".join(cell(*(fet(f"X{k}", "a", "g", "b") for k in range(5)))) + "\n")
    assert merge_file(tmp_path / "block.spice", tmp_path / "out" / "block.spice") == (5, 1)
    text = (tmp_path / "out" / "block.spice").read_text()
    assert "mult=5 m=5" in text

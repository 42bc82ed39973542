from pathlib import Path

import numpy as np
import pytest

from ferrule.wrdata import read_wrdata, vector, write_wrdata

CASES = Path(__file__).parent / "cases"
R, C = 1e3, 1e-9


def test_ac_from_ngspice():
    data = read_wrdata(CASES / "rc_ac.dat")
    assert set(data) == {"frequency", "v(out)", "i(v1)", "gain_db"}

    freq = data["frequency"]
    assert len(freq) == 41 and freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e7)
    expected = 1 / (1 + 2j * np.pi * freq * R * C)
    assert np.iscomplexobj(data["v(out)"])
    assert np.allclose(data["v(out)"], expected, rtol=0, atol=1e-7)

    # the source current is (vout - vin) / R, and gain_db is a real vector of the same plot
    assert np.allclose(data["i(v1)"], (expected - 1) / R, rtol=0, atol=1e-10)
    assert not np.iscomplexobj(data["gain_db"])
    assert np.allclose(data["gain_db"], 20 * np.log10(np.abs(expected)), atol=1e-6)


def test_tran_from_ngspice():
    data = read_wrdata(CASES / "rc_tran.dat")
    assert set(data) == {"time", "v(out)", "v(in)"}
    assert not np.iscomplexobj(data["v(out)"])
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(6e-6)
    assert data["v(in)"][-1] == 1
    assert data["v(out)"][-1] == pytest.approx(1 - np.exp(-(6e-6 - 1.005e-6) / (R * C)), abs=1e-3)


def test_writer_matches_ngspice_layout(tmp_path):
    original = CASES / "rc_ac.dat"
    data = read_wrdata(original)
    copy = tmp_path / "copy.dat"
    vectors = {name: data[name] for name in ("v(out)", "i(v1)", "gain_db")}
    write_wrdata(copy, "frequency", data["frequency"], vectors)
    assert copy.read_text() == original.read_text()


def test_vector_accepts_node_form():
    data = {"frequency": np.ones(2), "v(vout)": np.zeros(2)}
    assert vector(data, "vout") is data["v(vout)"]
    with pytest.raises(ValueError, match="no vector 'vin'"):
        vector(data, "vin")


GOOD_HEADER = " time            vout           \n"
BROKEN = {
    "empty": "",
    "header only": GOOD_HEADER,
    "short row": GOOD_HEADER + " 0.0  1.0\n 1.0\n",
    "long row": GOOD_HEADER + " 0.0  1.0  2.0\n",
    "not a number": GOOD_HEADER + " 0.0  1.0\n 1.0  1.2x\n",
    "nan": GOOD_HEADER + " 0.0  1.0\n 1.0  nan\n",
    "no header": " 0.0  1.0\n 1.0  2.0\n",
    "header short of columns": " time\n 0.0  1.0\n",
    "scale repeated": " frequency  a  a  frequency  b  b\n 1  2  3  1  4  5\n",
    "pair in a time plot": " time  a  a\n 0  1  2\n",
    "three columns for one name": " frequency  a  a  a\n 1  2  3  4\n",
    "name written twice": " frequency  a  b  a\n 1  2  3  4\n",
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_files_fail(tmp_path, name):
    path = tmp_path / "broken.dat"
    path.write_text(BROKEN[name])
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.dat")

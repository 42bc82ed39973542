import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def write_crossing(spec_dir, corner, best=1, ratio=0.8, psr=-55.0, improvement=18.0, rout=2.5,
                   phases=(-0.5, 0.2, 1.5, -0.1)):
    for bench in ("psr", "bulk", "pass"):
        (spec_dir / bench / corner).mkdir(parents=True)
    ratios = "\n".join(f"k{code}_over_opt = {ratio * 1.25 ** (code - best)}" for code in range(4))
    (spec_dir / "psr" / corner / "post.log").write_text(
        f"psr_200k_db = {psr}\nbest_code = {best}\nimprovement_200k_db = {improvement}\n{ratios}\n")
    gains = "\n".join(f"k_code{code} = {0.5 * 1.25 ** code}\nk_deg_code{code} = {phases[code]}"
                      for code in range(4))
    (spec_dir / "bulk" / corner / "run.log").write_text(
        f"Doing analysis at TEMP = 27\n{gains}\nk_phase_deg = 9\nrout_kohm = {rout}\n")
    (spec_dir / "pass" / corner / "run.log").write_text("k_opt = 0.6\n")


def test_optimum_from_best_code(tmp_path):
    write_crossing(tmp_path, "tt", best=1, ratio=0.8)
    row = crossings.crossing_row(tmp_path, "tt")
    # code 1 has k 0.625 and sits at 0.8 of the optimum
    assert row["optimum"] == pytest.approx(0.78125)
    assert row["best"] == 1
    assert row["phase"] == pytest.approx(1.5)


def test_worst_picked_in_both_orders(tmp_path):
    write_crossing(tmp_path, "a", psr=-50.0, improvement=20.0, rout=2.9, phases=(-2.0, 0, 0, 0))
    write_crossing(tmp_path, "b", psr=-45.0, improvement=15.0, rout=2.1, phases=(0, 0, 0, 1.0))
    first = crossings.crossing_row(tmp_path, "a")
    second = crossings.crossing_row(tmp_path, "b")
    for rows in ([first, second], [second, first]):
        lines = crossings.summary(rows)
        assert lines[0].startswith("Worst PSR -45.0 dB at b")
        assert lines[1].startswith("Least improvement 15.0 dB at b")
        assert lines[2].startswith("Highest bulk output resistance 2.90 kOhm at a")
        assert lines[3].startswith("Largest bulk phase -2.00 deg at a")


def test_missing_log_fails(tmp_path):
    write_crossing(tmp_path, "tt")
    (tmp_path / "bulk" / "tt" / "run.log").unlink()
    with pytest.raises(FileNotFoundError, match="run.log"):
        crossings.crossing_row(tmp_path, "tt")


def test_missing_figure_fails(tmp_path):
    write_crossing(tmp_path, "tt")
    log = tmp_path / "psr" / "tt" / "post.log"
    log.write_text(log.read_text().replace("k1_over_opt", "k1_over"))
    with pytest.raises(ValueError, match="k1_over_opt"):
        crossings.crossing_row(tmp_path, "tt")


def test_wrong_sign_fails(tmp_path):
    write_crossing(tmp_path, "tt", ratio=-0.3)
    with pytest.raises(ValueError, match="wrong way"):
        crossings.crossing_row(tmp_path, "tt")

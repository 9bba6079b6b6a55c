# Crossing summary tests

import csv
import re
from pathlib import Path

import pytest

from readout.crossings import FIGURES, CrossingsError, figure_limits, gather, limits, main, worst
from readout.runlog import RunLogError

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "crossings_good"
CORNERS = ["cold_a", "hot_b"]

# worst corner of each figure in crossings_good, from make_crossings_cases.py
WORST = {
    "read_noise_mv": ("hot_b", 6.2), "snr": ("cold_a", 30.0), "cds_mv": ("cold_a", 180.0),
    "dark_mv": ("cold_a", 8.5), "gain_sigma_pct": ("cold_a", 100 / 11), "dark_mismatch_mv": ("cold_a", 4.0),
    "inl_pct": ("hot_b", 0.02), "pm_deg": ("cold_a", 67.5), "overload_mv": ("cold_a", 320.0),
    "high_gain_mv": ("cold_a", 290.0), "power_uw": ("hot_b", 79.0),
}


def test_known_figures_are_gathered():
    table = gather(GOOD, CORNERS, samples=3)
    assert table["read_noise_mv"] == {"cold_a": 5.5, "hot_b": 6.2}
    assert table["dark_mv"] == {"cold_a": 8.5, "hot_b": 1.5}
    assert table["gain_sigma_pct"]["cold_a"] == pytest.approx(100 / 11)
    assert table["gain_sigma_pct"]["hot_b"] == 0
    assert table["dark_mismatch_mv"] == {"cold_a": 4.0, "hot_b": 3.0}
    assert table["power_uw"] == {"cold_a": 64.0, "hot_b": 79.0}


@pytest.mark.parametrize("corners", [CORNERS, CORNERS[::-1]])
def test_the_worst_corner_in_both_orders(corners):
    table = gather(GOOD, corners, samples=3)
    rows = limits()
    for figure in FIGURES:
        if figure.name == "low_gain_mv":
            assert worst(table[figure.name], *figure_limits(figure, rows)) is None
            continue
        corner = worst(table[figure.name], *figure_limits(figure, rows))
        print(f"{figure.name}: {corner}")
        assert (corner, table[figure.name][corner]) == pytest.approx(WORST[figure.name])


@pytest.mark.parametrize("low, high, expected", [
    (None, 5, "b"), (15, None, "a"), (120, 300, "a"), (0, 300, "b"), (100, 1000, "a"),
])
def test_worst_picks_the_value_nearest_its_limit(low, high, expected):
    for values in ({"a": 110.0, "b": 290.0}, {"b": 290.0, "a": 110.0}):
        assert worst(values, low, high) == expected


def test_limits_come_from_the_configuration():
    rows = limits()
    by_name = {figure.name: figure for figure in FIGURES}
    assert figure_limits(by_name["gain_sigma_pct"], rows) == pytest.approx((None, 2.0))
    assert figure_limits(by_name["high_gain_mv"], rows) == (120, 300)
    assert figure_limits(by_name["pm_deg"], rows) == (60, None)
    assert figure_limits(by_name["low_gain_mv"], rows) == (None, None)


def test_a_missing_sample_fails():
    with pytest.raises(CrossingsError, match=r"samples of hot_b are not 1 to 3 \(missing \[2\]"):
        gather(CASES / "crossings_missing_sample", CORNERS, samples=3)


def test_a_sample_count_other_than_asked_fails():
    with pytest.raises(CrossingsError, match=r"samples of cold_a are not 1 to 20"):
        gather(GOOD, CORNERS, samples=20)


def test_a_failed_measure_fails():
    with pytest.raises(RunLogError, match="power_uw is invalid"):
        gather(CASES / "crossings_failed_measure", CORNERS, samples=3)


def test_a_garbled_figure_fails():
    with pytest.raises(RunLogError, match="snr is invalid"):
        gather(CASES / "crossings_garbled", CORNERS, samples=3)


def test_a_missing_corner_fails():
    with pytest.raises(CrossingsError, match=r"warm_c/post.log is missing"):
        gather(GOOD, ["cold_a", "warm_c"], samples=3)


def test_the_command_writes_both_tables(tmp_path, capsys):
    status = main([str(GOOD), "--corners", "cold_a,hot_b", "--samples", "3",
                   "--csv", str(tmp_path / "summary.csv"), "--rst", str(tmp_path / "summary.rst")])
    assert status == 0
    with open(tmp_path / "summary.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["corner"] for row in rows] == CORNERS
    assert float(rows[1]["read_noise_mv"]) == 6.2
    rst = (tmp_path / "summary.rst").read_text()
    assert rst.count(".. list-table::") == 2
    assert "   * - hot_b\n     - 6.20\n     - 31.0\n" in rst
    assert "     - at most 5\n" in rst
    out = capsys.readouterr().out
    assert "read_noise_mv: worst 6.20 at hot_b (at most 5)" in out
    assert re.search(r"gain_sigma_pct: worst 9\.091 at cold_a \(at most 2\)", out)


def test_the_command_fails_on_a_missing_run(tmp_path, capsys):
    status = main([str(CASES / "crossings_missing_sample"), "--corners", "cold_a,hot_b", "--samples", "3",
                   "--csv", str(tmp_path / "summary.csv")])
    assert status == 1
    assert not (tmp_path / "summary.csv").exists()
    assert "readout.crossings:" in capsys.readouterr().err

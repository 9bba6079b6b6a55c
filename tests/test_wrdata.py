# wrdata reader tests

from pathlib import Path

import numpy as np
import pytest

from readout.wrdata import WrdataError, read_table, read_vectors

CASES = Path(__file__).resolve().parent / "cases" / "wrdata"
VECTORS = ("onoise_spectrum", "inoise_spectrum")
NAMES = ["frequency", "onoise_spectrum", "frequency", "inoise_spectrum"]


def test_table_without_names():
    table = read_table(CASES / "table.txt", columns=4)
    assert table.shape == (3, 4)
    assert table[:, 0].tolist() == [1.0, 10.0, 100.0]
    assert table[:, 1].tolist() == [2.5e-6, 1.25e-6, 5e-7]


def test_vectors_beside_their_scale():
    for case in ("table.txt", "named.txt"):
        freq, vectors = read_vectors(CASES / case, VECTORS, scale="frequency")
        assert freq.tolist() == [1.0, 10.0, 100.0]
        assert vectors["onoise_spectrum"].tolist() == [2.5e-6, 1.25e-6, 5e-7]
        assert np.all(vectors["inoise_spectrum"] == 4e-13)


def test_required_names_are_read():
    table = read_table(CASES / "named.txt", names=NAMES, header="required")
    assert table.shape == (3, 4)


def test_missing_names_fail_where_required():
    with pytest.raises(WrdataError, match="no line of column names"):
        read_table(CASES / "table.txt", names=NAMES, header="required")


def test_names_in_the_wrong_order_fail():
    with pytest.raises(WrdataError, match="columns are frequency inoise_spectrum frequency onoise_spectrum"):
        read_vectors(CASES / "swapped_names.txt", VECTORS, scale="frequency")


def test_names_fail_where_none_are_expected():
    with pytest.raises(WrdataError, match="a line of names where numbers were expected"):
        read_table(CASES / "named.txt", columns=4, header="none")


@pytest.mark.parametrize("case", ["garbled_first.txt", "garbled_first_scale.txt"])
def test_a_garbled_number_on_the_first_line_fails(case):
    with pytest.raises(WrdataError, match="line 1"):
        read_vectors(CASES / case, VECTORS, scale="frequency")


def test_unequal_scale_columns_fail():
    with pytest.raises(WrdataError, match="the frequency columns differ"):
        read_vectors(CASES / "unequal_scales.txt", VECTORS, scale="frequency")


def test_a_missing_file_fails():
    with pytest.raises(WrdataError, match="cannot read"):
        read_table(CASES / "none.txt", columns=4)


def test_too_few_rows_fail():
    assert read_table(CASES / "one_row.txt", columns=4).shape == (1, 4)
    with pytest.raises(WrdataError, match="holds 1 rows, expected at least 2"):
        read_vectors(CASES / "one_row.txt", VECTORS, scale="frequency", min_rows=2)


def test_a_wrong_column_count_fails():
    with pytest.raises(WrdataError, match="4 columns, expected 3"):
        read_table(CASES / "table.txt", columns=3)

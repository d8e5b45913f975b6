# ============================================================================
# test_waveform.py  --  wrdata tables and crossings
# ============================================================================

import numpy as np
import pytest

from post.waveform import BadData, crossings, read_table


def write(path, text):
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    table = write(tmp_path / "a.dat", " time  v(a)  i(vb)\n 0 1 -2\n 1e-9 3 -4\n 2e-9 5 -6\n")
    columns = read_table(table, ["time", "I(VB)"])
    assert list(columns["I(VB)"]) == [-2, -4, -6]


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-9 x\n 2e-9 2\n",
    " time v(a)\n 0 1\n 1e-9\n 2e-9 2\n",
    " time v(a)\n 0 1\n 1e-9 nan\n 2e-9 2\n",
    " time v(a)\n 0 1\n",
    "",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(BadData):
        read_table(write(tmp_path / "a.dat", text), ["time", "v(a)"])


def test_missing_file_or_column_fails(tmp_path):
    with pytest.raises(BadData):
        read_table(tmp_path / "none.dat", ["time"])
    table = write(tmp_path / "a.dat", " time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    with pytest.raises(BadData):
        read_table(table, ["time", "v(b)"])


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(crossings(time, value, 0.25, True)) == pytest.approx([0.25, 2.25])
    assert list(crossings(time, value, 0.25, False)) == pytest.approx([1.75, 3.75])

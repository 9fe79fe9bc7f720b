"""wrdata tables"""

import numpy as np
import pytest

from measure import MeasureError
from measure.table import read_table


def write(path, text):
    path.write_text(text)
    return str(path)


def test_reads_columns(tmp_path):
    path = write(tmp_path / "t.txt", " time v(a) v(b)\n 0 1.5 -2\n 1e-9 2.5 -3e-3\n")
    table = read_table(path, ["time", "v(a)"])
    assert np.allclose(table["time"], [0, 1e-9])
    assert np.allclose(table["v(a)"], [1.5, 2.5])
    assert np.allclose(table["v(b)"], [-2, -3e-3])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(str(tmp_path / "absent.txt"))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "t.txt", "time v(a)\n0 1\n1 2\n")
    with pytest.raises(MeasureError, match="no column v\\(b\\)"):
        read_table(path, ["time", "v(b)"])


@pytest.mark.parametrize("text", [
    "time v(a)\n0 1\n1 x\n",
    "time v(a)\n0 1\n1\n",
    "time v(a)\n0 1\n1 2 3\n",
    "time v(a)\n0 1\n1 nan\n",
    "time v(a)\n0 1\n",
    "",
])
def test_garbled_file_fails(tmp_path, text):
    path = write(tmp_path / "t.txt", text)
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(a)"])

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wrdata  # noqa: E402


def test_names_and_values(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(A)\n0 1\n1e-9 2\n")
    names, data = wrdata.read_table(str(path))
    assert names == ["time", "v(a)"]
    assert data.shape == (2, 2)


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 1\n1e-9 2 3\n", "unreadable"),
    ("time v(a) v(b)\n0 1\n1e-9 2\n", "against 3 names"),
    ("time v(a)\n0 1\n", "1 rows"),
    ("time v(a)\n0 nan\n1e-9 2\n", "not numbers"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(wrdata.DataError, match=message):
        wrdata.read_table(str(path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(wrdata.DataError, match="missing"):
        wrdata.read_table(str(tmp_path / "absent.dat"))

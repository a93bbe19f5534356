# ---------------------------------------------------------------- tests/test_wrdata.py
# The shared wrdata reader: a known table, and every bad record fails
import pytest

from mulvira import spice


class RecordError(RuntimeError):
    pass


HEADER = "time v(a) v(b)\n"
ROWS = ["0.0 1.0 -2.0\n", "1e-12 0.5 3.25\n", "2e-12 -0.25 4.0\n"]


def read(path, points=len(ROWS)):
    names, lines = spice.wrdata_header(path, RecordError)
    return names, spice.wrdata_table(path, names, lines, points, RecordError)


def test_known_table_is_read_by_name_and_row(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(HEADER + "".join(ROWS))
    names, table = read(path)
    assert names == ["time", "v(a)", "v(b)"]
    assert table.shape == (3, 3)
    assert table[1, 2] == 3.25
    assert table[2, 1] == -0.25


BAD = {
    "missing": None,
    "empty": "",
    "cut_short": HEADER + "".join(ROWS)[:-3],
    "garbled": HEADER + ROWS[0] + "1e-12 0.5 3.2x5\n" + ROWS[2],
    "short_row": HEADER + ROWS[0] + "1e-12 0.5\n" + ROWS[2],
    "nan": HEADER + ROWS[0] + "1e-12 nan 3.25\n" + ROWS[2],
    "one_row_lost": HEADER + ROWS[0] + ROWS[2],
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_record_fails(name, tmp_path):
    path = tmp_path / "record.txt"
    if BAD[name] is not None:
        path.write_text(BAD[name])
    with pytest.raises(RecordError):
        read(path)


def test_extra_row_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(HEADER + "".join(ROWS))
    with pytest.raises(RecordError, match="3 rows against 2 points"):
        read(path, points=2)

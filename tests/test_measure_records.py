"""Shared reader of per-code records."""

import pytest

from pennant.measure import MeasureError, read_code_records


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows))
    return path


def test_blocks_are_split_by_code(tmp_path):
    print("two codes of two rows each")
    path = write(tmp_path / "records.txt", [(0, 0, 1.0), (1, 0, 2.0), (0, 1, 3.0), (1, 1, 4.0)])
    records = read_code_records(path, 3, "test", [0, 1])
    assert records == {0: [[0.0, 1.0], [1.0, 2.0]], 1: [[0.0, 1.0], [3.0, 4.0]]}


def test_codes_come_back_in_the_asked_order(tmp_path):
    print("codes written 1 then 0, asked 0 then 1")
    path = write(tmp_path / "records.txt", [(0, 1, 3.0), (0, 0, 1.0)])
    assert list(read_code_records(path, 3, "test", [0, 1])) == [0, 1]


def test_repeated_axis_fails_only_when_strict(tmp_path):
    print("a breakpoint printed twice")
    path = write(tmp_path / "records.txt", [(0, 0, 1.0), (1, 0, 2.0), (1, 0, 2.0)])
    assert read_code_records(path, 3, "test", [0], strictly=False)[0][0] == [0.0, 1.0, 1.0]
    with pytest.raises(MeasureError, match="out of order in code 0 at 1"):
        read_code_records(path, 3, "test", [0])


def test_falling_axis_fails_either_way(tmp_path):
    print("a time that falls inside a block")
    path = write(tmp_path / "records.txt", [(0, 0, 1.0), (2, 0, 2.0), (1, 0, 2.0)])
    for strictly in (True, False):
        with pytest.raises(MeasureError, match="out of order"):
            read_code_records(path, 3, "test", [0], strictly=strictly)


def test_extra_code_fails(tmp_path):
    print("a code the deck does not run")
    path = write(tmp_path / "records.txt", [(0, 0, 1.0), (0, 7, 1.0)])
    with pytest.raises(MeasureError, match="gives code 7, which the deck does not run"):
        read_code_records(path, 3, "test", [0])


def test_code_that_is_not_whole_fails(tmp_path):
    print("code 0.5")
    path = write(tmp_path / "records.txt", [(0, 0.5, 1.0)])
    with pytest.raises(MeasureError, match="not a whole number"):
        read_code_records(path, 3, "test", [0])

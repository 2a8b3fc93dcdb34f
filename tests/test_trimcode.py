import pytest

from tutla import trimcode

CASES = trimcode.ROOT / "tests/cases"


def test_known_decode_read_in_code_order():
    table = trimcode.table(CASES / "trim_decode_offset.sv")
    assert table == tuple(3 * code + 5 for code in range(32))
    assert trimcode.fingers(31, CASES / "trim_decode_offset.sv") == 98
    assert trimcode.fingers(0, CASES / "trim_decode_offset.sv") == 5


def test_product_decode_is_monotonic_in_fingers():
    table = trimcode.table()
    assert len(table) == 32
    assert all(later > earlier for earlier, later in zip(table, table[1:]))


def test_unknown_fingers_fail():
    with pytest.raises(trimcode.TrimCodeError):
        trimcode.table(CASES / "trim_decode_short.sv")


def test_garbled_decode_fails():
    with pytest.raises(trimcode.TrimCodeError):
        trimcode.table(CASES / "trim_decode_garbled.sv")


def test_code_outside_range_fails():
    with pytest.raises(trimcode.TrimCodeError):
        trimcode.fingers(32)
    with pytest.raises(trimcode.TrimCodeError):
        trimcode.fingers(-1)


def test_missing_simulator_fails(monkeypatch):
    trimcode.table.cache_clear()
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(trimcode.TrimCodeError):
        trimcode.table(CASES / "trim_decode_offset.sv")
    trimcode.table.cache_clear()

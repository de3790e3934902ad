import pytest

from model import sweep


def test_table_rows_and_a_short_row():
    text = sweep.table(["a", "b"], [["1", "2"], ["failed: x"]])
    assert text.splitlines() == [".. list-table::", "   :header-rows: 1", "",
                                 "   * - a", "     - b", "   * - 1", "     - 2", "   * - failed: x", "     - "]


def test_a_row_that_fails_is_kept():
    def row():
        raise ValueError("width_jitter is too large")
    assert sweep.guarded(row) == ["failed: width_jitter is too large"]
    assert sweep.guarded(lambda: ["1"]) == ["1"]


def test_sweep_needs_its_output():
    with pytest.raises(SystemExit):
        sweep.main(["sweep"])

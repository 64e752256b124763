import pytest

from crossings import run

CASES = "tests/cases"


def test_row_table_is_read_by_its_header():
    rows = run.read_row_table(f"{CASES}/crossing_table.md")
    assert [row["Unit"] for row in rows] == ["LSB", "uW"]
    assert rows[1]["Worst"] == "97.2"


def test_only_rows_not_met_are_listed():
    rows = run.read_row_table(f"{CASES}/crossing_table.md")
    found = run.misses({"rows": rows})
    assert len(found) == 1
    assert found[0].startswith("channel power") and "97.2 uW" in found[0]
    assert run.misses({"rows": list(reversed(rows))}) == found


def test_a_run_without_table_is_a_miss():
    assert run.misses({"rows": None}) == ["the run left no row table"]


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(run.CrossingError):
        run.read_row_table(tmp_path / "absent.md")
    garbled = tmp_path / "garbled.md"
    garbled.write_text("| Row | Worst | Unit | Status |\n|---|---|---|---|\n| a | 1 | V |\n")
    with pytest.raises(run.CrossingError):
        run.read_row_table(garbled)
    headless = tmp_path / "headless.md"
    headless.write_text("Row Worst Unit Status\n")
    with pytest.raises(run.CrossingError):
        run.read_row_table(headless)


def test_render_lists_every_corner_and_its_log():
    corners = [{"name": "fs_low_supply", "process": "fs", "vdd": 1.62, "temp": 70, "res": "low"},
               {"name": "sf_high_supply", "process": "sf", "vdd": 1.98, "temp": 0, "res": "high"}]
    results = [{"corner": "sf_high_supply", "status": 1, "log": "dac sf_high_supply: inl_lsb=0.1", "rows": None},
               {"corner": "fs_low_supply", "status": 0, "log": "dac fs_low_supply: inl_lsb=0.2", "rows": []}]
    text = run.render(corners, results)
    assert text.index("fs_low_supply (fs, 1.62 V") < text.index("sf_high_supply (sf, 1.98 V")
    assert "   dac fs_low_supply: inl_lsb=0.2" in text
    assert "exit status 1" in text and "the run left no row table" in text

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output at code 16 | at least 4.75, at most 5.25 | 4.9621 | uA | tt | 4.9621 | 4.9621 | met on the schematic |
| trim step | at least 3, at most 4 | 3.5537 | % | ff_hot | 3.5525 | 3.5537 | met on the schematic |
"""


def test_rows_keep_their_cells():
    rows = datasheet_table.read_table(TABLE)
    assert [row["Worst"] for row in rows] == ["4.9621", "3.5537"]
    lines = datasheet_table.section("Whole macro", rows)
    assert "| trim step | at least 3, at most 4 | 3.5537 | % | ff_hot | 3.5525 to 3.5537 | met on the schematic |" in lines
    assert "| output at code 16 | at least 4.75, at most 5.25 | 4.9621 | uA | tt | 4.9621 | met on the schematic |" in lines


def test_garbled_tables_fail():
    with pytest.raises(ValueError):
        datasheet_table.read_table(TABLE.replace("| Worst |", "| Best |"))
    with pytest.raises(ValueError):
        datasheet_table.read_table(TABLE + "| a row | cut short |\n")
    with pytest.raises(ValueError):
        datasheet_table.read_table("")


def test_one_generated_section_is_replaced():
    text = f"intro\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\nrest\n"
    assert datasheet_table.replace_between(text, "new") == "intro\nnew\nrest\n"
    with pytest.raises(ValueError):
        datasheet_table.replace_between("no section\n", "new")

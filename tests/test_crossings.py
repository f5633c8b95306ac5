"""Crossing table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak VDD, 13 V pulse | at most 3 | 2.99 | V | ss_hot | 2.99 | 2.99 | met |
| Mean \\|clamp current\\| at the end | at most 10 | 0.02 | uA | ss_hot | 0.02 | 0.02 | met |
| Peak clamp current, 10 ns ramp | at most 1 | 72.1 | mA | ss_hot | 72.1 | 72.1 | missed |
"""


def test_table_reads_escaped_pipes(tmp_path):
    path = tmp_path / "ss_hot.md"
    path.write_text(TABLE)
    rows = table.read_table(path)
    assert [row[0] for row in rows] == [
        "Peak VDD, 13 V pulse", "Mean \\|clamp current\\| at the end", "Peak clamp current, 10 ns ramp"]
    assert rows[2][2:] == ("72.1", "mA", "missed")


def test_table_keeps_each_corner_apart(tmp_path):
    (tmp_path / "a.md").write_text(TABLE)
    (tmp_path / "b.md").write_text(TABLE.replace("2.99 | V | ss_hot", "2.50 | V | ss_hot"))
    config = tmp_path / "crossings.toml"
    config.write_text('[[corner]]\nname = "a"\nprocess = "ss"\nvdd = 1.62\ntemp = 85\n'
                      '[[corner]]\nname = "b"\nprocess = "ff"\nvdd = 1.98\ntemp = -40\n')
    text = table.build(tmp_path, ["a", "b"], "Crossings", config)
    block = text[text.index("* - Peak VDD, 13 V pulse"):].splitlines()[:4]
    assert block[2].strip() == "- 2.99 (met)"
    assert block[3].strip() == "- 2.50 (met)"


def test_table_missing_or_empty_fails(tmp_path):
    with pytest.raises(SystemExit):
        table.read_table(tmp_path / "none.md")
    empty = tmp_path / "empty.md"
    empty.write_text("no table here\n")
    with pytest.raises(SystemExit):
        table.read_table(empty)

# ==============================================================================
# test_datasheet_table.py    the datasheet's characteristics table
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure, worst over the band | at most 6 | 5.59 | dB | ff_hot | 4.89 | 5.59 | met on the schematic |
| Differential gain, typical | at least 12 | 18.45 | dB | tt | 18.45 | 18.45 | met on the schematic |
| Model: share of draws | at least 99 | 97 | % | ss_cold | 97 | 100 | missed |
| Imbalance with the code found at 0 C read at 85 C | at most 0.5 | 0.35 | dB | ss_cold | 0.24 | 0.35 | met on the schematic |
| Routing violations after the OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
"""


def test_margin_in_both_senses():
    assert datasheet_table.margin("at most 6", "5.59") == "0.41"
    assert datasheet_table.margin("at least 12", "18.45") == "6.45"
    assert datasheet_table.margin("at least 99", "97") == "-2"
    assert datasheet_table.margin("no limit", "-0.3") == ""


def test_rows_take_conditions_and_source():
    entries = [datasheet_table.entry(row) for row in datasheet_table.rows(TABLE)]
    assert entries[0][1] == "five corners" and entries[0][7] == "extracted core" and entries[0][8] == "met"
    assert entries[1][0] == "Differential gain" and entries[1][1] == "tt only"
    assert entries[2][7] == "model" and entries[2][8] == "missed"
    assert entries[3][1] == "ss_cold, ff_hot, sf_hot and fs_cold, 0 and 85 C"
    assert entries[4][1] == "one run" and entries[4][7] == "routed controller"


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        datasheet_table.rows(TABLE.replace("| 5.59 | dB |", "| 5.59 |", 1))
    with pytest.raises(ValueError):
        datasheet_table.margin("below 6", "5")
    with pytest.raises(ValueError):
        datasheet_table.splice("no markers here", TABLE)

# ==============================================================================
# test_readme_table.py    the README table generator
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import readme_table  # noqa: E402

TABLE = "| Row | Limit |\n|---|---|\n| gain | at least 12 |\n"


def test_splice_replaces_between_markers():
    readme = f"intro\n{readme_table.START}\nold\n{readme_table.END}\ntail\n"
    result = readme_table.splice(readme, TABLE, "signoff run, tt")
    assert "old" not in result
    assert "| gain | at least 12 |" in result
    assert "Run: signoff run, tt" in result
    assert result.startswith("intro\n") and result.endswith("tail\n")


def test_splice_refuses_missing_markers_or_rows():
    with pytest.raises(ValueError):
        readme_table.splice("no markers", TABLE, "run")
    with pytest.raises(ValueError):
        readme_table.splice(f"{readme_table.START}\n{readme_table.END}", "| Row |\n", "run")

# ==============================================================================
# test_sweep_table.py    run folders into the crossing and mismatch tables
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sweep_table  # noqa: E402


def make_run(root, bench, where, text, log="run.log"):
    folder = root / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_figures_in_both_logs_and_failed_runs(tmp_path):
    make_run(tmp_path, "loop", "ss_cold_temp_0.0", "noise\nphase_margin_deg = 74.5\nugf_hz = 6.2e+05\n")
    make_run(tmp_path, "loop", "ss_cold_temp_85.0", "Error: timestep too small\n")
    make_run(tmp_path, "typ", "ss_cold_vdd_0.72", "gain_min_db = -1.5e1\nnf_max_db = 5.5\n", log="command.log")
    rows = sweep_table.collect([tmp_path], {"loop": ["phase_margin_deg"], "typ": ["nf_max_db", "gain_min_db"]})
    assert rows == [["loop", "ss cold temp 0.0", "74.5"], ["loop", "ss cold temp 85.0", "failed"],
                    ["typ", "ss cold vdd 0.72", "5.5", "-15"]]
    text = sweep_table.table(rows, {"loop": ["phase_margin_deg"], "typ": ["nf_max_db", "gain_min_db"]})
    assert "| loop | ss cold temp 85.0 | phase_margin_deg failed |  |" in text
    assert "| typ | ss cold vdd 0.72 | nf_max_db 5.5 | gain_min_db -15 |" in text


def test_post_script_figures_count(tmp_path):
    make_run(tmp_path, "startup", "tt", "tran done\n")
    (tmp_path / "spec" / "startup" / "tt" / "post.log").write_text("settle_us = 9.66\n")
    assert sweep_table.collect([tmp_path], {"startup": ["settle_us"]})[0][2] == "9.66"


def test_last_value_of_a_name_counts(tmp_path):
    make_run(tmp_path, "loop", "tt", "phase_margin_deg = 10\nphase_margin_deg = 60\n")
    assert sweep_table.collect([tmp_path], {"loop": ["phase_margin_deg"]})[0][2] == "60"


def test_missing_folder_or_no_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        sweep_table.collect([tmp_path / "absent"], {"loop": ["phase_margin_deg"]})
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError):
        sweep_table.collect([tmp_path], {"loop": ["phase_margin_deg"]})

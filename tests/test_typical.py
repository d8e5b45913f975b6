# ============================================================================
# test_typical.py  --  table of the typical run's figures
# ============================================================================

import pytest

from post import typical
from post.typical import BadRun


def run_folder(out, bench, lines, log="post.log"):
    folder = out / "spec" / bench / "typical"
    folder.mkdir(parents=True)
    (folder / log).write_text("\n".join(lines) + "\n")
    return folder


def test_table_holds_each_figure_with_its_limit(tmp_path):
    run_folder(tmp_path, "carrier", ["Note: a line of ngspice", "pout_dbm = -0.2546", "leak_dbc = -61.22"])
    run_folder(tmp_path, "staircase", ["ampm_deg = 3.7", "amam_error_lsb = 0.636"])
    text = typical.table(tmp_path, benches=["staircase", "carrier"])
    lines = text.splitlines()
    assert lines[0].split() == ["Bench", "Figure", "Value", "Limit"]
    assert lines[1].split()[:3] == ["staircase", "ampm_deg", "3.7"]
    assert "at most 8 deg, at most 3 deg (stretch)" in lines[1]
    assert lines[2].split()[:3] == ["staircase", "amam_error_lsb", "0.636"] and lines[2].endswith("at most 2 LSB")
    assert lines[3].split()[:3] == ["carrier", "pout_dbm", "-0.2546"] and lines[3].endswith("at least -4 dBm")


def test_figures_come_from_every_log_of_the_folder(tmp_path):
    folder = run_folder(tmp_path, "carrier", ["switch_vdg_max_v = 1.30077"], log="run.log")
    (folder / "post.log").write_text("pout_dbm = -0.25\n")
    assert typical.figures(folder) == {"switch_vdg_max_v": 1.30077, "pout_dbm": -0.25}


@pytest.mark.parametrize("lines", [["pout_dbm = none"], ["pout_dbm = nan"], ["no figure here"]])
def test_garbled_or_empty_logs_fail(tmp_path, lines):
    run_folder(tmp_path, "carrier", lines)
    with pytest.raises(BadRun):
        typical.table(tmp_path, benches=["carrier"])


def test_missing_bench_fails(tmp_path):
    run_folder(tmp_path, "carrier", ["pout_dbm = -0.25"])
    with pytest.raises(BadRun):
        typical.table(tmp_path, benches=["carrier", "static"])

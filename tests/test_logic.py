# ============================================================================
# test_logic.py  --  decoder bench runner on good and broken runs
# ============================================================================

import pytest

from post import logic
from post.logic import BenchError, read_counts

STOPPED_BENCH = """
module stopped;
  initial begin
    $display("checks = 3");
    $fatal(1, "stopped before the end");
    $display("failures = 0");
  end
endmodule
"""

SILENT_BENCH = """
module silent;
  initial $finish;
endmodule
"""


# ----------------------------------------------------------------------------
# Count lines
# ----------------------------------------------------------------------------

def test_counts_known_answer():
    text = "FAIL 78000 ps: code 8, failures = 9 so far\nchecks = 120\nfailures = 7\n$finish called at 1\n"
    assert read_counts(text, "bench") == (120, 7)


@pytest.mark.parametrize("text", [
    "checks = 120\n",
    "failures = 0\n",
    "",
    "checks = 120\nfailures = none\n",
    "checks = 120\nfailures = -1\n",
    "checks = 120\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 5\nfailures = 6\n",
])
def test_counts_missing_or_garbled(text):
    with pytest.raises(BenchError):
        read_counts(text, "bench")


# ----------------------------------------------------------------------------
# Whole runs that must print no figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, text", [
    ("stopped", STOPPED_BENCH),
    ("silent", SILENT_BENCH),
    ("broken", "module broken; initial begin $finish end\n"),
    ("absent", None),
])
def test_failed_run_prints_no_figure(monkeypatch, tmp_path, capsys, name, text):
    if text is not None:
        (tmp_path / f"{name}.sv").write_text(text)
    monkeypatch.setattr(logic, "BENCH_FOLDER", tmp_path)
    monkeypatch.setattr(logic, "BENCHES", [name])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out

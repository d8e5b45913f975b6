# ============================================================================
# test_datasheet.py  --  row table of the datasheet against known values
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

from datasheet import row_table  # noqa: E402

LIMITS = """
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name = "typical"

[[corner]]
name = "slow_cold"

[[spec]]
name   = "dnl"
figure = "static.dnl_lsb"
max    = 0.5
unit   = "LSB"

[[spec]]
name   = "agreement"
figure = "model.full_code_error_db"
min    = 0.0
max    = 0.5
unit   = "dB"

[[spec]]
name   = "pout"
figure = "carrier.pout_dbm"
min    = -4.0
unit   = "dBm"
"""


def table(tmp_path, rows):
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    (tmp_path / "limits.toml").write_text(LIMITS)
    row_table(tmp_path, tmp_path / "limits.toml", tmp_path / "rows.rst", "a test run")
    return (tmp_path / "rows.rst").read_text()


@pytest.mark.parametrize("order", [(0.2, 0.45), (0.45, 0.2)])
def test_worst_sample_and_margin_in_both_orders(tmp_path, order):
    text = table(tmp_path, [f"dnl,typical sample 1,{order[0]},LSB,schematic", f"dnl,typical sample 2,{order[1]},LSB,schematic",
                            "pout,typical,-0.25,dBm,schematic", "pout,slow_cold,-4.5,dBm,schematic",
                            "agreement,typical,0.02,dB,schematic"])
    assert "     - 0.45 (+0.05)" in text
    assert "     - -0.25 (+3.75)" in text
    assert "     - -4.5 (-0.5)" in text
    assert "     - 0.02 (+0.48)" in text


def test_missing_values_fail(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    with pytest.raises(OSError):
        row_table(tmp_path, tmp_path / "limits.toml", tmp_path / "rows.rst", "a test run")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        table(tmp_path, ["dnl,typical sample 1,0.2x,LSB,schematic"])

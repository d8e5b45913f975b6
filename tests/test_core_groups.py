# ============================================================================
# test_core_groups.py  --  group-current error of the core bench
# ============================================================================

import numpy as np
import pytest

from post import core_groups
from post.waveform import BadData

UNIT_LEVEL = 1.25e-3
OFFSET = 4e-7
NAMES = [name for name, _ in core_groups.GROUPS]


def levels_with(errors):
    """Level at each step for cells whose currents are off by the given LSB."""
    units = np.array([count for _, count in core_groups.GROUPS], dtype=float)
    for name, error in errors.items():
        units[NAMES.index(name)] += error
    return OFFSET + UNIT_LEVEL * np.concatenate(([0.0], units))


def write_run(path, levels, order=None):
    order = np.arange(len(levels)) if order is None else np.asarray(order)
    with open(path, "w") as table:
        table.write(" v-sweep           level\n")
        for step in order:
            table.write(f" {step:.10e}  {levels[step]:.10e}\n")
    return path


def test_known_error(tmp_path):
    found = core_groups.figures(write_run(tmp_path / "core_groups.dat", levels_with({"t3": 0.3, "t7": -0.3})))
    assert found["worst_error_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert found["full_scale_mv"] == pytest.approx(255 * UNIT_LEVEL * 1e3, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_of_unequal_errors_in_both_orders(tmp_path, sign):
    levels = levels_with({"t2": 0.4 * sign, "t9": -0.25 * sign, "b4": -0.15 * sign})
    for order in (np.arange(20), np.random.default_rng(5).permutation(20)):
        found = core_groups.figures(write_run(tmp_path / "core_groups.dat", levels, order))
        assert found["worst_error_lsb"] == pytest.approx(0.4, abs=1e-6)
        assert found["worst_group"] == NAMES.index("t2") + 1


def test_binary_cell_at_twice_its_share(tmp_path):
    found = core_groups.figures(write_run(tmp_path / "core_groups.dat", levels_with({"b2": 2.0, "t1": -2.0})))
    assert found["worst_error_lsb"] == pytest.approx(2.0, abs=1e-6)
    assert found["worst_group"] == NAMES.index("b2") + 1


def test_missing_step_fails(tmp_path):
    with pytest.raises(BadData):
        core_groups.figures(write_run(tmp_path / "core_groups.dat", levels_with({}), range(19)))


def test_garbled_or_absent_table_fails(tmp_path):
    path = write_run(tmp_path / "core_groups.dat", levels_with({}))
    lines = path.read_text().splitlines()
    lines[5] = " 4.0e+00  nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BadData):
        core_groups.figures(path)
    with pytest.raises(BadData):
        core_groups.figures(tmp_path / "absent.dat")


def test_dead_cell_fails(tmp_path):
    levels = levels_with({})
    levels[17] = levels[0]
    with pytest.raises(BadData):
        core_groups.figures(write_run(tmp_path / "core_groups.dat", levels))


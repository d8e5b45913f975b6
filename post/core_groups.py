# ============================================================================
# core_groups.py  --  group-current error of the core's cells
# ============================================================================

import sys

import numpy as np

from post.report import print_figures
from post.waveform import BadData, read_table

# Switching cells in the order of the sweep's steps 1 to 19, with their units.
GROUPS = [(f"t{k}", 16) for k in range(1, 16)] + [("b8", 8), ("b4", 4), ("b2", 2), ("b1", 1)]
FULL_SCALE = 255


def figures(path):
    """Each cell's current against its share of the sum over the 19 switching cells."""
    columns = read_table(path, ["v-sweep", "level"])
    steps = np.rint(columns["v-sweep"]).astype(int)
    if sorted(steps) != list(range(len(GROUPS) + 1)):
        raise BadData(f"{path}: the points are not the steps 0 to {len(GROUPS)}, each once")
    level = columns["level"][np.argsort(steps)]

    # Step 0 has every cell off, so its level is the offset that each cell's level carries.
    current = level[1:] - level[0]
    units = np.array([count for _, count in GROUPS])
    if np.any(current <= 0):
        raise BadData(f"{path}: a cell carries no current when on")
    lsb = current.sum() / FULL_SCALE
    error = current / lsb - units
    worst = int(np.argmax(np.abs(error)))
    return {"worst_error_lsb": abs(error[worst]), "worst_group": worst + 1, "full_scale_mv": 1e3 * current.sum()}


def main():
    return print_figures("core_groups", figures, "core_groups.dat")


if __name__ == "__main__":
    sys.exit(main())

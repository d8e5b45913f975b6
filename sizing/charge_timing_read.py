# ============================================================================
# charge_timing_read.py  --  centroid in time of each line's charge
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from post.waveform import read_table  # noqa: E402

LO_PERIOD = 1 / 2.4e9
BIT_ON = 3 * LO_PERIOD + 140e-12
BIT_OFF = 15 * LO_PERIOD + 140e-12


def centroid(time, current, start, stop):
    """Charge and charge-weighted mean time of a current over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    t, i = time[inside], current[inside]
    charge = np.trapezoid(i, t)
    moment = np.trapezoid(i * (t - start), t)
    return charge, moment / charge if charge else float("nan")


def main():
    names = ["i(ebn_cell)", "i(ebn_comp)", "i(ecas_cell)", "i(ecas_comp)"]
    columns = read_table(Path(os.environ["SIGNOFF_DIR"]) / "charge_timing.dat", ["time", *names])
    time = columns["time"]
    for edge, label in ((BIT_ON, "on"), (BIT_OFF, "off")):
        start, stop = edge - 2 * LO_PERIOD, edge + 10 * LO_PERIOD
        for name in names:
            charge, mean = centroid(time, columns[name], start, stop)
            key = name[3:-1]
            print(f"{key}_{label}_fc = {charge * 1e15:.3f}")
            print(f"{key}_{label}_centroid_ps = {(mean - (edge - start)) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# carrier_margin.py  --  cascode margin over the LO cycle at full code
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from post.samples import LO_PERIOD, bit_names, sample_windows  # noqa: E402
from post.waveform import read_table, window  # noqa: E402

CELLS = ["t1", "b8", "b1"]
TOP   = 0.9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", type=Path, help="carrier.dat of one carrier run")
    args = parser.parse_args()

    with open(args.table) as handle:
        names = handle.readline().split()
    wanted = [name for name in names if name.startswith(("v(xdut.g", "margin_"))]
    columns = read_table(args.table, ["time", "v(clk)", "v(outp)", "v(outn)", "v(vddd_src)", *bit_names(), *wanted])
    time, supply = columns["time"], float(np.mean(columns["v(vddd_src)"]))

    # last full-code sample, as the carrier post takes it
    samples = sample_windows(columns, supply)
    codes = [sample.code for sample in samples]
    full = samples[codes.index(0, codes.index(255)) - 1]
    inside = window(time, full.start, full.stop)
    cycles = (time[inside][-1] - time[inside][0]) / LO_PERIOD
    print(f"full code from {full.start * 1e9:.3f} to {full.stop * 1e9:.3f} ns, {cycles:.1f} LO cycles, vddd {supply:.3f} V")

    # margin with either gate near its top, and over the whole cycle
    print(f"{'cell':>5} {'gate peak %':>11} {'at peak mV':>11} {'above 90% mV':>13} {'best mV':>8} "
          f"{'worst mV':>9} {'negative %':>11}")
    for cell in CELLS:
        margin = columns[f"margin_{cell}"][inside] * 1e3
        gate = np.maximum(columns[f"v(xdut.gp_{cell})"][inside], columns[f"v(xdut.gn_{cell})"][inside])
        peak = np.argmax(gate)
        top = gate > TOP * gate[peak]
        steps = np.diff(time[inside], append=time[inside][-1])
        negative = np.sum(steps[margin < 0]) / np.sum(steps) * 100
        print(f"{cell:>5} {gate[peak] / supply * 100:11.1f} {margin[peak]:11.1f} {np.median(margin[top]):13.1f} "
              f"{np.max(margin):8.1f} {np.min(margin):9.1f} {negative:11.1f}")


if __name__ == "__main__":
    main()

# ============================================================================
# plots.py  --  datasheet curves from a sign-off run's own outputs
# ============================================================================

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post.linearity import end_point, worst  # noqa: E402
from post.model import read_sweep  # noqa: E402
from post.static import curves  # noqa: E402

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
COLOURS = {"typical": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
SIZE = (6.0, 3.4)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Model sweep at each corner
# ----------------------------------------------------------------------------
def model_curves(run, folder):
    figure, (amam, ampm) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    codes = np.arange(256)
    for corner in CORNERS:
        sweep = read_sweep(run / "spec" / "model" / corner / "model_sweep.csv")
        _, inl = end_point(np.abs(sweep))
        phase = np.degrees(np.angle(sweep / sweep[255]))
        amam.plot(codes, inl, color=COLOURS[corner], label=corner, linewidth=1)
        ampm.plot(codes[8:], phase[8:], color=COLOURS[corner], label=corner, linewidth=1)
    amam.set(xlabel="code", ylabel="AM-AM INL (LSB)", title="Model, end-point INL of |out|")
    ampm.set(xlabel="code", ylabel="phase against code 255 (deg)", title="Model, AM-PM")
    for axes in (amam, ampm):
        axes.grid(alpha=0.3)
        axes.set_xlim(0, 255)
    amam.legend(fontsize=8)
    save(figure, folder / "model_amam_ampm.png")


# ----------------------------------------------------------------------------
# Static DNL and INL of the worst sample
# ----------------------------------------------------------------------------
def static_worst(run, folder):
    found = []
    for table in sorted((run / "spec" / "static").glob("*/static.dat")):
        dnl, inl = curves(table)
        found.append((max(abs(worst(dnl)[0]) / 0.5, abs(worst(inl)[0]) / 1.0), table.parent.name, dnl, inl))
    if not found:
        raise SystemExit(f"no static samples under {run}")
    _, name, dnl, inl = max(found, key=lambda item: item[0])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.step(np.arange(1, 256), dnl, where="mid", color="tab:blue", linewidth=0.8, label="DNL")
    axes.plot(np.arange(256), inl, color="tab:red", linewidth=1, label="INL")
    axes.set(xlabel="code", ylabel="LSB", xlim=(0, 255), title=f"Static, worst sample against its limit ({name})")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, folder / "static_worst.png")


# ----------------------------------------------------------------------------
# Staircase steps
# ----------------------------------------------------------------------------
def staircase_steps(run, folder):
    figure, (error, phase) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for corner in CORNERS:
        with open(run / "spec" / "staircase" / corner / "staircase_steps.csv", newline="") as table:
            rows = [row for row in csv.DictReader(table) if row["lo_arrival_ps"]]
        codes = [int(row["code"]) for row in rows]
        error.plot(codes, [float(row["error_lsb"]) for row in rows], "o-", color=COLOURS[corner], label=corner,
                   markersize=3, linewidth=1)
        phase.plot(codes, [float(row["phase_deg"]) for row in rows], "o-", color=COLOURS[corner], label=corner,
                   markersize=3, linewidth=1)
    error.set(xlabel="code", ylabel="amplitude error (LSB)", title="Staircase, rising steps")
    phase.set(xlabel="code", ylabel="phase against code 255 (deg)", title="Staircase, AM-PM")
    for axes in (error, phase):
        axes.grid(alpha=0.3)
    error.legend(fontsize=8)
    save(figure, folder / "staircase_steps.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="output folder of signoff run on signoff/sokmix.toml")
    parser.add_argument("--output", type=Path, default=Path(__file__).resolve().parent)
    arguments = parser.parse_args()
    model_curves(arguments.run, arguments.output)
    static_worst(arguments.run, arguments.output)
    staircase_steps(arguments.run, arguments.output)


if __name__ == "__main__":
    main()

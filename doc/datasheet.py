# ============================================================================
# datasheet.py  --  datasheet curves and row table from a sign-off run
# ============================================================================

import argparse
import csv
import sys
import tomllib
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


# ----------------------------------------------------------------------------
# Row table
# ----------------------------------------------------------------------------
SOURCES = {
    "staircase": "whole circuit, extracted core",
    "static": "whole circuit, extracted core, 30 mismatch samples",
    "carrier": "whole circuit, extracted core",
    "model": "model fitted from the extracted core",
    "logic": "RTL in Icarus",
    "flow": "routed decoder",
}


def row_table(run, limits, path, title):
    """One line per row of the limits, with the worst figure of each corner and its margin to the limit."""
    spec = tomllib.loads(Path(limits).read_text())
    corners = [corner["name"] for corner in spec["corner"]]
    values = {}
    with open(run / "spec" / "values.csv", newline="") as table:
        for row in csv.DictReader(table):
            corner = row["where"].split(" sample ")[0]
            values.setdefault((row["row"], corner), []).append(float(row["value"]))

    lines = [f".. Written by doc/datasheet.py from the values of {title}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 16 14 " + " ".join(["11"] * len(corners)) + " 24", "",
             "   * - Row", "     - Limit", *[f"     - {corner}" for corner in corners], "     - Source"]
    for row in spec["spec"]:
        bound = [f"at least {row['min']:g}" for _ in [0] if "min" in row] + [f"at most {row['max']:g}" for _ in [0] if "max" in row]
        unit = row.get("unit", "")
        cells = []
        for corner in corners:
            found = values.get((row["name"], corner))
            if not found or corner not in row.get("corners", corners):
                cells.append("")
                continue
            # A floor of zero under a ceiling is the floor of an absolute value, so the
            # margin is taken to the ceiling alone.
            ceiling = "max" in row
            floor = "min" in row and not (ceiling and row["min"] == 0)
            worst = max(found) if ceiling else min(found)
            margin = min(([row["max"] - worst] if ceiling else []) + ([worst - row["min"]] if floor else []))
            cells.append(f"{worst:.3g} ({'+' if margin >= 0 else ''}{margin:.3g})")
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {label}", f"     - {' and '.join(bound)} {unit}".rstrip(), *[f"     - {cell}".rstrip() for cell in cells],
                  f"     - {SOURCES[row['figure'].split('.')[0]]}"]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="output folder of signoff run on signoff/sokmix.toml")
    parser.add_argument("--title", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--output", type=Path, default=Path(__file__).resolve().parent)
    parser.add_argument("--limits", type=Path, default=Path(__file__).resolve().parent.parent / "signoff" / "sokmix.limits.toml")
    arguments = parser.parse_args()
    model_curves(arguments.run, arguments.output)
    static_worst(arguments.run, arguments.output)
    staircase_steps(arguments.run, arguments.output)
    row_table(arguments.run, arguments.limits, arguments.output / "datasheet_rows.rst", arguments.title)


if __name__ == "__main__":
    main()

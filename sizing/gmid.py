# ============================================================================
# gmid.py  --  gm/ID tables of the kit low-voltage MOS
# ============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from kit import MODELS, run_folder

ROOT = Path(__file__).resolve().parents[1]
MOS_LIBRARY = MODELS / "cornerMOSlv.lib"

# name: (model section, temperature)
CORNERS = {
    "typical":   ("mos_tt",  25),
    "slow_cold": ("mos_ss", -40),
    "slow_hot":  ("mos_ss", 105),
    "fast_cold": ("mos_ff", -40),
}
LENGTHS  = [0.13, 0.5, 1.0, 2.0, 4.0]
DRAIN_VOLTAGES   = [0.3, 0.6]
WIDTH    = 5.0
GM_ID    = np.arange(3.0, 24.01, 0.5)
QUANTITIES = ["ids", "gm", "gds", "vdss", "cgg", "cgsol", "cgdol"]
COLUMNS  = ["device", "length_um", "vds_v", "gm_id", "id_w_ua_um", "gm_gds", "vdsat_v", "cgg_w_ff_um"]


def instance(device, length, drain):
    return f"{device[0]}_{int(length * 1000)}_{int(drain * 1000)}"


def deck(section, temperature):
    lines = [
        "* gm/ID sweep",
        f".lib {MOS_LIBRARY} {section}",
        f".temp {temperature}",
        "vgs  gate  0  0",
        "",
    ]

    # NMOS gate at vgs, PMOS source and bulk at vgs with its gate at 0
    vectors = []
    for device in ("nmos", "pmos"):
        for drain in DRAIN_VOLTAGES:
            node = f"d{device[0]}_{int(drain * 1000)}"
            if device == "nmos":
                lines.append(f"v{node}  {node}  0  {drain}")
            else:
                lines.append(f"v{node}  gate  {node}  {drain}")
            for length in LENGTHS:
                name = instance(device, length, drain)
                if device == "nmos":
                    pins = f"{node} gate 0 0"
                else:
                    pins = f"{node} 0 gate gate"
                lines.append(f"x{name}  {pins}  sg13_lv_{device}  w={WIDTH}u l={length}u ng=1")
                vectors += [f"@n.x{name}.nsg13_lv_{device}[{quantity}]" for quantity in QUANTITIES]

    lines += [
        "",
        ".control",
        "save " + " ".join(vectors),
        "dc vgs 0 1.32 0.005",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, corner):
    section, temperature = CORNERS[corner]
    (folder / f"{corner}.sp").write_text(deck(section, temperature))
    (folder / "sweep.txt").unlink(missing_ok=True)
    with open(folder / f"{corner}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{corner}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / "sweep.txt").exists():
        sys.exit(f"ngspice failed at {corner}, see {folder / (corner + '.log')}")

    with open(folder / "sweep.txt") as handle:
        names = handle.readline().split()
    data = np.loadtxt(folder / "sweep.txt", skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or not np.isfinite(data).all():
        sys.exit(f"unreadable sweep at {corner}")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def table(sweep, device, length, drain):
    prefix = f"@n.x{instance(device, length, drain)}.nsg13_lv_{device}"
    try:
        value = {quantity: np.abs(sweep[f"{prefix}[{quantity}]"]) for quantity in QUANTITIES}
    except KeyError as missing:
        sys.exit(f"no vector {missing} in the sweep")

    # strong side of the gm/ID peak only, where gm/ID falls with V_GS
    # Below 1 nA/um the junction leakage sets the current and gives a false
    # peak near V_GS = 0, so those points are left out.
    width = WIDTH * 1e-6
    gm_id = np.where(value["ids"] / width > 1e-3, value["gm"] / np.maximum(value["ids"], 1e-18), 0.0)
    strong = slice(int(np.argmax(gm_id)), None)
    x = gm_id[strong][::-1]
    if np.any(np.diff(x) <= 0):
        sys.exit(f"gm/ID not monotonic for {device} L={length}u V_DS={drain}")

    columns = {
        "id_w_ua_um":  value["ids"] / width,
        "gm_gds":      value["gm"] / value["gds"],
        "vdsat_v":     value["vdss"],
        "cgg_w_ff_um": (value["cgg"] + value["cgsol"] + value["cgdol"]) / width * 1e9,
    }
    inside = (GM_ID >= x[0]) & (GM_ID <= x[-1])
    rows = []
    for target in GM_ID[inside]:
        row = [device, length, drain, target]
        row += [np.interp(target, x, columns[c][strong][::-1]) for c in COLUMNS[4:]]
        rows.append(row)
    if not rows:
        sys.exit(f"no gm/ID point in range for {device} L={length}u")
    return rows


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for device, style in (("nmos", "-"), ("pmos", "--")):
        for length in LENGTHS:
            picked = [r for r in rows if r[0] == device and r[1] == length and r[2] == DRAIN_VOLTAGES[0]]
            axes.semilogx([r[4] for r in picked], [r[3] for r in picked], style, label=f"{device} {length} um")
    axes.set_xlabel("ID/W (uA/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title(f"typical, |V_DS| = {DRAIN_VOLTAGES[0]} V", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "sizing")
    args = parser.parse_args()

    # run folder
    folder = args.output / "gmid_run"
    run_folder(folder)

    # tables per corner
    for corner in CORNERS:
        sweep = run(folder, corner)
        rows = []
        for device in ("nmos", "pmos"):
            for length in LENGTHS:
                for drain in DRAIN_VOLTAGES:
                    rows += table(sweep, device, length, drain)
        with open(args.output / f"gmid_{corner}.csv", "w") as handle:
            handle.write(",".join(COLUMNS) + "\n")
            for row in rows:
                handle.write(f"{row[0]},{row[1]:g},{row[2]:g},{row[3]:.1f}," + ",".join(f"{v:.5g}" for v in row[4:]) + "\n")
        if corner == "typical":
            plot(rows, args.output / "gmid.png")


if __name__ == "__main__":
    main()

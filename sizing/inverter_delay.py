# ============================================================================
# inverter_delay.py  --  kit-device inverter delay against fanout
# ============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

from kit import MODELS, run_folder

ROOT = Path(__file__).resolve().parents[1]
MOS_LIBRARY = MODELS / "cornerMOSlv.lib"

# name: (model section, supply, temperature)
CORNERS = {
    "typical":  ("mos_tt", 1.20,  25),
    "slow_hot": ("mos_ss", 1.08, 105),
}
FANOUTS  = [1, 2, 3, 4, 6, 8]
WIDTH    = 1.0
PERIOD   = 4e-9
MEASURES = ["delay_rise", "delay_fall", "edge_rise", "edge_fall"]
COLUMNS  = ["corner", "fanout", "delay_rise_ps", "delay_fall_ps", "delay_ps", "edge_rise_ps", "edge_fall_ps"]


def deck(section, supply, temperature, fanout):
    # Five stages each scaled by the fanout, so that the measured third stage
    # sees an input edge and a load of its own fanout.
    lines = [
        "* inverter chain at one fanout",
        f".lib {MOS_LIBRARY} {section}",
        f".temp {temperature}",
        f"vdd    vdd    0  {supply}",
        f"vin    in0    0  pulse(0 {supply} 0.2n 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})",
        ".subckt inverter in out vdd multiple=1",
        f"xn  out in 0   0    sg13_lv_nmos w={WIDTH}u     l=0.13u ng=1 m={{multiple}}",
        f"xp  out in vdd vdd  sg13_lv_pmos w={2 * WIDTH}u l=0.13u ng=1 m={{multiple}}",
        ".ends",
    ]
    for stage in range(5):
        lines.append(f"xstage{stage}  in{stage}  in{stage + 1}  vdd  inverter  multiple={fanout ** stage}")

    low, middle, high = 0.2 * supply, 0.5 * supply, 0.8 * supply
    start = PERIOD
    lines += [
        ".option method=gear reltol=1e-4",
        ".control",
        f"tran 1p {2 * PERIOD:.4g}",
        f"meas tran delay_rise trig v(in3) val={middle} fall=1 from={start:.4g} targ v(in4) val={middle} rise=1 from={start:.4g}",
        f"meas tran delay_fall trig v(in3) val={middle} rise=1 from={start:.4g} targ v(in4) val={middle} fall=1 from={start:.4g}",
        f"meas tran edge_rise  trig v(in4) val={low} rise=1 from={start:.4g} targ v(in4) val={high} rise=1 from={start:.4g}",
        f"meas tran edge_fall  trig v(in4) val={high} fall=1 from={start:.4g} targ v(in4) val={low} fall=1 from={start:.4g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, corner, fanout):
    name = f"{corner}_fanout{fanout}"
    (folder / f"{name}.sp").write_text(deck(*CORNERS[corner], fanout))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        sys.exit(f"ngspice failed at {name}, see {folder / (name + '.log')}")

    values = {}
    for measure in MEASURES:
        found = re.search(rf"^{measure}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
        if not found or float(found.group(1)) <= 0:
            sys.exit(f"{measure} not measured at {name}, see {folder / (name + '.log')}")
        values[measure] = float(found.group(1)) * 1e12
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "sizing")
    args = parser.parse_args()

    # run folder
    folder = args.output / "inverter_run"
    run_folder(folder)

    # delay table
    rows = []
    for corner in CORNERS:
        for fanout in FANOUTS:
            v = run(folder, corner, fanout)
            delay = 0.5 * (v["delay_rise"] + v["delay_fall"])
            rows.append([corner, fanout, v["delay_rise"], v["delay_fall"], delay, v["edge_rise"], v["edge_fall"]])
    with open(args.output / "inverter_delay.csv", "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row[0]},{row[1]}," + ",".join(f"{v:.2f}" for v in row[2:]) + "\n")


if __name__ == "__main__":
    main()

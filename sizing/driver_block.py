# ============================================================================
# driver_block.py  --  runner of the driver block deck
# ============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kit import KIT, MODELS, run_folder  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from post.carrier import crossing_share, edge_ps  # noqa: E402
from post.waveform import crossings, read_table, window  # noqa: E402

CELLS    = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PERIOD   = 1 / 2.4e9
SETTLING = 5

# name: (process, supply, temperature, res, cap), as in the limits file
CORNERS = {
    "typical":   ("tt", 1.20,  25, "typ", "typ"),
    "slow_cold": ("ss", 1.08, -40, "wcs", "wcs"),
    "slow_hot":  ("ss", 1.08, 105, "bcs", "wcs"),
    "fast_cold": ("ff", 1.32, -40, "bcs", "bcs"),
}

THERMOMETER = [f"t{index}" for index in range(1, 16)]
BINARY      = ["b8", "b4", "b2", "b1"]

# Full code, and half the thermometer with b8 and b2, which leaves t15 low
CASES = {
    "full":  set(THERMOMETER + BINARY),
    "mixed": set(THERMOMETER[:8] + ["b8", "b2"]),
}

# Committed single-stage NOR driver and its LO buffer, for the comparison
REFERENCE_COMMIT = "0f71ef6"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def header(corner, case, supply):
    process, vdd, temperature, res, cap = CORNERS[corner]
    lines = [f"* driver block at {corner}, {case}"]
    for library, section in (("MOSlv", f"mos_{process}"), ("RES", f"res_{res}"), ("CAP", f"cap_{cap}")):
        lines.append(f".lib {MODELS}/corner{library}.lib {section}")
    lines += [f".temp {temperature}", f".param vdd={vdd}", f".param vddd={supply or vdd}"]
    lines += [f".param bit_{name}={int(name in CASES[case])}" for name in THERMOMETER + BINARY]
    return lines


def blocks(folder, driver):
    if driver == "lead":
        sources = [ROOT / "circuits" / "lo_buffer.sp", ROOT / "circuits" / "cell_driver.sp"]
    else:
        sources = []
        for name in ("lo_buffer.sp", "cell_driver.sp"):
            text = subprocess.run(["git", "show", f"{REFERENCE_COMMIT}:circuits/{name}"], cwd=ROOT,
                                  capture_output=True, text=True, check=True).stdout
            (folder / f"reference_{name}").write_text(text)
            sources.append(folder / f"reference_{name}")
    sources += [ROOT / "circuits" / "bias_gen.sp", ROOT / "circuits" / "load_pair.sp", CELLS]
    return [f".include {path}" for path in sources]


def deck(folder, corner, case, driver, supply, duty):
    body = (ROOT / "sizing" / "driver_block.sp").read_text()
    body = re.sub(r"(?m)^\.include \.\./", f".include {ROOT}/", body)

    # ngspice keeps the last value, so the duty goes after lo_running.inc
    body = body.replace("\n.end\n", f"\n.param lo_duty={duty}\n.end\n")
    return "\n".join(header(corner, case, supply) + blocks(folder, driver)) + "\n" + body


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def pin_charge_fc(time, current, cycles):
    # Charge drawn from the LO pin per cycle, the positive part of the pin current
    return float(np.trapezoid(np.clip(current, 0, None), time) / cycles * 1e15)


def mean_crossing(time, value, level, rising):
    found = crossings(time, value, level, rising)
    return float(np.mean(found - PERIOD * np.floor(found / PERIOD)))


def figures(path, supply, cycles):
    names = ["time", "v(vddd_src)", "i(vsup_d)", "v(lo_p)", "v(lo_n)", "i(vpin_p_t1)", "i(vpin_n_t1)", "i(vpin_p_t15)",
             "i(vpin_n_t15)", "v(gp_t1)", "v(gn_t1)", "v(gp_t15)", "v(gn_t15)", "v(gp_d1)", "v(gn_d1)",
             "v(xload_t1.tail)", "v(xload_t1.drain)", "v(outp)", "v(outn)", "v(vbn)", "v(vcas)"]
    names += [f"v(g{side}_{cell})" for cell in ("b8", "b4", "b2", "b1") for side in "pn"]
    names += [f"i(vload_{cell})" for cell in ("t1", "b8", "b4", "b2", "b1")]
    columns = read_table(path, names)
    time = columns["time"]
    inside = window(time, SETTLING * PERIOD, min(cycles * PERIOD, time[-1]))
    measured = cycles - SETTLING
    t = time[inside]

    def column(name):
        return columns[name][inside]

    gp, gn = column("v(gp_t1)"), column("v(gn_t1)")
    power = column("v(vddd_src)") * -column("i(vsup_d)")
    found = {
        "rise_ps": edge_ps(t, gp, supply, True),
        "fall_ps": edge_ps(t, gp, supply, False),
        "rise_n_ps": edge_ps(t, gn, supply, True),
        "fall_n_ps": edge_ps(t, gn, supply, False),
        "cross_pct": crossing_share(t, gp, gn, supply) * 100,
        "cross_n_pct": crossing_share(t, gn, gp, supply) * 100,
        "low_pct": max(np.min(gp), np.min(gn)) / supply * 100,
        "high_pct": min(np.max(gp), np.max(gn)) / supply * 100,
        "overshoot_mv": (max(np.max(gp), np.max(gn)) - supply) * 1e3,
        "undershoot_mv": -min(np.min(gp), np.min(gn)) * 1e3,
        "power_mw": float(np.trapezoid(power, t) / (t[-1] - t[0]) * 1e3),
        "lo_charge_high_fc": pin_charge_fc(t, column("i(vpin_p_t1)"), measured)
                             + pin_charge_fc(t, column("i(vpin_n_t1)"), measured),
        "lo_charge_t15_fc": pin_charge_fc(t, column("i(vpin_p_t15)"), measured)
                            + pin_charge_fc(t, column("i(vpin_n_t15)"), measured),
        "lo_low_pct": np.min(column("v(lo_p)")) / supply * 100,
        "lo_high_pct": np.max(column("v(lo_p)")) / supply * 100,
        "lo_rise_ps": edge_ps(t, column("v(lo_p)"), supply, True),
        "lo_fall_ps": edge_ps(t, column("v(lo_p)"), supply, False),
        "off_kick_mv": max(np.ptp(column("v(gp_d1)")), np.ptp(column("v(gn_d1)"))) * 1e3,
        "off_t15_kick_mv": max(np.ptp(column("v(gp_t15)")), np.ptp(column("v(gn_t15)"))) * 1e3,
        "tail_min_v": float(np.min(column("v(xload_t1.tail)"))),
        "tail_margin_min_mv": float(np.min(column("v(xload_t1.tail)") - column("v(xload_t1.drain)"))) * 1e3,
        "outp_min_v": float(np.min(column("v(outp)"))),
        "outp_max_v": float(np.max(column("v(outp)"))),
    }

    # lead of the rising gate over the falling one, at the mid level
    lead = [mean_crossing(t, gn, supply / 2, False) - mean_crossing(t, gp, supply / 2, True),
            mean_crossing(t, gp, supply / 2, False) - mean_crossing(t, gn, supply / 2, True)]
    found["lead_ps"] = float(min((value % PERIOD) * 1e12 if value % PERIOD < PERIOD / 2 else (value % PERIOD - PERIOD) * 1e12
                                 for value in lead))

    # load of each cell size, as charge per rising gate over the supply
    for cell in ("t1", "b8", "b4", "b2", "b1"):
        found[f"load_{cell}_ff"] = pin_charge_fc(t, column(f"i(vload_{cell})"), measured) / supply

    # skew of each binary cell against t1 at the mid level, rising and falling
    reference = [mean_crossing(t, gp, supply / 2, rising) for rising in (True, False)]
    if found["rise_ps"] is not None:
        for cell in ("b8", "b4", "b2", "b1"):
            value = column(f"v(gp_{cell})")
            if np.max(value) > 0.6 * supply:
                skews = [mean_crossing(t, value, supply / 2, rising) - start for rising, start in zip((True, False), reference)]
                found[f"skew_{cell}_ps"] = max(skews, key=abs) * 1e12
    return found


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=CORNERS, default="slow_hot")
    parser.add_argument("--case", choices=CASES, default="full")
    parser.add_argument("--driver", choices=["lead", "nor"], default="lead")
    parser.add_argument("--vddd", type=float, help="driver supply, default the corner's")
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "sizing")
    args = parser.parse_args()

    # run folder
    name = f"driver_{args.driver}_{args.corner}_{args.case}"
    name += f"_vddd{args.vddd:g}" if args.vddd else ""
    name += f"_duty{args.duty:g}" if args.duty != 0.5 else ""
    folder = args.output / name
    run_folder(folder)

    # simulation
    text = deck(folder, args.corner, args.case, args.driver, args.vddd, args.duty)
    text = text.replace("tran 1p 4.16667n 0 2p", f"tran 1p {args.cycles * PERIOD * 1e9:.6g}n 0 2p")
    (folder / "driver_block.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "driver_block.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "driver_block.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "driver_block.dat").is_file():
        sys.exit(f"ngspice failed, see {folder / 'driver_block.log'}")

    # figures
    supply = args.vddd or CORNERS[args.corner][1]
    for key, value in figures(folder / "driver_block.dat", supply, args.cycles).items():
        print(f"{key:20s} = {'none' if value is None else f'{value:.3f}'}")


if __name__ == "__main__":
    main()

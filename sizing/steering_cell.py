# ============================================================================
# steering_cell.py  --  settled cascode margin of one steering cell
# ============================================================================

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kit import CORNERS, MODELS, run_folder

ROOT   = Path(__file__).resolve().parents[1]

UNITS      = 16
FULL_SCALE = 5.1e-3
LOAD       = 50.0
PROBE_HZ   = 100e6
QUANTITIES = ["vdss", "vgs", "vds", "ids"]
DEVICES    = {"cascode": "xcas", "unit": "xunit", "switch": "xswp", "replica": "xbias.xvcast"}


def bias(cascode_w, cascode_l):
    """bias_gen with both cascode replicas at the candidate cascode's size."""
    text = (ROOT / "circuits" / "bias_gen.sp").read_text()
    for name in ("xcasb", "xvcast"):
        text, count = re.subn(rf"^({name}\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+)w=\S+\s+l=\S+",
                              rf"\g<1>w={cascode_w}u l={cascode_l}u", text, flags=re.M)
        if count != 1:
            sys.exit(f"no {name} line in bias_gen.sp")
    return text


def deck(corner, cascode_w, cascode_l, switch_w):
    mos, passive, supply, temperature = CORNERS[corner]
    cascode_fingers = UNITS // 2
    switch_fingers = UNITS // 4
    probes = [f"@n.{path}.nsg13_lv_nmos[{quantity}]" for path in DEVICES.values() for quantity in QUANTITIES]
    lines = [
        "* one 16-unit steering cell over the bias generator, gate of xswp at vddd",
        f".lib {MODELS / 'cornerMOSlv.lib'} {mos}",
        f".lib {MODELS / 'cornerRES.lib'} res_{passive}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{passive}",
        f".temp {temperature}",
        bias(cascode_w, cascode_l),
        "",
        f"vdda    vdda   0      {supply}",
        "iref    vdda   iref   100u",
        f"voutp   outp   0      {supply - FULL_SCALE * LOAD:.4f}",
        f"voutn   outn   0      {supply}",
        f"vgp     gp     0      {supply}",
        "vgn     gn     0      0",
        "xbias   iref   vbn    vcas   vdda   0   bias_gen",
        "itail   0      tail   dc 0 ac 0",
        "idrain  0      drain  dc 0 ac 0",
        "",
        f"xunit   drain  vbn    0      0   sg13_lv_nmos w=10u l=1.2u m={UNITS}",
        f"xcas    tail   vcas   drain  0   sg13_lv_nmos w={UNITS * cascode_w:g}u l={cascode_l}u ng={cascode_fingers}",
        f"xswp    outp   gp     tail   0   sg13_lv_nmos w={UNITS * switch_w:g}u l=0.13u ng={switch_fingers}",
        f"xswn    outn   gn     tail   0   sg13_lv_nmos w={UNITS * switch_w:g}u l=0.13u ng={switch_fingers}",
        "",
        ".control",
        "op",
        "print v(tail) v(drain) v(vcas) v(vbn) v(xbias.ybn)",
        "print " + " ".join(probes),
        "alter itail acmag=1",
        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        "let ctail = imag(1/v(tail)) / (2*pi*frequency)",
        "alter itail acmag=0",
        "alter idrain acmag=1",
        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        "let cdrain = imag(1/v(drain)) / (2*pi*frequency)",
        "print real(ac1.ctail) real(ac2.cdrain)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, corner, cascode_w, cascode_l, switch_w):
    name = f"{corner}_c{cascode_w:g}x{cascode_l:g}_s{switch_w:g}"
    (folder / f"{name}.sp").write_text(deck(corner, cascode_w, cascode_l, switch_w))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    values = {}
    for key, number in re.findall(r"^(\S+)\s*=\s*(-?[0-9.]+e[-+][0-9]+)", result.stdout, flags=re.M):
        values[key.lower()] = float(number)
    if result.returncode != 0 or "v(tail)" not in values:
        sys.exit(f"ngspice failed for {name}, see {folder / (name + '.log')}")

    def quantity(device, item):
        return abs(values[f"@n.{DEVICES[device]}.nsg13_lv_nmos[{item}]"])

    tail, drain = values["v(tail)"], values["v(drain)"]
    if "real(ac1.ctail)" not in values:
        sys.exit(f"no capacitance read for {name}")
    return {
        "corner": corner, "cascode_w": cascode_w, "cascode_l": cascode_l, "switch_w": switch_w,
        "tail": tail, "drain": drain, "vcas": values["v(vcas)"],
        "vdsat_cascode": quantity("cascode", "vdss"), "vdsat_replica": quantity("replica", "vdss"),
        "vdsat_unit": quantity("unit", "vdss"), "vgs_switch": quantity("switch", "vgs"),
        "vgs_cascode": quantity("cascode", "vgs"), "vgs_replica": quantity("replica", "vgs"),
        "margin": tail - drain - quantity("cascode", "vdss"),
        "unit_margin": drain - quantity("unit", "vdss"),
        "ybn": values["v(xbias.ybn)"],
        "ctail": values["real(ac1.ctail)"] * 1e12, "cdrain": values["real(ac2.cdrain)"] * 1e12,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--cascode", nargs="+", default=["6x0.2"], help="W per unit x L, um")
    parser.add_argument("--switch", nargs="+", type=float, default=[1.0], help="W per unit, um")
    parser.add_argument("--corners", nargs="+", default=["slow_cold", "slow_hot"])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    # run folder
    folder = args.output / "steering_run"
    run_folder(folder)

    # one operating point per case
    cases = []
    for corner in args.corners:
        for size in args.cascode:
            width, length = (float(v) for v in size.split("x"))
            for switch in args.switch:
                cases.append((folder, corner, width, length, switch))
    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(lambda case: run(*case), cases))

    # table in mV and fF
    header = ["corner", "cas W/L", "sw W", "tail", "drain", "vcas", "VGS sw", "VGS cas", "VGS rep",
              "VDSAT cas", "VDSAT rep", "VDSAT unit", "unit over", "margin", "ybn", "Ctail fF", "Cdrain fF"]
    print("  ".join(f"{h:>10}" for h in header))
    for row in rows:
        cells = [row["corner"], f"{row['cascode_w']:g}/{row['cascode_l']:g}", f"{row['switch_w']:g}"]
        cells += [f"{1000 * row[key]:.1f}" for key in ("tail", "drain", "vcas", "vgs_switch", "vgs_cascode",
                                                        "vgs_replica", "vdsat_cascode", "vdsat_replica",
                                                        "vdsat_unit", "unit_margin", "margin", "ybn", "ctail", "cdrain")]
        print("  ".join(f"{c:>10}" for c in cells))


if __name__ == "__main__":
    main()

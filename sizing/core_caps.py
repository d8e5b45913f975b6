# ============================================================================
# core_caps.py  --  node capacitance of the extracted core at full code
# ============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

from kit import CORNERS, MODELS, run_folder

ROOT   = Path(__file__).resolve().parents[1]

CELLS    = [f"t{k}" for k in range(1, 16)] + ["b8", "b4", "b2", "b1", "d1"]
PROBE_HZ = 100e6
NEXT     = 50e-15


def flat_core(path):
    """The extracted subcircuit's body, so that its nets can take probes."""
    body = []
    for line in path.read_text().splitlines():
        if line.lower().startswith((".subckt", ".ends")):
            continue
        body.append(line)
    return "\n".join(body)


def deck(corner, netlist, with_core):
    mos, passive, supply, temperature = CORNERS[corner]
    probes = ["outp", "outn"]
    lines = [
        "* extracted core at full code with the LO held high",
        f".lib {MODELS / 'cornerMOSlv.lib'} {mos}",
        f".lib {MODELS / 'cornerRES.lib'} res_{passive}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{passive}",
        f".temp {temperature}",
        f".include {ROOT / 'circuits' / 'bias_gen.sp'}",
        f".include {ROOT / 'circuits' / 'load_pair.sp'}",
        "",
        f"vdda    vdda   0      {supply}",
        "vvss    vss    0      0",
        "iref    vdda   iref   100u",
        "xbias   iref   vbn    vcas   vdda   vss   bias_gen",
        "xload   outp   outn   vdda   vss    load_pair",
    ]

    # switching cells into outp, d1 off as in the top
    if with_core:
        lines.append(flat_core(netlist))
        for cell in CELLS:
            high = 0 if cell == "d1" else supply
            lines += [f"vgp_{cell}  gp_{cell}  0  {high}", f"vgn_{cell}  gn_{cell}  0  0"]
            probes += [f"tail_{cell}", cell]

    lines += [f"iprobe_{node}  0  {node}  dc 0 ac 0" for node in probes]
    control = [".control", "op", "print v(outp) v(outn) v(tail_t1) v(t1)" if with_core else "print v(outp)"]
    for k, node in enumerate(probes):
        control += [
            f"alter iprobe_{node} acmag=1",
            f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
            f"let c_{k} = imag(1/v({node})) / (2*pi*frequency)",
            f"print real(c_{k})",
            f"alter iprobe_{node} acmag=0",
        ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", probes


def run(folder, corner, netlist, with_core):
    name = f"{corner}_{'core' if with_core else 'load'}"
    text, probes = deck(corner, netlist, with_core)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    values = dict(re.findall(r"^real\(c_(\d+)\)\s*=\s*(-?[0-9.]+e[-+][0-9]+)", result.stdout, flags=re.M))
    if result.returncode != 0 or len(values) != len(probes):
        sys.exit(f"ngspice failed for {name}, see {folder / (name + '.log')}")
    levels = dict(re.findall(r"^(v\(\S+\))\s*=\s*(-?[0-9.]+e[-+][0-9]+)", result.stdout, flags=re.M))
    return {node: float(values[str(k)]) * 1e15 for k, node in enumerate(probes)}, levels


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "signoff" / "core" / "netlists" / "core.spice")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--corners", nargs="+", default=["typical", "slow_cold", "fast_cold"])
    args = parser.parse_args()
    if not args.netlist.exists():
        sys.exit(f"no extracted netlist at {args.netlist}; run signoff on signoff/core.toml first")

    # run folder
    folder = args.output / "core_caps_run"
    run_folder(folder)

    # per corner, in fF
    for corner in args.corners:
        core, levels = run(folder, corner, args.netlist, True)
        load, _ = run(folder, corner, args.netlist, False)
        print(f"{corner}: " + "  ".join(f"{key} {float(value):.3f} V" for key, value in levels.items()))
        print(f"{'cell':>6} {'tail fF':>9} {'drain fF':>9}")
        for cell in CELLS:
            print(f"{cell:>6} {core[f'tail_{cell}']:9.1f} {core[cell]:9.1f}")
        for side in ("outp", "outn"):
            own = core[side] - load[side]
            print(f"{side}: core {own:.1f} fF, load pair {load[side]:.1f} fF, "
                  f"core and next stage {own + NEXT * 1e15:.1f} fF, all {core[side] + NEXT * 1e15:.1f} fF")
        print()


if __name__ == "__main__":
    main()

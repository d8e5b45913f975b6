# ============================================================================
# model.py  --  model bench: cell runs, fit and 256-code sweep
# ============================================================================

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from post.samples import LO_PERIOD, Sample, bit_names, phasor, run_folder, sample_windows
from post.linearity import end_point
from post.spectrum import phase_difference_deg
from post.waveform import BadData, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = [f"t{index}" for index in range(1, 16)] + ["b1", "b2", "b4", "b8"]
CHECK_CODES = [15, 127, 240]
READ_CYCLES = 2

# Bit order of the vector file: therm[14] .. therm[0], bin[3] .. bin[0]. bit_names() runs the
# other way, therm0 first, which is the order of CELLS.
VECTOR_CELLS = [f"t{index}" for index in range(15, 0, -1)] + ["b8", "b4", "b2", "b1"]


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------
def flat_deck(deck, header, netlist):
    """The deck with the kit header and signoff's cells ahead of it, and the project's includes inlined.

    The cells come from the netlist that signoff hands over (the core as extracted), so the
    analog top keeps only its own subcircuit from circuits/sokmix.sp.
    """
    def inline(path, keep_includes):
        lines = []
        for line in path.read_text().splitlines():
            found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if not found:
                lines.append(line.replace("$ROOT", str(ROOT)))
                continue
            if not keep_includes:
                continue
            target = (path.parent / found.group(1)).resolve()
            if not target.is_file():
                raise BadData(f"{path.name}: included file {found.group(1)} not found")
            lines.extend(inline(target, target.parent != ROOT / "circuits"))
        return lines

    body = inline(deck, True)
    return "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:]]) + "\n"


def spice_init(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, names):
    """Both decks side by side, one thread each; a failed run stops the bench."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BadData("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    spice_init(folder)
    runs = {}
    for name in names:
        (folder / f"{name}.sp").write_text(flat_deck(BENCHES / f"{name}.sp", header, netlist))
        log = open(folder / f"{name}.log", "w")
        runs[name] = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    for name, run in runs.items():
        if run.wait() != 0:
            raise BadData(f"{name}: ngspice exited with {run.returncode}")
        check_log(name, (folder / f"{name}.log").read_text())
        if not (folder / f"{name}.dat").is_file():
            raise BadData(f"{name}: no waveform written")


def check_log(name, text):
    """An error, an unloaded co-simulation or an operating point that fell back to a transient stops the bench."""
    if (re.search(r"^\s*(error|fatal)", text, re.IGNORECASE | re.MULTILINE) or "simulation(s) aborted" in text
            or "Unable to open" in text or "mismatched XSPICE" in text):
        raise BadData(f"{name}: ngspice reported an error")
    if "source stepping failed" in text or "Transient op started" in text:
        raise BadData(f"{name}: no operating point")


# ----------------------------------------------------------------------------
# Segments of the cells run
# ----------------------------------------------------------------------------
def read_schedule(path):
    """(start in s, on cells) of each line of a d_source file in the cells run's bit order."""
    schedule = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        found = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(n?)", words[0])
        if not found or len(words) != 1 + len(VECTOR_CELLS) or any(word not in ("0s", "1s") for word in words[1:]):
            raise BadData(f"{path}: line {number} is not a time and {len(VECTOR_CELLS)} bits")
        start = float(found.group(1)) * (1e-9 if found.group(2) else 1.0)
        if schedule and start <= schedule[-1][0]:
            raise BadData(f"{path}: line {number} does not come later than the one before")
        schedule.append((start, frozenset(cell for cell, word in zip(VECTOR_CELLS, words[1:]) if word == "1s")))
    if not schedule:
        raise BadData(f"{path}: no segments")
    return schedule


def code_of_cells(cells):
    """The code that a set of on cells stands for, or None where it is no thermometer code."""
    thermometer = sorted(int(name[1:]) for name in cells if name.startswith("t"))
    if thermometer != list(range(1, len(thermometer) + 1)):
        return None
    return 16 * len(thermometer) + sum(int(name[1:]) for name in cells if name.startswith("b"))


def segment_windows(schedule, stop):
    """The last READ_CYCLES LO cycles of each segment, ending on the LO edge before the next change."""
    ends = [start for start, _ in schedule[1:]] + [stop]
    windows = []
    for (start, cells), end in zip(schedule, ends):
        last = np.floor(end / LO_PERIOD + 1e-6) * LO_PERIOD
        first = last - READ_CYCLES * LO_PERIOD
        if first < start:
            raise BadData(f"the segment from {start * 1e9:.3f} ns is shorter than its window")
        windows.append((cells, first, last))
    return windows


def check_bits(columns, time, supply, cells, start, stop):
    """The buffered bits must hold the segment's pattern at both ends of its window."""
    for moment in (start, stop):
        index = min(int(np.searchsorted(time, moment)), len(time) - 1)
        for cell, name in zip(CELLS, bit_names()):
            level = columns[name][index] / supply
            if 0.2 < level < 0.8 or (level > 0.5) != (cell in cells):
                raise BadData(f"bit of {cell} is {level:.2f} of vddd at {moment * 1e9:.3f} ns")


def cells_run(path, schedule):
    """Phasor of the differential output over each segment's window, by its on cells."""
    columns = read_table(path, ["time", "v(outp)", "v(outn)", "v(vddd_src)", *bit_names()])
    time, stop = columns["time"], columns["time"][-1]
    supply = float(np.mean(columns["v(vddd_src)"]))
    differential = columns["v(outp)"] - columns["v(outn)"]
    found = []
    for cells, first, last in segment_windows(schedule, stop):
        check_bits(columns, time, supply, cells, first, last)
        found.append((cells, phasor(time, differential, Sample(-1, first, last))))
    return found


def reference_run(path):
    """Full-code phasor of the last sample of the decoder run."""
    columns = read_table(path, ["time", "v(clk)", "v(outp)", "v(outn)", "v(vddd_src)", *bit_names()])
    samples = sample_windows(columns, float(np.mean(columns["v(vddd_src)"])))
    if not samples or samples[-1].code != 255:
        raise BadData(f"the reference run's last sample holds code {samples[-1].code if samples else None}, not 255")
    return phasor(columns["time"], columns["v(outp)"] - columns["v(outn)"], samples[-1])


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def compression(x, c1, c2):
    return 1.0 + c1 * x + c2 * x * x


def fit(segments, passes=6):
    """Code-0 phasor L, cell phasors and the compression C(x) = 1 + c1 x + c2 x^2.

    A cell's phasor is its run alone less the code-0 run, so that the leakage is counted
    once. Each cell alone already sits a little way along C, so the cells and C are
    refined together. The codes of CHECK_CODES and code 255 stay out of the fit.
    """
    alone, codes, leak = {}, {}, None
    for cells, value in segments:
        if not cells:
            leak = value
        elif len(cells) == 1:
            alone[next(iter(cells))] = value
        else:
            code = code_of_cells(cells)
            if code is None:
                raise BadData(f"cells {sorted(cells)} are neither one cell nor a code")
            codes[code] = value
    missing = [cell for cell in CELLS if cell not in alone]
    if leak is None or missing:
        raise BadData(f"the run lacks code 0 or cells {missing}")
    if 255 in codes:
        raise BadData("code 255 is in the fit run, so the agreement row could not fail")
    fitted = sorted(code for code in codes if code not in CHECK_CODES)
    if len(fitted) < 3:
        raise BadData(f"only codes {fitted} to fit the compression")

    measured = {cell: alone[cell] - leak for cell in CELLS}
    cells_of = {code: [cell for cell in CELLS if cell in code_cells(code)] for code in codes}
    phasors, c1, c2 = dict(measured), 0j, 0j
    for _ in range(passes):
        full_scale = abs(sum(phasors.values()))
        sums = np.array([sum(phasors[cell] for cell in cells_of[code]) for code in fitted])
        x = np.abs(sums) / full_scale
        gain = (np.array([codes[code] for code in fitted]) - leak) / sums
        (c1, c2), *_ = np.linalg.lstsq(np.column_stack([x, x * x]), gain - 1.0, rcond=None)
        phasors = {cell: measured[cell] / compression(abs(phasors[cell]) / full_scale, c1, c2) for cell in CELLS}
    return {"leak": leak, "cells": phasors, "c1": complex(c1), "c2": complex(c2),
            "full_scale": abs(sum(phasors.values())), "codes": codes}


def code_cells(code):
    return {f"t{index}" for index in range(1, code // 16 + 1)} | {f"b{weight}" for weight in (8, 4, 2, 1) if code & weight}


def predict(model, code):
    """The model's equation in Python, for the fit's own residuals."""
    total = sum((model["cells"][cell] for cell in code_cells(code)), 0j)
    return model["leak"] + compression(abs(total) / model["full_scale"], model["c1"], model["c2"]) * total


def write_parameters(model, path):
    lines = [f"{'leak':<11} {model['leak'].real:.9e} {model['leak'].imag:.9e}"]
    lines += [f"{cell:<11} {model['cells'][cell].real:.9e} {model['cells'][cell].imag:.9e}" for cell in CELLS]
    lines += [f"{name:<11} {model[name].real:.9e} {model[name].imag:.9e}" for name in ("c1", "c2")]
    lines += [f"{'full_scale':<11} {model['full_scale']:.9e} 0.0"]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model sweep in Icarus
# ----------------------------------------------------------------------------
def run_model(folder, parameters):
    """All 256 codes through the decoder and the real-number model; the table it writes."""
    table = folder / "model_sweep.csv"
    compiled = folder / "model_sweep.vvp"
    sources = [ROOT / "rtl" / "decoder.sv", ROOT / "model" / "sokmix_model.sv", BENCHES / "model_sweep.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled),
                            f'-Pmodel_sweep.PARAMETERS="{parameters}"', f'-Pmodel_sweep.TABLE="{table}"',
                            *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BadData(f"iverilog: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise BadData(f"vvp did not finish: {(run.stdout + run.stderr).strip()[-400:]}")
    return read_sweep(table)


def read_sweep(path):
    """Complex output of every code from the model's table, which must hold codes 0 to 255 once each."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such file")
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    try:
        codes = [int(row["code"]) for row in rows]
        values = np.array([complex(float(row["out_re"]), float(row["out_im"])) for row in rows])
    except (KeyError, TypeError, ValueError) as error:
        raise BadData(f"{path}: a row is garbled ({error})") from None
    if codes != list(range(256)):
        raise BadData(f"{path}: does not hold codes 0 to 255 in order")
    if not np.all(np.isfinite(values)):
        raise BadData(f"{path}: a model output is not finite")
    return values


def figures(sweep, reference, measured):
    """amam_inl_lsb and the phase over the sweep, full_code_error_db against the reference, and the check codes."""
    amplitude = np.abs(sweep)
    _, inl = end_point(amplitude)
    lsb = (amplitude[255] - amplitude[0]) / 255
    phases = [phase_difference_deg(value, sweep[255]) for value in sweep[8:]]
    checks = [(abs(sweep[code]) - abs(measured[code])) / lsb for code in CHECK_CODES]
    return {
        "amam_inl_lsb": float(np.max(np.abs(inl))),
        "full_code_error_db": float(abs(20.0 * np.log10(amplitude[255] / abs(reference)))),
        "check_error_lsb": float(np.max(np.abs(checks))),
        "ampm_deg": float(np.max(np.abs(phases))),
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def write_fit_table(model, sweep, path):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "use", "measured_re", "measured_im", "model_re", "model_im"])
        for code, value in sorted(model["codes"].items()):
            use = "check" if code in CHECK_CODES else "fit"
            writer.writerow([code, use, f"{value.real:.9e}", f"{value.imag:.9e}", f"{sweep[code].real:.9e}", f"{sweep[code].imag:.9e}"])


def main():
    try:
        folder = run_folder()
        simulate(folder, ["model_cells", "model_reference"])
        schedule = read_schedule(ROOT / "tests" / "cases" / "model_cells.vec")
        model = fit(cells_run(folder / "model_cells.dat", schedule))
        reference = reference_run(folder / "model_reference.dat")
        write_parameters(model, folder / "sokmix_model.txt")
        sweep = run_model(folder, folder / "sokmix_model.txt")
        write_fit_table(model, sweep, folder / "model_fit.csv")
        found = figures(sweep, reference, model["codes"])
    except (BadData, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# staircase.py  --  AM-PM and amplitude error of the code staircase
# ============================================================================

import csv
import sys

import numpy as np

from post.report import print_figures
from post.samples import LO_PERIOD, bit_names, phasor, run_folder, sample_windows
from post.spectrum import phase_difference_deg
from post.waveform import BadData, crossings, read_table, window

STAIRCASE = [8, 24, 41, 57, 74, 90, 107, 123, 140, 156, 173, 189, 206, 222, 239, 255]


def staircase_steps(samples):
    """The last sample of each code's run along the rising staircase, and the runs after it."""
    runs = []
    for sample in samples:
        if runs and runs[-1].code == sample.code:
            runs[-1] = sample
        else:
            runs.append(sample)
    codes = [sample.code for sample in runs]
    for start in range(len(runs)):
        if codes[start:start + len(STAIRCASE)] == STAIRCASE:
            return runs[start:start + len(STAIRCASE)], runs[start + len(STAIRCASE):]
    raise BadData(f"the codes {codes} hold no staircase {STAIRCASE}")


def amplitude_error_lsb(phasors, codes, full):
    """Largest distance of |A(code)| from the line through zero and the full-code amplitude, in its LSB."""
    lsb = abs(full) / 255
    return [(abs(phasor) - code * lsb) / lsb for phasor, code in zip(phasors, codes)]


def memory_lsb(step_codes, step_errors, jump_codes, jump_errors):
    """Largest distance of a code entered by a large step from the same code on the rising staircase.

    Codes between the staircase's steps are compared with its error interpolated between them."""
    if not jump_codes:
        raise BadData("the run holds no code entered by a large step")
    if any(code < step_codes[0] or code > step_codes[-1] for code in jump_codes):
        raise BadData(f"a step to a code outside the staircase {step_codes[0]} to {step_codes[-1]}")
    reference = np.interp(jump_codes, step_codes, step_errors)
    return float(np.max(np.abs(np.array(jump_errors) - reference)))


def figures(path):
    columns = read_table(path, ["time", "v(clk)", "v(outp)", "v(outn)", "v(xdut.lo_p)", "v(lo_src_p)",
                                "v(vddd)", "v(vddd_src)", *bit_names()])
    time, supply = columns["time"], float(np.mean(columns["v(vddd_src)"]))
    samples = sample_windows(columns, supply)
    steps, after = staircase_steps(samples)
    jumps = [sample for sample in after if sample.code != 0]

    differential = columns["v(outp)"] - columns["v(outn)"]

    measured = steps + jumps
    entered_from = {id(later): earlier.code for earlier, later in zip(samples, samples[1:])}
    phasors = [phasor(time, differential, sample) for sample in measured]
    full = phasors[len(steps) - 1]
    phases = [phase_difference_deg(value, full) for value in phasors]
    errors = amplitude_error_lsb(phasors, [sample.code for sample in measured], full)

    source = crossings(time, columns["v(lo_src_p)"], supply / 2, True)
    buffered = crossings(time, columns["v(xdut.lo_p)"], supply / 2, True)
    arrivals = []
    for sample in steps:
        edges = source[(source >= sample.start) & (source < sample.stop - LO_PERIOD / 2)]
        delays = [buffered[buffered > edge][0] - edge for edge in edges if np.any(buffered > edge)]
        if not delays:
            raise BadData(f"no LO edge at code {sample.code}")
        arrivals.append(float(np.mean(delays) * 1e12))
    settled = window(time, steps[0].start, steps[-1].stop)

    with open(run_folder() / "staircase_steps.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "entered_from", "amplitude_v", "phase_deg", "error_lsb", "lo_arrival_ps"])
        for index, sample in enumerate(measured):
            writer.writerow([sample.code, entered_from.get(id(sample), ""), f"{abs(phasors[index]):.6g}", f"{phases[index]:.4f}", f"{errors[index]:.4f}",
                             f"{arrivals[index]:.3f}" if index < len(steps) else ""])

    return {
        "ampm_deg": max(abs(value) for value in phases[:len(steps)]),
        "amam_error_lsb": max(abs(value) for value in errors),
        "amam_jump_lsb": max((abs(value) for value in errors[len(steps):]), default=0.0),
        "memory_lsb": memory_lsb(STAIRCASE, errors[:len(steps)], [sample.code for sample in jumps], errors[len(steps):]),
        "phase_code8_deg": phases[0],
        "vddd_min_v": float(np.min(columns["v(vddd)"][settled])),
        "lo_arrival_ps": float(np.mean(arrivals)),
        "lo_arrival_spread_ps": float(max(arrivals) - min(arrivals)),
    }


def main():
    return print_figures("staircase", figures, "staircase.dat")


if __name__ == "__main__":
    sys.exit(main())

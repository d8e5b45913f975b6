# ============================================================================
# memory_read.py  --  bias-memory figures of the memory deck
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from post.report import print_figures  # noqa: E402
from post.samples import bit_names, phasor, sample_windows  # noqa: E402
from post.waveform import BadData, read_table, window  # noqa: E402

PROBES = ["v(xdut.vbn)", "v(xdut.vcas)", "v(xdut.xcore.t1)", "v(xdut.xcore.tail_t1)",
          "v(xdut.xcore.t15)", "v(xdut.xcore.tail_t15)"]

# sample index of each reference and each step, counted from the first sample
REFERENCE = {"low": 1, "middle": 3, "full": 6}
STEPS = {"low_from_full": (7, "low"), "middle_from_zero": (10, "middle"), "full_from_zero": (13, "full")}
EXPECTED = [8, 8, 112, 128, 255, 255, 255, 8, 0, 0, 128, 0, 0, 255]


def figures(path):
    columns = read_table(path, ["time", "v(clk)", "v(outp)", "v(outn)", "v(vddd_src)", *PROBES, *bit_names()])
    time, supply = columns["time"], float(np.mean(columns["v(vddd_src)"]))
    samples = sample_windows(columns, supply)
    codes = [sample.code for sample in samples]
    if codes != EXPECTED:
        raise BadData(f"codes {codes} are not the sequence {EXPECTED}")

    differential = columns["v(outp)"] - columns["v(outn)"]
    amplitude = [abs(phasor(time, differential, sample)) for sample in samples]
    lsb = amplitude[REFERENCE["full"]] / 255

    def mean(name, index):
        return float(np.mean(columns[name][window(time, samples[index].start, samples[index].stop)]))

    found = {}
    for name, (index, reference) in STEPS.items():
        found[f"{name}_lsb"] = (amplitude[index] - amplitude[REFERENCE[reference]]) / lsb
    for index, sample in enumerate(samples):
        found[f"sample{index}_code{sample.code}_lsb"] = amplitude[index] / lsb - sample.code
    for line in ("vbn", "vcas"):
        name = f"v(xdut.{line})"
        found[f"{line}_settled_v"] = mean(name, REFERENCE["full"])
        found[f"{line}_residue_full_from_zero_mv"] = 1e3 * (mean(name, 13) - mean(name, REFERENCE["full"]))
        found[f"{line}_residue_middle_from_zero_mv"] = 1e3 * (mean(name, 10) - mean(name, 9))
        found[f"{line}_at_zero_v"] = mean(name, 12)
    for node in ("t1", "tail_t1", "t15", "tail_t15"):
        found[f"{node}_full_v"] = mean(f"v(xdut.xcore.{node})", REFERENCE["full"])
        found[f"{node}_zero_v"] = mean(f"v(xdut.xcore.{node})", 12)
    return found


def main():
    return print_figures("memory", figures, "memory.dat")


if __name__ == "__main__":
    sys.exit(main())

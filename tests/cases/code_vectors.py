# ============================================================================
# code_vectors.py  --  writes the benches' code sequences
# ============================================================================

from pathlib import Path

LO_PERIOD = 1 / 2.4e9
SAMPLE = 16 * LO_PERIOD
FIRST_EDGE = LO_PERIOD + 100e-12 + 31.25e-12 / 2

SEQUENCES = {
    "carrier": [255, 255, 255, 0, 0],
    # Code 8, read in its first sample, and the rising staircase. Then the memory of large steps: code 8
    # entered from the staircase's settled full code, full code from a settled 0, and code 128 from 255
    # and from a settled 0.
    # The model's reference: full code held as long as in the carrier bench.
    "model_reference": [255, 255, 255],
    "staircase": [8, 24, 41, 57, 74, 90, 107, 123, 140, 156, 173, 189, 206, 222, 239, 255, 8, 0, 0, 255, 128, 0, 0, 128],
}


# The operating point is taken with rst_n low. Reset is released and the first code set
# before the first clock edge, so that edge already registers a code of the sequence.
# d_source drops an event earlier than about 0.1 ns and then holds its outputs for the
# whole run, so the clock's first edge comes one LO cycle later.
RELEASE = 0.3e-9


def vector_file(name, codes):
    """d_source lines: reset low at the operating point, then each code half a sample before its edge."""
    lines = [f"* {name}.vec  --  written by code_vectors.py",
             "* time        rst_n  code7 .. code0",
             f"{0:<12.6g}  0s     " + " ".join(["0s"] * 8)]
    for index, code in enumerate(codes):
        moment = RELEASE if index == 0 else FIRST_EDGE + (index - 0.5) * SAMPLE
        bits = " ".join(f"{code >> position & 1}s" for position in range(7, -1, -1))
        lines.append(f"{f'{moment * 1e9:.6f}n':<12}  1s     {bits}")
    return "\n".join(lines) + "\n"


# Model bench: code 0, each cell alone, then codes in rising order. The bits come
# straight from d_source, so a segment need not be a whole sample. Codes 15, 127 and
# 240 are the check of the fit, and code 255 is left out of this run.
# The thermometer cells and the codes keep seven cycles each, and the cells their order.
# A thermometer cell that takes over from a neighbour of its own group of four, and a
# code at the slow corners, is still settling then, and the fit follows those readings
# closely.
MODEL_ORDER = ["b1", "b2", "b4", "b8"] + [f"t{index}" for index in range(1, 16)]
MODEL_CODES = [15, 32, 64, 96, 127, 160, 192, 224, 240, 248]
LEAK_CYCLES        = 3
BINARY_CYCLES      = 6
THERMOMETER_CYCLES = 7
CODE_CYCLES        = 7
BIT_LEAD = 100e-12 + 31.25e-12 / 2


def cell_bits(cells):
    """Bit levels in d_source order (therm[14] .. therm[0], bin[3] .. bin[0]) for a set of on cells."""
    order = [f"t{index}" for index in range(15, 0, -1)] + ["b8", "b4", "b2", "b1"]
    return " ".join("1s" if name in cells else "0s" for name in order)


def code_cells(code):
    return {f"t{index}" for index in range(1, code // 16 + 1)} | {f"b{weight}" for weight in (8, 4, 2, 1) if code & weight}


def segment_cycles(cells):
    if not cells:
        return LEAK_CYCLES
    if len(cells) > 1:
        return CODE_CYCLES
    return THERMOMETER_CYCLES if next(iter(cells)).startswith("t") else BINARY_CYCLES


def model_segments():
    """(start, on cells) of each segment; the first starts at the operating point."""
    patterns = [set()] + [{name} for name in MODEL_ORDER] + [code_cells(code) for code in MODEL_CODES]
    segments, edge = [], 0
    for cells in patterns:
        segments.append((edge * LO_PERIOD + BIT_LEAD if edge else 0.0, cells))
        edge += segment_cycles(cells)
    return segments


def model_vector_file():
    lines = ["* model_cells.vec  --  written by code_vectors.py",
             "* time        therm14 .. therm0  bin3 .. bin0"]
    for start, cells in model_segments():
        lines.append(f"{f'{start * 1e9:.6f}n':<12}  {cell_bits(cells)}")
    return "\n".join(lines) + "\n"


def model_stop_time():
    return sum(segment_cycles(cells) for _, cells in model_segments()) * LO_PERIOD


def stop_time(codes):
    """End of the transient: just past the edge that closes the last sample's window."""
    return FIRST_EDGE + len(codes) * SAMPLE + 0.1e-9


if __name__ == "__main__":
    folder = Path(__file__).parent
    for name, codes in SEQUENCES.items():
        (folder / f"{name}.vec").write_text(vector_file(name, codes))
        print(f"{name}: stop at {stop_time(codes) * 1e9:.4f} ns")
    (folder / "model_cells.vec").write_text(model_vector_file())
    print(f"model_cells: stop at {model_stop_time() * 1e9:.4f} ns")

# ============================================================================
# code_vectors.py  --  writes the benches' code sequences
# ============================================================================

from pathlib import Path

LO_PERIOD = 1 / 2.4e9
SAMPLE = 16 * LO_PERIOD
FIRST_EDGE = LO_PERIOD + 100e-12 + 31.25e-12 / 2

SEQUENCES = {
    "carrier": [255, 255, 255, 0, 0],
    # Two samples of code 8 and the rising staircase. Then the memory of large steps: code 128
    # entered from 255 and from a settled 0, full code entered from 0, and code 8 from full code.
    "staircase": [8, 8, 24, 41, 57, 74, 90, 107, 123, 140, 156, 173, 189, 206, 222, 239, 255, 128, 0, 0, 128, 0, 255, 8],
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


def stop_time(codes):
    """End of the transient: just past the edge that closes the last sample's window."""
    return FIRST_EDGE + len(codes) * SAMPLE + 0.1e-9


if __name__ == "__main__":
    folder = Path(__file__).parent
    for name, codes in SEQUENCES.items():
        (folder / f"{name}.vec").write_text(vector_file(name, codes))
        print(f"{name}: stop at {stop_time(codes) * 1e9:.4f} ns")

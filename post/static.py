# ============================================================================
# static.py  --  DNL and INL from the static bench
# ============================================================================

import sys

import numpy as np

from post.linearity import end_point, worst
from post.samples import bit_names, code_of, run_folder
from post.waveform import BadData, read_table


def figures(path):
    """The deck walks the codes in its own order and the bits say which code each point is."""
    columns = read_table(path, ["level", "v(vddd)", *bit_names()])
    codes = [code_of([columns[name][row] for name in bit_names()], columns["v(vddd)"][row], f"in row {row + 1}")
             for row in range(len(columns["level"]))]
    if sorted(codes) != list(range(256)):
        raise BadData(f"{path}: the points are not the codes 0 to 255, each once")
    dnl, inl = end_point(np.asarray(columns["level"])[np.argsort(codes)])
    return {"dnl_lsb": abs(worst(dnl)[0]), "inl_lsb": abs(worst(inl)[0])}


def main():
    try:
        found = figures(run_folder() / "static.dat")
    except BadData as error:
        print(f"static post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

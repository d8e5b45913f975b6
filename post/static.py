# ============================================================================
# static.py  --  DNL and INL from the static bench
# ============================================================================

import sys

import numpy as np

from post.linearity import end_point, worst
from post.report import print_figures
from post.samples import bit_names, code_of
from post.waveform import BadData, read_table


def curves(path):
    """DNL and INL of every code, in LSB.

    The deck walks the codes in its own order and the bits say which code each point is.

    The sweep runs in half steps, and a half step only starts the next point with the output held, so the
    levels are read at the whole steps alone.
    """
    columns = read_table(path, ["v-sweep", "level", "v(vddd)", *bit_names()])
    steps = 2 * np.asarray(columns["v-sweep"])
    if np.any(np.abs(steps - np.round(steps)) > 1e-6):
        raise BadData(f"{path}: a sweep value is not a whole or a half step")
    rows = np.flatnonzero(np.round(steps) % 2 == 0)
    codes = [code_of([columns[name][row] for name in bit_names()], columns["v(vddd)"][row], f"in row {row + 1}")
             for row in rows]
    if sorted(codes) != list(range(256)):
        raise BadData(f"{path}: the whole steps are not the codes 0 to 255, each once")
    return end_point(np.asarray(columns["level"])[rows][np.argsort(codes)])


def figures(path):
    dnl, inl = curves(path)
    return {"dnl_lsb": abs(worst(dnl)[0]), "inl_lsb": abs(worst(inl)[0])}


def main():
    return print_figures("static", figures, "static.dat")


if __name__ == "__main__":
    sys.exit(main())

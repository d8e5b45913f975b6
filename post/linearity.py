# ============================================================================
# linearity.py  --  end-point DNL and INL of a transfer curve
# ============================================================================

import numpy as np

from post.waveform import BadData


def end_point(levels, codes=256):
    """DNL and INL in LSB, against the line through the first and last level.

    The levels must rise with the code, so a swapped sign is refused rather than read as a good curve.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (codes,):
        raise BadData(f"expected {codes} levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise BadData("a level is not finite")
    lsb = (levels[-1] - levels[0]) / (codes - 1)
    if not lsb > 0:
        raise BadData("the full-code level is not above the code-0 level")
    ideal = levels[0] + lsb * np.arange(codes)
    return np.diff(levels) / lsb - 1.0, (levels - ideal) / lsb


def worst(values):
    """The value of largest magnitude, with its sign and index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BadData("no finite values to pick from")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index

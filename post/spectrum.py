# ============================================================================
# spectrum.py  --  fundamental phasor over whole LO cycles
# ============================================================================

import numpy as np

from post.waveform import BadData, rising_scale, window

POINTS_PER_CYCLE = 256


def fundamental(time, value, frequency, start, cycles):
    """Phasor A e^(j phi) of A cos(2 pi f t + phi) over whole cycles from start, with t counted from zero.

    The transient's steps are uneven, so the signal is interpolated onto an even grid first.
    """
    time = rising_scale(time)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise BadData("the signal does not match its time scale")
    if frequency <= 0 or int(cycles) != cycles or cycles < 1:
        raise BadData(f"frequency {frequency} and cycles {cycles} make no window")
    period = 1.0 / frequency
    window(time, start, start + cycles * period)

    count = int(cycles) * POINTS_PER_CYCLE
    grid = start + np.arange(count) * (period / POINTS_PER_CYCLE)
    sampled = np.interp(grid, time, value)
    return 2.0 / count * np.sum(sampled * np.exp(-2j * np.pi * frequency * grid))


def dbm(phasor, resistance):
    """Power of a sine of this phasor's amplitude in a resistance, in dBm."""
    if resistance <= 0:
        raise BadData(f"load resistance {resistance} is not positive")
    power = abs(phasor) ** 2 / (2.0 * resistance)
    if power <= 0:
        raise BadData("no fundamental")
    return 10.0 * np.log10(power / 1e-3)


def phase_difference_deg(phasor, reference):
    """Phase of phasor against reference, in degrees, wrapped to (-180, 180]."""
    if abs(phasor) == 0 or abs(reference) == 0:
        raise BadData("a phase of zero amplitude")
    return float(np.degrees(np.angle(phasor / reference)))

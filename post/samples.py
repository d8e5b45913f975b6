# ============================================================================
# samples.py  --  sample windows and their codes in a transient
# ============================================================================

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from post.spectrum import fundamental
from post.waveform import BadData, crossings, rising_scale

LO_HZ = 2.4e9
LO_PERIOD = 1.0 / LO_HZ
WINDOW_CYCLES = 8
THERMOMETER_BITS = 15
BINARY_BITS = 4

# The clock rises 100 ps after an LO edge, so a window that ends there holds whole LO cycles
# and ends before the new code reaches the switches.
CLOCK_LEAD = 100e-12


@dataclass
class Sample:
    code: int
    start: float
    stop: float


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BadData("SIGNOFF_DIR is not set")
    return Path(folder)


def bit_names():
    return [f"v(therm{index})" for index in range(THERMOMETER_BITS)] + [f"v(bin{index})" for index in range(BINARY_BITS)]


def code_of(bits, supply, where):
    """The code that the 19 bit levels (thermometer first, then binary, as bit_names) stand for."""
    levels = [value / supply for value in bits]
    if any(0.2 < level < 0.8 for level in levels):
        raise BadData(f"a code bit is between levels {where}")
    high = [level > 0.5 for level in levels]
    thermometer = high[:THERMOMETER_BITS]
    if thermometer != sorted(thermometer, reverse=True):
        raise BadData(f"the thermometer bits are not a thermometer code {where}")
    binary = sum(bit << index for index, bit in enumerate(high[THERMOMETER_BITS:]))
    return 16 * sum(thermometer) + binary


def code_at(columns, time, moment, supply):
    """The code that the decoder's buffered outputs hold at one moment."""
    index = int(np.searchsorted(time, moment))
    return code_of([columns[name][index] for name in bit_names()], supply, f"at {moment * 1e9:.3f} ns")


def sample_windows(columns, supply):
    """One window per sample: the last WINDOW_CYCLES LO cycles before the next clock edge."""
    time = rising_scale(columns["time"])
    edges = crossings(time, columns["v(clk)"], supply / 2, rising=True)
    if len(edges) < 2:
        raise BadData("fewer than two clock edges")
    found = []
    for edge in edges[1:]:
        stop = edge - CLOCK_LEAD
        start = stop - WINDOW_CYCLES * LO_PERIOD
        found.append(Sample(code_at(columns, time, (start + stop) / 2, supply), start, stop))
    return found


def phasor(time, signal, sample):
    """Fundamental of a signal over one sample's window."""
    return fundamental(time, signal, LO_HZ, sample.start, round((sample.stop - sample.start) / LO_PERIOD))

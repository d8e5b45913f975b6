# ============================================================================
# test_spectrum.py  --  fundamental phasor against known signals
# ============================================================================

import numpy as np
import pytest

from post.spectrum import dbm, fundamental, phase_difference_deg
from post.waveform import BadData

LO = 2.4e9


def uneven_time(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2e-12, 1.5e-12, int(stop / 0.5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def carrier(time, amplitude, degrees, offset=0.3, third=0.1):
    phase = np.radians(degrees)
    return (offset + amplitude * np.cos(2 * np.pi * LO * time + phase)
            + third * np.cos(3 * 2 * np.pi * LO * time - 1.0))


def test_amplitude_and_phase_on_uneven_steps():
    time = uneven_time(6e-9)
    found = fundamental(time, carrier(time, 0.4, 30.0), LO, 2e-9, 8)
    assert abs(found) == pytest.approx(0.4, rel=2e-3)
    assert np.degrees(np.angle(found)) == pytest.approx(30.0, abs=0.2)


def test_negative_phase_keeps_its_sign():
    time = uneven_time(6e-9)
    found = fundamental(time, carrier(time, 0.2, -50.0), LO, 1e-9, 8)
    assert np.degrees(np.angle(found)) == pytest.approx(-50.0, abs=0.2)


def test_square_wave_fundamental_is_four_over_pi():
    time = np.linspace(0, 5e-9, 200001)
    square = np.where(np.sin(2 * np.pi * LO * time) >= 0, 0.5, -0.5)
    assert abs(fundamental(time, square, LO, 1e-9, 8)) == pytest.approx(4 / np.pi * 0.5, rel=5e-3)


def test_window_start_does_not_move_the_phase():
    time = uneven_time(8e-9)
    signal = carrier(time, 0.3, 75.0)
    early = fundamental(time, signal, LO, 1e-9, 8)
    late = fundamental(time, signal, LO, 1e-9 + 5 / LO, 8)
    assert phase_difference_deg(late, early) == pytest.approx(0.0, abs=0.2)


def test_phase_difference_is_wrapped_and_signed():
    assert phase_difference_deg(np.exp(1j * np.radians(170)), np.exp(1j * np.radians(-170))) == pytest.approx(-20.0)
    assert phase_difference_deg(np.exp(1j * np.radians(-170)), np.exp(1j * np.radians(170))) == pytest.approx(20.0)


def test_dbm_of_one_milliwatt():
    assert dbm(np.sqrt(2 * 100 * 1e-3), 100.0) == pytest.approx(0.0, abs=1e-9)
    assert dbm(0.406, 100.0) == pytest.approx(-0.84, abs=0.01)


@pytest.mark.parametrize("start, cycles", [(-1e-9, 8), (5e-9, 8), (1e-9, 0), (1e-9, 2.5)])
def test_window_outside_the_data_or_broken_fails(start, cycles):
    time = uneven_time(6e-9)
    with pytest.raises(BadData):
        fundamental(time, carrier(time, 0.4, 0.0), LO, start, cycles)


def test_garbled_signal_fails():
    time = uneven_time(6e-9)
    signal = carrier(time, 0.4, 0.0)
    signal[100] = np.nan
    with pytest.raises(BadData):
        fundamental(time, signal, LO, 1e-9, 8)
    with pytest.raises(BadData):
        fundamental(time[::-1], carrier(time, 0.4, 0.0), LO, 1e-9, 8)
    with pytest.raises(BadData):
        dbm(0.0, 100.0)

# ============================================================================
# test_linearity.py  --  end-point DNL and INL against known curves
# ============================================================================

import numpy as np
import pytest

from post.linearity import end_point, worst
from post.waveform import BadData


def ideal(lsb=25e-6 * 50, offset=0.01):
    return offset + lsb * np.arange(256)


def test_ideal_curve_is_zero():
    dnl, inl = end_point(ideal())
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_one_wide_step_gives_its_dnl():
    levels = ideal()
    lsb = levels[1] - levels[0]
    levels[128:] += 0.3 * lsb
    levels += np.linspace(0, -0.3 * lsb, 256)
    dnl, inl = end_point(levels)
    assert worst(dnl)[0] == pytest.approx(0.3 - 0.3 / 255, abs=1e-6)
    assert worst(dnl)[1] == 127


def test_bow_gives_its_inl_in_lsb():
    codes = np.arange(256)
    levels = ideal() + 2.0 * (ideal()[1] - ideal()[0]) * (codes / 255) * (1 - codes / 255) * 4
    dnl, inl = end_point(levels)
    assert worst(inl)[0] == pytest.approx(2.0, abs=1e-3)


def test_scale_cancels():
    dnl, inl = end_point(3.7 * ideal())
    assert np.max(np.abs(inl)) < 1e-9


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.2, -0.45, 0.3]) == (-0.45, 1)
    assert worst([0.45, -0.2, -0.3]) == (0.45, 0)
    assert worst([-0.3, 0.45]) == (0.45, 1)


@pytest.mark.parametrize("levels", [
    ideal()[::-1],
    -ideal(),
    ideal()[:255],
    np.full(256, 0.5),
    np.where(np.arange(256) == 77, np.nan, ideal()),
])
def test_garbled_curve_fails(levels):
    with pytest.raises(BadData):
        end_point(levels)


def test_worst_of_nothing_fails():
    with pytest.raises(BadData):
        worst([])

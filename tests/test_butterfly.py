"""Butterfly extractor tests."""

import pathlib

import numpy as np
import pytest

from newel.butterfly import ButterflyError, lobe_squares, static_noise_margin
from newel.cell_margins import margins

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def load(name):
    table = np.genfromtxt(CASES / f"butterfly_{name}.csv", delimiter=",", names=True)
    return table["sweep"], table["q_of_x"], table["sweep"], table["x_of_q"]


def test_symmetric_square():
    # Knees at 0.375 and 0.625 V on a 1 V supply put the square's corners
    # on the flat parts, so each lobe holds a square of side 0.375 V
    low, high, smaller = lobe_squares(*load("symmetric_gain4"))
    assert low == pytest.approx(0.375, abs=1e-6)
    assert high == pytest.approx(0.375, abs=1e-6)
    assert smaller == pytest.approx(0.375, abs=1e-6)


# Gain 20 and trips of 0.3 V (curve 1) and 0.5 V (curve 2) give knees at
# 0.275, 0.325, 0.475 and 0.525 V. The low-X square stands on curve 2's knee
# (0, 0.525) and reaches curve 1's slope, s = (0.475 + 20 * 0.275) / 21.
# The high-X square stands on curve 1's flat top at 0.675 V and reaches
# curve 2's slope, s = (0.675 + 20 * 0.475) / 21.
SMALL_LOBE = (0.475 + 20 * 0.275) / 21
LARGE_LOBE = (0.675 + 20 * 0.475) / 21


def test_low_x_lobe_smaller():
    low, high, smaller = lobe_squares(*load("low_x_small"))
    assert low == pytest.approx(SMALL_LOBE, abs=1e-6)
    assert high == pytest.approx(LARGE_LOBE, abs=1e-6)
    assert smaller == pytest.approx(SMALL_LOBE, abs=1e-6)


def test_high_x_lobe_smaller():
    low, high, smaller = lobe_squares(*load("high_x_small"))
    assert low == pytest.approx(LARGE_LOBE, abs=1e-6)
    assert high == pytest.approx(SMALL_LOBE, abs=1e-6)
    assert smaller == pytest.approx(SMALL_LOBE, abs=1e-6)


def test_swapped_curves_swap_lobes():
    x_sweep, q_of_x, q_sweep, x_of_q = load("low_x_small")
    low, high, _ = lobe_squares(q_sweep, x_of_q, x_sweep, q_of_x)
    assert low == pytest.approx(LARGE_LOBE, abs=1e-6)
    assert high == pytest.approx(SMALL_LOBE, abs=1e-6)


def test_falling_sweep_and_supply_scale():
    x_sweep, q_of_x, q_sweep, x_of_q = load("low_x_small")
    supply = 1.62
    margin = static_noise_margin(supply * x_sweep[::-1], supply * q_of_x[::-1],
                                 supply * q_sweep, supply * x_of_q)
    assert margin == pytest.approx(supply * SMALL_LOBE, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("bump", "rises"),
    ("monostable", "cross 1 time"),
    ("not_finite", "not finite"),
    ("short", "at least"),
])
def test_refuses_garbled(name, message):
    with pytest.raises(ButterflyError, match=message):
        lobe_squares(*load(name))


def test_refuses_missing_curve():
    x_sweep, q_of_x, q_sweep, _ = load("symmetric_gain4")
    with pytest.raises(ButterflyError, match="missing"):
        lobe_squares(x_sweep, q_of_x, q_sweep, None)


def test_refuses_unequal_lengths():
    x_sweep, q_of_x, q_sweep, x_of_q = load("symmetric_gain4")
    with pytest.raises(ButterflyError, match="equal length"):
        lobe_squares(x_sweep, q_of_x[:-1], q_sweep, x_of_q)


# The run folders hold the gain-4 butterfly at 1.14 V for hold and the
# low-X-small butterfly at 1.62 V for read, so each SNM is a case above scaled
@pytest.mark.parametrize("name", ["one_worse", "zero_worse"])
def test_run_folder(name):
    figures = margins(CASES / f"cell_margins_{name}")
    assert figures["hold_snm_mv"] == pytest.approx(1140 * 0.375, abs=1e-3)
    assert figures["read_snm_mv"] == pytest.approx(1620 * SMALL_LOBE, abs=1e-3)
    # Lowest writing levels of 1.40 and 0.60 V at 1.62 V leave 220 mV either way round
    assert figures["write_margin_mv"] == pytest.approx(220.0, abs=1e-3)


def test_run_folder_without_write_search():
    with pytest.raises(ButterflyError, match="no such file"):
        margins(CASES / "cell_margins_no_levels")


def test_run_folder_with_short_row():
    with pytest.raises(ButterflyError, match="short"):
        margins(CASES / "cell_margins_garbled")


def test_run_folder_missing(tmp_path):
    with pytest.raises(ButterflyError, match="no such file"):
        margins(tmp_path)

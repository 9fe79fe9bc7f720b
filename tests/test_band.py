"""Tuning coverage"""

import pytest

from measure import MeasureError
from measure.band import covered_pct

G = 1e9


def test_full_cover_by_overlapping_codes():
    assert covered_pct([(2.38 * G, 2.42 * G), (2.41 * G, 2.45 * G), (2.44 * G, 2.50 * G)]) == pytest.approx(100)


def test_gap_is_found_in_either_order():
    gap = [(2.38 * G, 2.42 * G), (2.44 * G, 2.50 * G)]
    assert covered_pct(gap) == pytest.approx(75)
    assert covered_pct(gap[::-1]) == pytest.approx(75)
    assert covered_pct([(b, a) for a, b in gap]) == pytest.approx(75)


def test_nothing_covered():
    assert covered_pct([]) == 0
    assert covered_pct([(2.2 * G, 2.3 * G)]) == 0


def test_empty_band_fails():
    with pytest.raises(MeasureError):
        covered_pct([], band=(2.48 * G, 2.40 * G))

# ==============================================================================
# test_footprint.py                   drawn block against its spiral strip
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from footprint import footprint_error  # noqa: E402


def test_block_inside_the_strip_passes():
    assert footprint_error(44.2, 137.185) is None
    assert footprint_error(45.0, 145.0) is None


def test_width_over_the_strip_fails():
    assert footprint_error(45.2, 100.0) == "width 45.200 um over 45 um"


def test_height_over_the_strip_fails():
    assert footprint_error(44.0, 146.0) == "height 146.000 um over 145 um"


def test_swapped_width_and_height_fails():
    assert "width 137.185" in footprint_error(137.185, 44.2)


def test_both_over_are_both_named():
    assert footprint_error(90.0, 290.0) == "width 90.000 um over 45 um; height 290.000 um over 145 um"


@pytest.mark.parametrize("width, height", [(0.0, 100.0), (40.0, -1.0), (math.nan, 100.0),
                                           (40.0, math.inf), ("44.2", 137.0), (None, 137.0)])
def test_size_that_is_no_drawing_raises(width, height):
    with pytest.raises(ValueError):
        footprint_error(width, height)

# ----------------------------------------------------------------------------
# test_layout.py  capacitor centroids of the biquad layout script
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import nipaf_biquad as layout

SIZES = {"cap_unit": 20.0}
PITCH_X = 20.0 + layout.CAP_GAP_X
PITCH_Y = 20.0 + layout.CAP_GAP_Y
DUMMY = ("VSS", "VSS")


def grid_with(units):
    """3 x 3 grid of dummies with units placed at (row, column)."""
    grid = [[DUMMY] * 3 for _ in range(3)]
    for (row, column), kind in units.items():
        grid[row][column] = kind
    return grid


def test_centroid_known_offsets():
    grid = grid_with({(1, 2): ("AP", "VSS"), (0, 1): ("AN", "VSS"),
                      (2, 0): ("OUTP", "OUTN"), (2, 2): ("OUTP", "OUTN")})
    offsets = layout.centroids(grid, SIZES)
    assert offsets[("A", "AP", "VSS")] == pytest.approx((PITCH_X, 0.0))
    assert offsets[("A", "AN", "VSS")] == pytest.approx((0.0, -PITCH_Y))
    assert offsets[("A",)] == pytest.approx((PITCH_X / 2, -PITCH_Y / 2))
    assert offsets[("B", "OUTP", "OUTN")] == pytest.approx((0.0, PITCH_Y))
    assert ("B", "OUTN", "OUTP") not in offsets


def test_centroid_follows_the_unit_not_the_order():
    # the same units listed the other way round give mirrored offsets
    left = layout.centroids(grid_with({(1, 0): ("AP", "AN")}), SIZES)
    right = layout.centroids(grid_with({(1, 2): ("AP", "AN")}), SIZES)
    assert left[("A",)] == pytest.approx((-PITCH_X, 0.0))
    assert right[("A",)] == pytest.approx((PITCH_X, 0.0))


def test_centroid_unknown_net_fails():
    with pytest.raises(KeyError):
        layout.centroids(grid_with({(1, 1): ("XP", "VSS")}), SIZES)


@pytest.mark.parametrize("cell", list(layout.BIQUADS))
def test_pattern_places_every_unit_of_the_table(cell):
    sizes = layout.BIQUADS[cell]
    grid = layout.cap_pattern(sizes["cap_counts"], sizes["cap_columns"])
    kinds = [kind for row in grid for kind in row]
    for node, (halves, grounded) in sizes["cap_counts"].items():
        p, n = layout.CAP_NETS[node]
        assert kinds.count((p, n)) == kinds.count((n, p)) == halves
        assert kinds.count((p, "VSS")) == kinds.count((n, "VSS")) == grounded

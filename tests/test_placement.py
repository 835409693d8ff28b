from collections import Counter
from pathlib import Path

import pytest

from giebel import placement, write_cdac

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("side", placement.SIDES)
@pytest.mark.parametrize("bit", range(placement.BITS))
def test_bit_centroid_at_half_centre(side, bit):
    centre = placement.half_centre(side)
    assert placement.centroid(placement.positions(side, bit)) == pytest.approx(centre, abs=1e-12)


@pytest.mark.parametrize("side", placement.SIDES)
def test_unit_counts(side):
    counts = Counter(label for cells in placement.array_map() for cell_side, label in cells if cell_side == side)
    expected = {bit: 2 ** bit for bit in range(placement.BITS)}
    expected[placement.TERMINATION] = 1
    assert dict(counts) == expected
    assert sum(counts.values()) == 1024


def test_dummy_ring_complete():
    grid = placement.array_map()
    rows, columns = len(grid), len(grid[0])
    ring = [(r, c) for r in range(rows) for c in range(columns) if r in (0, rows - 1) or c in (0, columns - 1)]
    assert len(ring) == 2 * rows + 2 * columns - 4
    assert all(grid[r][c] == (None, placement.DUMMY) for r, c in ring)
    inside = [grid[r][c] for r in range(1, rows - 1) for c in range(1, columns - 1)]
    assert all(side is not None for side, _ in inside if _ != placement.DUMMY)


def test_halves_mirrored():
    grid = placement.array_map()
    rows = len(grid)
    for row in range(rows):
        for column, (side, label) in enumerate(grid[row]):
            other_side, other_label = grid[rows - 1 - row][column]
            assert label == other_label
            assert {side, other_side} in ({None}, {"p", "n"})


def test_netlist_units_and_bit_lines():
    lines = [line for line in write_cdac.netlist().splitlines() if line.startswith("x")]
    grid = placement.array_map()
    assert len(lines) == len(grid) * len(grid[0])
    for side in placement.SIDES:
        for label, count in placement.units_per_label().items():
            net = f" {write_cdac.bit_line(side, label)} "
            assert sum(net in line for line in lines) == count
    assert all("mm_ok=1" in line for line in lines)


def test_committed_netlist_is_current():
    assert (ROOT / "circuits" / "sar_cdac.spice").read_text() == write_cdac.netlist()

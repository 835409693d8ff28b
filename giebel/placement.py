"""Placement map of the differential capacitor DAC.

Each half-array holds one side's 1024 units on an odd grid, so that every
bit's units sit point-symmetrically about the half's centre. The P half lies
above the N half, mirrored about the line between them, and one ring of
dummies surrounds both. The netlist writer, the layout script and the model
all read their unit positions from here.
"""

BITS = 10
HALF_ROWS = 25
HALF_COLUMNS = 41
SIDES = ("p", "n")
TERMINATION = "t"
DUMMY = "d"


def units_per_label():
    counts = {bit: 2 ** bit for bit in range(BITS)}
    counts[TERMINATION] = 1
    return counts


def _pair_order():
    """Point-symmetric cell pairs of a half, nearest the centre first."""
    centre_row, centre_column = HALF_ROWS // 2, HALF_COLUMNS // 2
    pairs = []
    for row in range(HALF_ROWS):
        for column in range(HALF_COLUMNS):
            mirror = (2 * centre_row - row, 2 * centre_column - column)
            if (row, column) < mirror:
                distance = (row - centre_row) ** 2 + (column - centre_column) ** 2
                pairs.append((distance, row, column, mirror))
    pairs.sort()
    return [((row, column), mirror) for _, row, column, mirror in pairs]


def half_map():
    """Labels of one half: bit number, TERMINATION or DUMMY, by [row][column]."""
    grid = [[None] * HALF_COLUMNS for _ in range(HALF_ROWS)]
    grid[HALF_ROWS // 2][HALF_COLUMNS // 2] = 0

    pairs = _pair_order()

    # termination unit and one inner dummy share the pair nearest the centre
    (first, second) = pairs[0]
    grid[first[0]][first[1]] = TERMINATION
    grid[second[0]][second[1]] = DUMMY

    # bits 9 to 1 interleaved by pair index: bit 9 takes every second pair,
    # bit 8 every fourth, and so on, so every bit spans all radii
    for index, (first, second) in enumerate(pairs[1:], start=1):
        trailing_zeros = (index & -index).bit_length() - 1
        bit = BITS - 1 - trailing_zeros
        grid[first[0]][first[1]] = bit
        grid[second[0]][second[1]] = bit
    return grid


def array_map():
    """Whole array with its dummy ring: (side, label) by [row][column].

    Rows count from the top. The ring cells and the inner dummies have
    side None and label DUMMY.
    """
    half = half_map()
    rows, columns = 2 * HALF_ROWS + 2, HALF_COLUMNS + 2
    grid = [[(None, DUMMY)] * columns for _ in range(rows)]
    for row in range(HALF_ROWS):
        for column in range(HALF_COLUMNS):
            label = half[row][column]
            side = None if label == DUMMY else "p"
            grid[1 + row][1 + column] = (side, label)
            side = None if label == DUMMY else "n"
            grid[rows - 2 - row][1 + column] = (side, label)
    return grid


def positions(side, label):
    """(row, column) of every unit of one side's bit or termination."""
    return [
        (row, column)
        for row, cells in enumerate(array_map())
        for column, cell in enumerate(cells)
        if cell == (side, label)
    ]


def half_centre(side):
    """Centre of a half-array in the whole array's (row, column)."""
    column = 1 + HALF_COLUMNS // 2
    if side == "p":
        return (1 + HALF_ROWS // 2, column)
    return (2 * HALF_ROWS - HALF_ROWS // 2, column)


def centroid(cells):
    count = len(cells)
    return (sum(r for r, _ in cells) / count, sum(c for _, c in cells) / count)

# ---------------------------------------------------------------------------------------------------------------
# grid.py                               table indices and lookups
# ---------------------------------------------------------------------------------------------------------------

import bisect as sorted_search
from dataclasses import dataclass

# Input slews (ns, 20 % to 80 %) and loads (pF) of a drive-1 cell. Loads scale with the drive. The largest load is
# about thirty INV_1 inputs, and the largest slew about what INV_1 gives into it at ss.
SLEWS = (0.01, 0.03, 0.08, 0.2, 0.5, 1.2, 3.0)
LOADS = (0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15)


class GridError(Exception):
    pass


def indices(drive):
    if not drive > 0:
        raise GridError(f"drive {drive} is not positive")
    return SLEWS, tuple(round(load * drive, 7) for load in LOADS)


@dataclass(frozen=True)
class Table:
    index_1: tuple                   # input slew, ns
    index_2: tuple                   # output load, pF
    values:  tuple                   # rows by index_1, columns by index_2

    def __post_init__(self):
        for name in ("index_1", "index_2"):
            index = getattr(self, name)
            if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
                raise GridError(f"{name} {index} does not increase")
        if len(self.values) != len(self.index_1) or any(len(row) != len(self.index_2) for row in self.values):
            raise GridError(f"table of {len(self.values)} rows does not fit its indices")

    def lookup(self, slew, load):
        """Bilinear interpolation inside the table; a point outside either index is an error."""
        for index, value, name in ((self.index_1, slew, "slew"), (self.index_2, load, "load")):
            if not index[0] <= value <= index[-1]:
                raise GridError(f"{name} {value:g} lies outside the table's {index[0]:g} to {index[-1]:g}")
        return self.extended(slew, load)

    def extended(self, first, second):
        """Bilinear interpolation as a timer reads the table: a point beyond either end of an index takes the
        straight line through the last two entries of that index."""
        row, row_share = place(self.index_1, first)
        column, column_share = place(self.index_2, second)
        corners = [[self.values[row + i][column + j] for j in (0, 1)] for i in (0, 1)]
        low = corners[0][0] + (corners[0][1] - corners[0][0]) * column_share
        high = corners[1][0] + (corners[1][1] - corners[1][0]) * column_share
        return low + (high - low) * row_share


def place(index, value):
    """The interval of `index` that holds `value`, or the outermost one on its side, and the share of the way
    along it, which lies outside 0 to 1 beyond the ends."""
    position = min(max(sorted_search.bisect_right(index, value) - 1, 0), len(index) - 2)
    return position, (value - index[position]) / (index[position + 1] - index[position])


@dataclass(frozen=True)
class Curve:
    """A table over one index, as Liberty gives a pulse width against the clock's slew."""
    index_1: tuple
    values:  tuple

    def __post_init__(self):
        if len(self.index_1) < 2 or any(b <= a for a, b in zip(self.index_1, self.index_1[1:])):
            raise GridError(f"index_1 {self.index_1} does not increase")
        if len(self.values) != len(self.index_1):
            raise GridError(f"{len(self.values)} values do not fit an index of {len(self.index_1)}")

    def extended(self, value):
        """Linear interpolation, and beyond either end the straight line through the last two entries."""
        position, share = place(self.index_1, value)
        return self.values[position] + (self.values[position + 1] - self.values[position]) * share


def worst(tables):
    """Entry by entry, the greatest value of several tables on the same indices."""
    tables = list(tables)
    if not tables:
        raise GridError("no tables to compare")
    first = tables[0]
    for table in tables[1:]:
        if table.index_1 != first.index_1 or table.index_2 != first.index_2:
            raise GridError("tables on different indices")
    values = tuple(tuple(max(table.values[i][j] for table in tables) for j in range(len(first.index_2)))
                   for i in range(len(first.index_1)))
    return Table(first.index_1, first.index_2, values)

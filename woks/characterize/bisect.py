# ---------------------------------------------------------------------------------------------------------------
# bisect.py                             bracketed search for constraint points
# ---------------------------------------------------------------------------------------------------------------

import math
from dataclasses import dataclass


class BisectError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    value:   float           # the passing end of the last bracket
    failing: float           # its failing end
    steps:   int             # calls of the test, both ends included


class _Counter:
    def __init__(self, test, limit):
        self.test, self.limit, self.steps = test, limit, 0
        self.known = {}

    def __call__(self, point):
        if point in self.known:
            return self.known[point]
        if self.steps >= self.limit:
            raise BisectError(f"undecided after {self.limit} simulations")
        self.steps += 1
        outcome = self.test(point)
        if not isinstance(outcome, bool):
            raise BisectError(f"test returned {outcome!r} at {point}, not a pass or a fail")
        self.known[point] = outcome
        return outcome


def bisect(test, passing, failing, resolution, limit, guess=None, width=None, on_grid=False):
    """Find the boundary between a passing and a failing point of `test` to within `resolution`.

    `passing` must pass and `failing` must fail; both ends of every bracket are simulated before it is narrowed.
    With `guess` (a neighbouring point's result) the search starts from guess -/+ width and widens by doubling
    toward the outer ends until a bracket is shown. At most `limit` calls of the test are made.

    With `on_grid` every point tried is a whole multiple of `resolution`, so a test that changes once between
    two neighbouring grid points gives the same result from any start.
    """
    if resolution <= 0 or limit < 2:
        raise BisectError("resolution must be positive and the limit at least 2")
    if passing == failing:
        raise BisectError("the bracket has no width")
    if on_grid:
        given = {"passing end": passing, "failing end": failing, "guess": guess, "width": width}
        off = [name for name, value in given.items() if value is not None and value % resolution]
        if off:
            raise BisectError(f"{', '.join(off)} off the {resolution} grid")
    check = _Counter(test, limit)
    direction = 1.0 if failing > passing else -1.0

    def inside(point):
        return min(max(point, min(passing, failing)), max(passing, failing))

    # bracket
    if guess is None:
        good, bad = passing, failing
        if not check(good):
            raise BisectError(f"the passing end {good} fails")
        if check(bad):
            raise BisectError(f"the failing end {bad} passes")
    else:
        if not width or width <= 0:
            raise BisectError("a warm start needs a positive width")
        good, bad = inside(guess - direction * width), inside(guess + direction * width)
        step = width
        while not check(good):
            if good == passing:
                raise BisectError(f"the passing end {good} fails")
            bad = good
            step *= 2
            good = inside(good - direction * step)
        step = width
        while check(bad):
            if bad == failing:
                raise BisectError(f"the failing end {bad} passes")
            good = bad
            step *= 2
            bad = inside(bad + direction * step)

    # narrowing
    while abs(bad - good) > resolution:
        middle = (good + bad) / 2
        if on_grid:
            middle = good + math.copysign(math.floor(abs(bad - good) / 2 / resolution) * resolution, bad - good)
        if check(middle):
            good = middle
        else:
            bad = middle
    return Result(good, bad, check.steps)

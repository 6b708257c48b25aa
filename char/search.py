# ----------------------------------------------------------------------------
# search.py    bracketed secant search of a pass/fail boundary
# ----------------------------------------------------------------------------

import dataclasses
import math


class SearchError(RuntimeError):
    pass


@dataclasses.dataclass
class Boundary:
    value: float                 # passing end of the final bracket
    failing: float               # failing end of the final bracket
    runs: int
    points: list                 # (offset, margin) of every run, in order


def margin_of(run, offset, points):
    margin = run(offset)
    if margin is None or not isinstance(margin, (int, float)) or not math.isfinite(margin):
        raise SearchError(f"run at {offset:.6g} gave no margin ({margin!r})")
    points.append((offset, float(margin)))
    return float(margin)


def boundary(run, first, second, tolerance, limit):
    """Least passing offset between two offsets, one passing and one failing.

    run(offset) returns a margin that is positive where the cell passes and
    negative where it fails. A run that raises is not caught, and a run that
    returns no finite margin fails the search. The two ends may be given in
    either order. The bracket is narrowed by the secant through its ends,
    with the Illinois halving of a stale end, and never closer than a tenth
    of the bracket to either end, so that a run landing on the crossing
    itself still narrows the bracket quickly. A capture margin saturates at
    the rails, where the secant falls back to bisection. The search stops when the bracket
    is no wider than tolerance, and fails after limit runs, so an undecided
    boundary is never reported.
    """
    if tolerance <= 0:
        raise SearchError("tolerance must be positive")
    if first == second:
        raise SearchError("the two ends of the bracket are equal")
    points = []
    margins = {first: margin_of(run, first, points)}
    margins[second] = margin_of(run, second, points)
    if margins[first] > 0 and margins[second] > 0 or margins[first] <= 0 and margins[second] <= 0:
        raise SearchError(f"no sign change between {first:.6g} ({margins[first]:.4g}) and "
                          f"{second:.6g} ({margins[second]:.4g})")

    passing, failing = (first, second) if margins[first] > 0 else (second, first)
    pass_margin, fail_margin = margins[passing], margins[failing]
    stale = None
    while abs(passing - failing) > tolerance:
        if len(points) >= limit:
            raise SearchError(f"bracket {failing:.6g} to {passing:.6g} still wider than "
                              f"{tolerance:.3g} after {len(points)} runs")
        width = passing - failing
        share = -fail_margin / (pass_margin - fail_margin)
        offset = failing + min(max(share, 0.1), 0.9) * width
        margin = margin_of(run, offset, points)
        if margin > 0:
            passing, pass_margin = offset, margin
            if stale == "pass":
                fail_margin /= 2
            stale = "pass"
        else:
            failing, fail_margin = offset, margin
            if stale == "fail":
                pass_margin /= 2
            stale = "fail"
    return Boundary(passing, failing, len(points), points)

# ----------------------------------------------------------------------------
# bisect.py    bounded search for the edge between pass and fail
# ----------------------------------------------------------------------------

from scarpad import ScarpadError

STEPS = 12


def bisect(passes, low, high, tolerance, steps=STEPS, name="search"):
    """Least value in [low, high] that passes, to within tolerance.

    Values above the edge must pass and values below it fail.  The search
    is refused when high fails or low passes, and fails when the interval
    is still wider than tolerance after the given number of evaluations.
    """
    if not low < high:
        raise ScarpadError(f"{name}: empty interval {low:g} to {high:g}")
    if not passes(high):
        raise ScarpadError(f"{name}: fails at the top of the interval, {high:g}")
    if passes(low):
        raise ScarpadError(f"{name}: never fails inside the interval, passes at {low:g}")
    # a tolerance reached by halving is met despite rounding
    reach = tolerance * (1 + 1e-9)
    for _ in range(steps):
        if high - low <= reach:
            break
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    if high - low > reach:
        raise ScarpadError(f"{name}: still {high - low:g} wide after {steps} steps, more than {tolerance:g}")
    return high

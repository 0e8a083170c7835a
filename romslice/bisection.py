"""Bisection of the comparator switching point over the differential input."""


class BisectionError(ValueError):
    pass


def _agreed(decisions, value):
    if decisions is None or len(decisions) == 0:
        raise BisectionError(f"no decision at {value * 1e3:+.4f} mV")
    levels = set()
    for decision in decisions:
        if isinstance(decision, bool) or decision not in (0, 1):
            raise BisectionError(f"decision {decision!r} at {value * 1e3:+.4f} mV is not 0 or 1")
        levels.add(int(decision))
    if len(levels) > 1:
        raise BisectionError(f"decisions disagree at {value * 1e3:+.4f} mV: {list(decisions)}")
    return levels.pop()


def bisect_offset(decide, low=-0.040, high=0.040, steps=10):
    """Differential input where the comparator stops flagging.

    decide(v) returns the decisions of one comparison at input v, 1 where the
    comparator flagged (input below its threshold). Two calls first check that
    the comparator flags at `low` and not at `high`; then each of the `steps`
    calls halves the interval, so the result is the midpoint of an interval
    (high - low) / 2**steps wide.
    """
    if not low < high:
        raise BisectionError(f"low ({low}) must be below high ({high})")
    if steps < 1:
        raise BisectionError(f"at least one bisection step is needed, got {steps}")

    if _agreed(decide(low), low) != 1:
        raise BisectionError(f"comparator does not flag at the low end {low * 1e3:+.4f} mV")
    if _agreed(decide(high), high) != 0:
        raise BisectionError(f"comparator still flags at the high end {high * 1e3:+.4f} mV")

    for _ in range(steps):
        middle = 0.5 * (low + high)
        if _agreed(decide(middle), middle) == 1:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)

"""Trim search: a Fibonacci bracket over the codes, ending on a code whose two neighbours are read."""

import math
import numbers
from dataclasses import dataclass, field
from functools import lru_cache


class TrimError(Exception):
    pass


@dataclass
class TrimResult:
    code: int
    readings: dict = field(default_factory=dict)
    count: int = 0

    @property
    def reading(self):
        return self.readings[self.code]


@lru_cache(maxsize=None)
def _worst(left, right):
    """Readings still needed, in the worst case, for a bracket with these gaps."""
    if left <= 1 and right <= 1:
        return 0
    return min(1 + _outcome(left, right, offset) for offset in _offsets(left, right))


def _offsets(left, right):
    return [-offset for offset in range(1, left)] + list(range(1, right))


def _outcome(left, right, offset):
    """Worse of the two brackets left by a probe at this offset from the best code."""
    if offset > 0:
        return max(_worst(offset, right - offset), _worst(left, offset))
    offset = -offset
    return max(_worst(left - offset, offset), _worst(offset, right))


def _probe(low, best, high):
    left, right = best - low, high - best
    target = _worst(left, right) - 1
    candidates = [offset for offset in _offsets(left, right) if _outcome(left, right, offset) == target]

    # Several probes often share the least worst case. Take the one nearest
    # the golden-section point of its gap.
    def distance(offset):
        gap = right if offset > 0 else left
        return abs(abs(offset) - gap * 0.382)
    return best + min(candidates, key=lambda offset: (distance(offset), -abs(offset)))


# With VOUT held, a detuned pump draws current from the source-measure unit,
# so a finite negative power is a valid low reading. Only the chosen code must
# read positive.
def _valid(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and math.isfinite(value))


def search(read, start=7, codes=16, max_readings=8, confirm=None):
    """Search the codes for the largest power reading.

    read(code) gives a power reading. confirm(code), where given, gives a
    longer-settled reading of a code already read; the chosen code and its
    neighbours are confirmed, and while a confirmed neighbour reads higher the
    choice moves to it, reading its other neighbour within the same budget.
    """
    if not 0 <= start < codes:
        raise ValueError("start code %r lies outside 0..%d" % (start, codes - 1))
    needed = 1 + _worst(start + 1, codes - start)
    if needed > max_readings:
        raise ValueError("%d codes from code %d can need %d readings, more than %d"
                         % (codes, start, needed, max_readings))

    readings = {}
    count = 0

    def reading(code):
        nonlocal count
        if code in readings:
            return readings[code]
        if count >= max_readings:
            raise TrimError("reading budget of %d spent before code %d" % (max_readings, code))
        count += 1
        try:
            value = read(code)
        except Exception as error:
            raise TrimError("reading at code %d failed: %s" % (code, error)) from error
        if not _valid(value):
            raise TrimError("reading at code %d is %r, not a finite power" % (code, value))
        readings[code] = float(value)
        return readings[code]

    confirmed = set()

    def confirmation(code):
        try:
            value = confirm(code)
        except Exception as error:
            raise TrimError("confirming code %d failed: %s" % (code, error)) from error
        if not _valid(value):
            raise TrimError("confirmed reading at code %d is %r, not a finite power" % (code, value))
        readings[code] = float(value)
        confirmed.add(code)

    # The bracket (low, high) holds the best code so far, and the ends beyond 0
    # and the last code are never read. Each probe is placed where the worst
    # case of the readings still needed is least, which from code 7 of 16 is
    # at most 6 readings in all, whatever the response. On a unimodal response
    # the maximum never leaves the bracket. A tie keeps the earlier code.
    low, best, high = -1, start, codes
    reading(best)
    while high - low > 2:
        probe = _probe(low, best, high)
        better = reading(probe) > readings[best]
        if probe > best:
            low, best, high = (best, probe, high) if better else (low, best, probe)
        else:
            low, best, high = (low, probe, best) if better else (probe, best, high)

    # neighbour check
    for neighbour in (best - 1, best + 1):
        if 0 <= neighbour < codes and neighbour not in readings:
            raise TrimError("code %d chosen with neighbour %d unread" % (best, neighbour))

    # confirmed readings, climbing to a neighbour that reads higher
    while confirm is not None:
        around = [code for code in (best - 1, best, best + 1) if 0 <= code < codes]
        for code in around:
            if code not in readings:
                reading(code)
            if code not in confirmed:
                confirmation(code)
        higher = max(around, key=lambda code: (readings[code], code == best))
        if higher == best:
            break
        best = higher
    if not readings[best] > 0:
        raise TrimError("best code %d reads %.4g, no positive power at any code read"
                        % (best, readings[best]))
    return TrimResult(code=best, readings=dict(readings), count=count)

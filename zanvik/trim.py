"""Production trim search of the comparator offset."""
import math

CODES = 32
MIDDLE = 16


def search(offset_at):
    """The code of smallest offset magnitude, for an offset that moves monotonically with the code.

    offset_at(code) returns the input-referred offset in mV at that code. The sign change is
    found by bisection, then the two codes beside it are compared.
    """
    low, high = 0, CODES - 1
    offsets = {}

    def measure(code):
        if code not in offsets:
            value = offset_at(code)
            if value != value:
                raise ValueError(f"offset at code {code} is not a number")
            offsets[code] = value
        return offsets[code]

    start, end = measure(low), measure(high)
    if start == 0:
        return low, offsets
    if end == 0 or (start > 0) == (end > 0):
        best = low if abs(start) <= abs(end) else high
        return best, offsets
    while high - low > 1:
        middle = (low + high) // 2
        if (measure(middle) > 0) == (start > 0):
            low = middle
        else:
            high = middle
    best = low if abs(measure(low)) <= abs(measure(high)) else high
    return best, offsets


def search_by_line(measure):
    """The code of smallest offset magnitude, measuring two codes a run.

    measure(codes) returns {code: offset in mV} for a list of codes. The two end codes are
    measured first; while the sign change lies between two codes more than one apart, the pair
    of codes that the straight line between them predicts is measured next. A trim that is
    linear in the code, as a capacitor-ratio trim is, is bracketed after two runs.
    """
    offsets = {}

    def take(codes):
        wanted = [code for code in codes if code not in offsets]
        if wanted:
            found = measure(wanted)
            for code in wanted:
                value = found[code]
                if value != value:
                    raise ValueError(f"offset at code {code} is not a number")
                offsets[code] = value

    low, high = 0, CODES - 1
    take([low, high])
    if offsets[low] == 0 or offsets[high] == 0 or (offsets[low] > 0) == (offsets[high] > 0):
        best = low if abs(offsets[low]) <= abs(offsets[high]) else high
        return best, offsets
    for _ in range(CODES):
        if high - low == 1:
            break
        slope = (offsets[high] - offsets[low]) / (high - low)
        guess = low + math.floor(-offsets[low] / slope)
        guess = min(max(guess, low + 1), high - 1)
        pair = [guess, guess + 1] if guess + 1 < high else [guess - 1, guess]
        take(pair)
        for code in pair:
            if offsets[code] == 0:
                return code, offsets
            if (offsets[code] > 0) == (offsets[low] > 0):
                low = max(low, code)
            else:
                high = min(high, code)
        if low >= high:
            raise ValueError("the offset does not move monotonically with the code")
    else:
        raise RuntimeError("the line search did not bracket the sign change")
    best = low if abs(offsets[low]) <= abs(offsets[high]) else high
    return best, offsets


def bits(code):
    """TRIM[4:0] levels of a code, most significant first."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
    return [(code >> index) & 1 for index in range(4, -1, -1)]

"""Production trim search of the comparator offset."""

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


def bits(code):
    """TRIM[4:0] levels of a code, most significant first."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
    return [(code >> index) & 1 for index in range(4, -1, -1)]

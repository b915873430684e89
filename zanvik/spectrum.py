"""Dynamic and static figures of a record of codes: coherent FFT and code-density histogram."""
import math

import numpy as np

BITS = 10


def _record(codes, least=16):
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"a record of at least {least} codes is needed, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds values that are not numbers")
    return values


def tone(codes, cycles=None):
    """SNDR, SFDR and ENOB of a coherently sampled tone, with no window.

    cycles, where given, is the tone's number of periods in the record, and the largest bin
    must be that one. Every bin but DC and the tone's counts as noise and distortion.
    """
    values = _record(codes)
    count = values.size
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[0] = 0.0
    signal_bin = int(np.argmax(power))
    if cycles is not None and signal_bin != cycles:
        raise ValueError(f"the largest bin is {signal_bin}, not the tone's {cycles}")
    if math.gcd(signal_bin, count) != 1:
        raise ValueError(f"bin {signal_bin} of {count} points is not coherent with distinct codes")
    signal = power[signal_bin]
    rest = np.delete(power, [0, signal_bin])
    if signal <= 0 or rest.size == 0:
        raise ValueError("the record holds no tone")
    noise = rest.sum()
    spur = rest.max()
    sndr = 10 * math.log10(signal / noise) if noise > 0 else math.inf
    sfdr = 10 * math.log10(signal / spur) if spur > 0 else math.inf
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02, "signal_bin": signal_bin}


def worst_magnitude(values):
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    return max(values, key=abs)


def histogram_linearity(codes, bits=BITS):
    """DNL and INL (LSB) of every inner code from the code density of a ramp past both ends.

    The end codes also collect the inputs beyond the span, so they are left out, and both must
    be hit to show that the ramp covered the whole range. INL is the running sum of DNL, which
    is an endpoint fit because the inner codes' mean width is the LSB.
    """
    values = _record(codes)
    if np.any(values != np.round(values)) or values.min() < 0 or values.max() >= 2 ** bits:
        raise ValueError(f"codes must be whole numbers from 0 to {2 ** bits - 1}")
    counts = np.bincount(values.astype(int), minlength=2 ** bits)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the ramp did not reach both end codes")
    inner = counts[1:-1].astype(float)
    mean = inner.mean()
    if mean < 1:
        raise ValueError("fewer records than codes")
    dnl = inner / mean - 1
    inl = np.cumsum(dnl)
    return {"dnl": dnl, "inl": inl, "dnl_lsb": worst_magnitude(dnl), "inl_lsb": worst_magnitude(inl),
            "hits_per_code": mean, "missing_codes": int(np.count_nonzero(inner == 0))}

"""Codes of a run of conversions, read as a user of the macro reads them."""
import numpy as np

from .waves import code_at, crossings, read_wrdata

BITS = [f"d{index}" for index in range(9, -1, -1)]
SIGNALS = ["clks", "done"] + BITS


class Record:
    """One transient of the macro: CLKS, DONE and D[9:0], as the bench's wrdata wrote them."""

    def __init__(self, path, vdd, extra=()):
        self.waves = read_wrdata(path, SIGNALS + list(extra))
        self.threshold = vdd / 2

    def sampling_edges(self):
        """CLKS falling edges, where tracking ends and a conversion starts."""
        return crossings(self.waves["clks"], self.threshold, rising=False)

    def conversions(self):
        """For every conversion whose period ends inside the record: (start, code, done_pulses).

        D is read at the next rising CLKS edge, where DONE falls, because D is held until the
        next conversion ends; a conversion that never finished leaves the old code, and its
        period shows no DONE pulse.
        """
        starts = self.sampling_edges()
        ends = crossings(self.waves["clks"], self.threshold, rising=True)
        done_rise = crossings(self.waves["done"], self.threshold, rising=True)
        result = []
        for start in starts:
            later = ends[ends > start]
            if later.size == 0:
                break
            end = later[0]
            pulses = int(np.count_nonzero((done_rise > start) & (done_rise < end)))
            bits = [self.waves[name] for name in BITS]
            result.append((float(start), code_at(bits, end, self.threshold), pulses))
        return result

"""Figures of the power-down bench: python3 -m zanvik.bench_pd [folder]."""
import sys
from pathlib import Path

from .conversions import Record
from .waves import code_at, crossings, run_folder_and_supply

VALID_LSB = 2
CONVERSIONS = 4


def recovery(codes, finished=None):
    """1-based index of the first finished code within VALID_LSB of the settled (last) code.

    finished[k] says whether conversion k raised DONE. A record whose last conversion never
    finished has no settled code, and its recovery is one past the record.
    """
    if len(codes) < 2:
        raise ValueError("recovery needs at least two conversions")
    finished = [True] * len(codes) if finished is None else list(finished)
    if len(finished) != len(codes):
        raise ValueError("each conversion needs its DONE count")
    if not finished[-1]:
        return len(codes) + 1
    settled = codes[-1]
    for index, (code, done) in enumerate(zip(codes, finished), 1):
        if done and abs(code - settled) <= VALID_LSB:
            return index
    raise AssertionError("the last code always matches itself")


def analyse(folder, vdd):
    record = Record(Path(folder) / "pd_wave.txt", vdd, extra=["pd"])
    level = vdd / 2
    falls = crossings(record.waves["pd"], level, rising=False)
    if falls.size != 2:
        raise ValueError(f"PD fell {falls.size} times, the bench drives it down twice")
    conversions = record.conversions()
    reads = crossings(record.waves["clks"], level, rising=True)
    bits = [record.waves[f"d{index}"] for index in range(9, -1, -1)]
    done_rises = crossings(record.waves["done"], level)
    cases = []
    for fall in falls:
        after = [(start, code, pulses) for start, code, pulses in conversions if start > fall - 0.2e-9]
        if len(after) < CONVERSIONS:
            raise ValueError(f"only {len(after)} conversions after PD fell at {fall * 1e9:.1f} ns")
        after = after[:CONVERSIONS]
        first_done = done_rises[done_rises > fall]
        limit = first_done[0] if first_done.size else reads[-1]
        stale = [read for read in reads if fall - 40e-9 < read < limit and code_at(bits, read, level) != 0]
        codes = [code for _, code, _ in after]
        finished = [pulses == 1 for _, _, pulses in after]
        cases.append({"fall_ns": fall * 1e9, "codes": codes, "finished": finished,
                      "first_valid": recovery(codes, finished), "stale_reads": len(stale)})
    return cases


def main(argv):
    folder, vdd = run_folder_and_supply(argv)
    cases = analyse(folder, vdd)
    for case in cases:
        print(f"PD fell at {case['fall_ns']:.2f} ns: codes {' '.join(map(str, case['codes']))}, "
              f"DONE in {sum(case['finished'])} of {len(case['codes'])}, "
              f"first valid {case['first_valid']}, nonzero reads before the first conversion {case['stale_reads']}")
    print(f"first_valid = {max(case['first_valid'] for case in cases)}")
    print(f"stale_reads = {sum(case['stale_reads'] for case in cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

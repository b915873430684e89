"""Figures of the timing bench: python3 -m zanvik.bench_timing [folder]."""
import sys
from pathlib import Path

import numpy as np

from .conversions import BITS, SIGNALS
from .waves import code_at, crossings, read_wrdata, value_at, run_folder_and_supply

GROUPS = ["a6", "b6", "a5", "b5", "a4", "b4", "a3", "b3", "a2", "b2", "a1", "b1"]
BOTTOMS = [f"{side}_{group}" for side in "pn" for group in GROUPS]
# the step that first moves each group away from vcm (step k follows decision k)
MOVED_AT = {"a6": 3, "b6": 3, "a5": 4, "b5": 4, "a4": 5, "b4": 5, "a3": 6, "b3": 6,
            "a2": 7, "b2": 7, "a1": 8, "b1": 9}
DECISIONS = 10
WARM_UP = 1


def still_at_vcm(bottom, decision):
    side, group = bottom.split("_")
    if side == "n" and group == "b1":
        return True
    return MOVED_AT[group] >= decision


def analyse(folder, vdd):
    names = SIGNALS + ["smp", "clkc", "rdy", "vdd", "vcm"] + BOTTOMS
    waves = read_wrdata(Path(folder) / "timing_wave.txt", names)
    level = vdd / 2
    starts = crossings(waves["clks"], level, rising=False)
    ends = crossings(waves["clks"], level, rising=True)
    clocks = crossings(waves["clkc"], level)
    readies = crossings(waves["rdy"], level)
    conversions = []
    for start in starts[WARM_UP:]:
        later = ends[ends > start]
        if later.size == 0:
            break
        end = later[0]
        clock = clocks[(clocks > start) & (clocks < end)]
        ready = readies[(readies > start) & (readies < end)]
        if ready.size < DECISIONS or clock.size < DECISIONS:
            raise ValueError(f"conversion at {start * 1e9:.1f} ns made {ready.size} decisions, {DECISIONS} expected")
        cycles = []
        for index in range(DECISIONS):
            vcm_now = value_at(waves["vcm"], clock[index])
            errors = [abs(value_at(waves[bottom], clock[index]) - vcm_now) for bottom in BOTTOMS
                      if still_at_vcm(bottom, index + 1)]
            cycles.append({
                "clock_ns": (clock[index] - start) * 1e9,
                "decision_ns": (ready[index] - clock[index]) * 1e9,
                "settle_ns": (clock[index + 1] - ready[index]) * 1e9 if index + 1 < DECISIONS else float("nan"),
                "vcm_error_mv": max(errors) * 1e3 if errors else 0.0,
            })
        inside = (waves["vdd"][0] >= start) & (waves["vdd"][0] <= end)
        supply = waves["vdd"][1][inside]
        conversions.append({
            "start_ns": start * 1e9,
            "code": code_at([waves[name] for name in BITS], end, level),
            "last_decision_ns": (ready[DECISIONS - 1] - start) * 1e9,
            "cycles": cycles,
            "vdd_swing_mv": float(np.ptp(supply)) * 1e3,
        })
    if not conversions:
        raise ValueError("no conversion after the warm-up")
    return conversions


def main(argv):
    folder, vdd = run_folder_and_supply(argv)
    conversions = analyse(folder, vdd)
    for conversion in conversions:
        print(f"conversion at {conversion['start_ns']:.1f} ns: code {conversion['code']}, "
              f"last decision {conversion['last_decision_ns']:.3f} ns, vdd swing {conversion['vdd_swing_mv']:.1f} mV")
        print("  decision  clock_ns  decision_ns  settle_ns  vcm_error_mv")
        for index, cycle in enumerate(conversion["cycles"], 1):
            print(f"  {index:8d}  {cycle['clock_ns']:8.3f}  {cycle['decision_ns']:11.3f}  "
                  f"{cycle['settle_ns']:9.3f}  {cycle['vcm_error_mv']:12.3f}")
    cycles = [cycle for conversion in conversions for cycle in conversion["cycles"]]
    decision = sum(cycle["decision_ns"] for cycle in cycles)
    settle = sum(cycle["settle_ns"] for cycle in cycles if cycle["settle_ns"] == cycle["settle_ns"])
    print(f"last_decision_ns = {max(c['last_decision_ns'] for c in conversions):.4f}")
    print(f"decision_max_ns = {max(cycle['decision_ns'] for cycle in cycles):.4f}")
    print(f"settle_share_pct = {100 * settle / (settle + decision):.2f}")
    print(f"vcm_error_max_mv = {max(cycle['vcm_error_mv'] for cycle in cycles):.4f}")
    print(f"vdd_swing_mv = {max(c['vdd_swing_mv'] for c in conversions):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

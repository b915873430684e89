"""Figures of the timing bench: python3 -m zanvik.bench_timing [folder]."""
import sys
from pathlib import Path

import numpy as np

from .conversions import BITS, SIGNALS
from .waves import code_at, crossings, read_wrdata, value_at, run_folder_and_supply

GROUPS = ["a6", "b6", "a5", "b5", "a4", "b4", "a3", "b3", "a2", "b2", "a1", "b1"]
BOTTOMS = [f"{side}_{group}" for side in "pn" for group in GROUPS]
BINARY = {"a8": 64, "a7": 32, "b8": 64, "b7": 32}
UNITS = {**BINARY, "a6": 16, "b6": 16, "a5": 8, "b5": 8, "a4": 4, "b4": 4, "a3": 2, "b3": 2,
         "a2": 1, "b2": 1, "a1": 1, "b1": 1}
# trim unit against the dac unit, 1.14 by 1.145 um and 2.7 um cap_cmim with their fringe
TRIM_UNIT = (1.14 * 1.145 * 1.5 + 2 * (1.14 + 1.145) * 0.04) / (2.7 ** 2 * 1.5 + 4 * 2.7 * 0.04)
PLATES = {f"{side}_trim{bit}": (2 ** bit) * TRIM_UNIT for side in "pn" for bit in range(4, -1, -1)}
WEIGHTS = {**{f"{side}_{group}": units for side in "pn" for group, units in UNITS.items()}, **PLATES}
DAC_ORDER = ["a8", "a7", "b8", "b7"] + GROUPS
WAVE_NAMES = (SIGNALS + ["smp", "clkc", "rdy", "q", "vdd", "vcm", "vref"]
              + [f"{side}_{group}" for side in "pn" for group in DAC_ORDER]
              + [f"{side}_trim{bit}" for side in "pn" for bit in range(4, -1, -1)]
              + ["ack", "long"])
RESIDUE_LIMIT_LSB = 0.5
TRIM_CODES = (16, 16, 16, 0, 31)
# the step that first moves each group away from vcm (step k follows decision k)
MOVED_AT = {"a6": 3, "b6": 3, "a5": 4, "b5": 4, "a4": 5, "b4": 5, "a3": 6, "b3": 6,
            "a2": 7, "b2": 7, "a1": 8, "b1": 9}
DECISIONS = 10
WARM_UP = 1
# the register selects the long delay after decisions 1 to 3
LONG_STEPS = 3


def still_at_vcm(bottom, decision):
    side, group = bottom.split("_")
    if side == "n" and group == "b1":
        return True
    return MOVED_AT[group] >= decision


def residue_lsb(waves, start, end, vref):
    """Change of the top-plate difference between two instants, in LSB of the converter.

    The top plates float, so each moves by the sum of C_g dV_g / C_side over its bottom plates;
    one LSB of the span 2 VREF C_T / C_side is then 2 / VREF times the change in dac units.
    """
    total = 0.0
    for name, weight in WEIGHTS.items():
        change = value_at(waves[name], end) - value_at(waves[name], start)
        total += weight * change * (1 if name.startswith("p_") else -1)
    return 2 * total / vref


def q_lead_ns(q_wave, clock, ready, level):
    """Time by which q has settled before rdy rises, from the clock that started the decision.

    A decision that leaves q as it was has q settled since before the clock.
    """
    changes = [edge for rising in (True, False) for edge in crossings(q_wave, level, rising)
               if clock <= edge <= ready]
    return (ready - max(changes) if changes else ready - clock) * 1e9


def handshake(ack_edges, ready, falls, clock, end):
    """rdy to ack, ack to the next comparator clock and the delay's start, one entry a decision.

    ready and clock are the conversion's rdy and clkc rises, falls its rdy falls, and ack_edges
    every ack edge in either direction. Steps 1 to 9 must toggle ack once between rdy rising and
    the next clock, and the tenth decision not at all before the conversion ends. The settling
    delay runs from the later of rdy falling and ack toggling.
    """
    cycles = []
    for index in range(DECISIONS):
        later = falls[falls > ready[index]]
        if later.size == 0:
            raise ValueError(f"rdy never falls after the rise at {ready[index] * 1e9:.3f} ns")
        fall = later[0]
        stop = clock[index + 1] if index + 1 < DECISIONS else end
        toggles = ack_edges[(ack_edges > ready[index]) & (ack_edges < stop)]
        cycle = {"toggles": int(toggles.size), "rdy_to_ack_ns": float("nan"),
                 "ack_to_clock_ns": float("nan"), "started_by": "none", "delay_ns": float("nan")}
        if index + 1 < DECISIONS and toggles.size == 1:
            toggle = toggles[0]
            start = max(toggle, fall)
            cycle.update(rdy_to_ack_ns=(toggle - ready[index]) * 1e9,
                         ack_to_clock_ns=(stop - toggle) * 1e9,
                         started_by="ack" if toggle >= fall else "rdy",
                         delay_ns=(stop - start) * 1e9)
        cycles.append(cycle)
    return cycles


def handshake_misses(cycles):
    """Decisions whose ack toggled other than once at steps 1 to 9 and never at the tenth."""
    return sum(cycle["toggles"] != (1 if index + 1 < DECISIONS else 0) for index, cycle in enumerate(cycles))


def analyse(folder, vdd):
    waves = read_wrdata(Path(folder) / "timing_wave.txt", WAVE_NAMES)
    level = vdd / 2
    starts = crossings(waves["clks"], level, rising=False)
    ends = crossings(waves["clks"], level, rising=True)
    clocks = crossings(waves["clkc"], level)
    readies = crossings(waves["rdy"], level)
    falls = crossings(waves["rdy"], level, rising=False)
    ack_edges = np.sort(np.concatenate([crossings(waves["ack"], level), crossings(waves["ack"], level, rising=False)]))
    done_rises = crossings(waves["done"], level)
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
        cycles = handshake(ack_edges, ready, falls, clock, end)
        for index in range(DECISIONS):
            vcm_now = value_at(waves["vcm"], clock[index])
            errors = [abs(value_at(waves[bottom], clock[index]) - vcm_now) for bottom in BOTTOMS
                      if still_at_vcm(bottom, index + 1)]
            cycles[index].update({
                "clock_ns": (clock[index] - start) * 1e9,
                "long": value_at(waves["long"], clock[index]) > level,
                "decision_ns": (ready[index] - clock[index]) * 1e9,
                "settle_ns": (clock[index + 1] - ready[index]) * 1e9 if index + 1 < DECISIONS else float("nan"),
                "vcm_error_mv": max(errors) * 1e3 if errors else 0.0,
                "q_lead_ns": q_lead_ns(waves["q"], clock[index], ready[index], level),
                "residue_lsb": residue_lsb(waves, clock[index], ready[index], value_at(waves["vref"], clock[index])),
            })
        done = done_rises[(done_rises > ready[DECISIONS - 1]) & (done_rises < end)]
        if done.size != 1:
            raise ValueError(f"conversion at {start * 1e9:.1f} ns raised DONE {done.size} times")
        inside = (waves["vdd"][0] >= start) & (waves["vdd"][0] <= end)
        supply = waves["vdd"][1][inside]
        conversions.append({
            "start_ns": start * 1e9,
            "code": code_at([waves[name] for name in BITS], end, level),
            "last_decision_ns": (ready[DECISIONS - 1] - start) * 1e9,
            "done_ns": (done[0] - start) * 1e9,
            "cycles": cycles,
            "vdd_swing_mv": float(np.ptp(supply)) * 1e3,
        })
    if len(conversions) != len(TRIM_CODES):
        raise ValueError(f"{len(conversions)} conversions after the warm-up, {len(TRIM_CODES)} expected")
    for conversion, code in zip(conversions, TRIM_CODES):
        conversion["trim_code"] = code
    return conversions


def timed(cycles, name):
    """The figure of every cycle whose step toggled ack once; none at all is an error."""
    values = [cycle[name] for cycle in cycles if cycle["toggles"] == 1]
    if not values:
        raise ValueError(f"no cycle toggled ack, so {name} has no value")
    return values


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    return max(values, key=abs)


def main(argv):
    folder, vdd = run_folder_and_supply(argv)
    conversions = analyse(folder, vdd)
    for conversion in conversions:
        print(f"conversion at {conversion['start_ns']:.1f} ns, trim code {conversion['trim_code']}: code {conversion['code']}, "
              f"last decision {conversion['last_decision_ns']:.3f} ns, DONE {conversion['done_ns']:.3f} ns, "
              f"vdd swing {conversion['vdd_swing_mv']:.1f} mV")
        print("  decision  clock_ns  decision_ns  settle_ns  rdy_to_ack_ns  ack_to_clock_ns  started_by  delay  "
              "vcm_error_mv  residue_lsb")
        for index, cycle in enumerate(conversion["cycles"], 1):
            print(f"  {index:8d}  {cycle['clock_ns']:8.3f}  {cycle['decision_ns']:11.3f}  "
                  f"{cycle['settle_ns']:9.3f}  {cycle['rdy_to_ack_ns']:13.3f}  {cycle['ack_to_clock_ns']:15.3f}  "
                  f"{cycle['started_by']:>10}  {'long' if cycle['long'] else 'short':>5}  "
                  f"{cycle['vcm_error_mv']:12.3f}  {cycle['residue_lsb']:11.3f}")
    cycles = [cycle for conversion in conversions for cycle in conversion["cycles"]]
    decision = sum(cycle["decision_ns"] for cycle in cycles)
    settle = sum(cycle["settle_ns"] for cycle in cycles if cycle["settle_ns"] == cycle["settle_ns"])
    print(f"last_decision_ns = {max(c['last_decision_ns'] for c in conversions):.4f}")
    print(f"done_max_ns = {max(c['done_ns'] for c in conversions):.4f}")
    print(f"handshake_misses = {sum(handshake_misses(c['cycles']) for c in conversions)}")
    long_misses = sum(cycle["long"] != (index < LONG_STEPS) for c in conversions
                      for index, cycle in enumerate(c["cycles"][:DECISIONS - 1]))
    print(f"long_misses = {long_misses}")
    stepped = [cycle for c in conversions for cycle in c["cycles"][:DECISIONS - 1]]
    print(f"rdy_to_ack_max_ns = {max(timed(stepped, 'rdy_to_ack_ns')):.4f}")
    print(f"ack_to_clock_min_ns = {min(timed(stepped, 'ack_to_clock_ns')):.4f}")
    print(f"decision_max_ns = {max(cycle['decision_ns'] for cycle in cycles):.4f}")
    print(f"settle_share_pct = {100 * settle / (settle + decision):.2f}")
    print(f"vcm_error_max_mv = {max(cycle['vcm_error_mv'] for cycle in cycles):.4f}")
    print(f"vdd_swing_mv = {max(c['vdd_swing_mv'] for c in conversions):.3f}")
    print(f"residue_max_lsb = {worst_magnitude(cycle['residue_lsb'] for cycle in cycles):.4f}")
    for code in sorted(set(TRIM_CODES)):
        first = [c["cycles"][0]["residue_lsb"] for c in conversions if c["trim_code"] == code]
        print(f"injection_residue_code{code}_lsb = {worst_magnitude(first):.4f}")
    long_delays = [cycle["settle_ns"] for conversion in conversions for cycle in conversion["cycles"][:LONG_STEPS]]
    short_delays = [cycle["settle_ns"] for conversion in conversions
                    for cycle in conversion["cycles"][LONG_STEPS:DECISIONS - 1]]
    print(f"settle_long_min_ns = {min(long_delays):.4f}")
    print(f"q_lead_min_ns = {min(cycle['q_lead_ns'] for cycle in cycles):.4f}")
    print(f"settle_short_min_ns = {min(short_delays):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The converter with the register's delays raised by half at every Liberty view: the timing
bench's conversions against their settled codes, and their top-plate residue.
python3 -m zanvik.bench_raised"""
import os
import re
import sys

from . import bench_dc, bench_settled, bench_timing, spice

RAISE = 1.5
VALID_LSB = 2
# clock-to-output and clear delays of each view; setup and hold figures are left alone
DELAY = re.compile(r"\b(sar_(?:tck|tclr|tmin)[a-z_]*_(?:slow|typ|fast))=([0-9.]+(?:[eE][-+]?[0-9]+)?)n\b")
# the timing bench's inputs in LSB and their trim codes
LSB_V = 2 / 1024
TIMING_INPUTS = ((0.25, 16), (170.25, 16), (-170.75, 16), (0.0, 0), (0.0, 31))


def raised_delays(text, factor=RAISE):
    """The register's delays include with every delay of every view multiplied by factor."""
    count = 0

    def scale(match):
        nonlocal count
        count += 1
        return f"{match[1]}={float(match[2]) * factor:.4f}n"

    raised = DELAY.sub(scale, text)
    views = {view for view in ("slow", "typ", "fast") if re.search(rf"\bsar_tck_dac_{view}=", text)}
    if count == 0 or views != {"slow", "typ", "fast"}:
        raise spice.SimulationError("the delays include has no register delays at all three views")
    return f"* the register's delays raised {factor} times (zanvik/bench_raised.py)\n" + raised


def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise spice.SimulationError(f"{what} no longer has the line {old!r}")
    return text.replace(old, new)


def raised_timing_deck(folder, header, netlist):
    """The timing deck with a register whose delays are raised, written into folder."""
    delays = (spice.ROOT / "build" / "rtl" / "sar_delays.inc").read_text()
    (folder / "sar_delays_raised.inc").write_text(raised_delays(delays))
    register = (spice.ROOT / "circuits" / "sar_logic.spice").read_text()
    register = replace_once(register, ".include build/rtl/sar_delays.inc",
                            f'.include "{folder}/sar_delays_raised.inc"', "the register")
    register = replace_once(register, ".include build/rtl/sar_logic_cosim.inc",
                            f'.include "{spice.ROOT}/build/rtl/sar_logic_cosim.inc"', "the register")
    (folder / "sar_logic_raised.spice").write_text(register)
    harness = (spice.ROOT / "benches" / "harness.inc").read_text()
    harness = replace_once(harness, ".include circuits/sar_logic.spice",
                           f'.include "{folder}/sar_logic_raised.spice"', "the harness")
    harness = replace_once(harness, ".include circuits/zanvik.spice",
                           f'.include "{spice.ROOT}/circuits/zanvik.spice"', "the harness")
    deck = (spice.ROOT / "benches" / "timing.sp").read_text()
    title, body = deck.split("\n", 1)
    body = replace_once(body, ".include benches/harness.inc", harness, "the timing deck")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body])


def settled_codes(folder, header, netlist):
    """Codes of the timing bench's inputs from the copy with three times longer settling delays."""
    top = bench_settled.settled_top(folder)
    codes = []
    for trim in sorted({trim for _, trim in TIMING_INPUTS}):
        inputs = [lsb * LSB_V for lsb, code in TIMING_INPUTS if code == trim]
        codes += list(zip([(lsb, trim) for lsb, code in TIMING_INPUTS if code == trim],
                          bench_dc.convert(folder, header, netlist, trim, inputs, f"settled{trim}",
                                           period_ns=bench_settled.SETTLED_PERIOD_NS, top=top)))
    found = dict(codes)
    return [found[pair] for pair in TIMING_INPUTS]


def main():
    header, netlist, folder = spice.bench_environment()
    spice.run(folder, "raised_timing", raised_timing_deck(folder, header, netlist))
    conversions = bench_timing.analyse(folder, float(os.environ["SIGNOFF_VDD"]))
    codes = [conversion["code"] for conversion in conversions]
    settled = settled_codes(folder, header, netlist)
    for (lsb, trim), code, reference in zip(TIMING_INPUTS, codes, settled):
        print(f"input {lsb:+.2f} LSB, trim {trim}: code {code}, settled {reference}, difference {code - reference:+d}")
    cycles = [cycle for conversion in conversions for cycle in conversion["cycles"]]
    worst = bench_settled.worst_difference(codes, settled)
    residue = bench_timing.worst_magnitude(cycle["residue_lsb"] for cycle in cycles)
    print(f"raised_last_decision_ns = {max(c['last_decision_ns'] for c in conversions):.4f}")
    print(f"raised_difference_lsb = {worst}")
    print(f"raised_within_{VALID_LSB}_lsb = {int(worst <= VALID_LSB)}")
    print(f"raised_residue_max_lsb = {residue:.4f}")
    print(f"raised_residue_within = {int(abs(residue) < bench_timing.RESIDUE_LIMIT_LSB)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

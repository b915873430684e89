"""Settled codes: the dc bench's inputs and inputs beside the edges decided after steps 1 to 4,
converted by the product and by a copy whose settling delays are about three times longer.
python3 -m zanvik.bench_settled"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from . import bench_dc, comparator, spice

SETTLED_PERIOD_NS = 80.0
# ramp capacitor of the settling delays, six times the area; the fixed part of the loop stays
RAMP = "xrampc ramp vss cap_cmim w=5u l=5u"
SETTLED_RAMP = "xrampc ramp vss cap_cmim w=12.25u l=12.25u"
# six times the precharge too, so that the larger ramp still reaches vdd while rdy is high
PRECHARGE = "xprecharge ramp run vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u"
SETTLED_PRECHARGE = "xprecharge ramp run vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u"
# edges decided after steps 1, 2, 3 and 4
STEP_EDGES = (256, 768, 384, 640, 192, 96)
EDGE_DISTANCE_LSB = 1.5
VALID_LSB = 2
CHUNK = 7


def settled_top(folder):
    """clockgen with the long ramp, and a top level that uses it, written into folder."""
    clockgen = (spice.ROOT / "circuits" / "clockgen.spice").read_text()
    top = (spice.ROOT / "circuits" / "zanvik.spice").read_text()
    if clockgen.count(RAMP) != 1 or clockgen.count(PRECHARGE) != 1 or top.count(" clockgen\n") != 1:
        raise spice.SimulationError("clockgen or the top level no longer has the lines the settled copy changes")
    clockgen = clockgen.replace(RAMP, SETTLED_RAMP).replace(PRECHARGE, SETTLED_PRECHARGE)
    clockgen = clockgen.replace(".subckt clockgen ", ".subckt clockgen_settled ")
    top = top.replace(" clockgen\n", " clockgen_settled\n")
    path = folder / "zanvik_settled.spice"
    path.write_text(clockgen + "\n" + top)
    return path


def edge_inputs(slope, intercept):
    return [(edge + side * EDGE_DISTANCE_LSB - intercept) / slope for edge in STEP_EDGES for side in (-1, 1)]


def convert_all(folder, header, netlist, code, inputs, tag, **options):
    """Codes of all inputs, CHUNK inputs a transient, the transients run side by side."""
    chunks = [inputs[start:start + CHUNK] for start in range(0, len(inputs), CHUNK)]
    with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
        runs = [pool.submit(bench_dc.convert, folder, header, netlist, code, chunk, f"{tag}{index}", **options)
                for index, chunk in enumerate(chunks)]
        return [code for run in runs for code in run.result()]


def worst_difference(codes, settled):
    if len(codes) != len(settled) or not codes:
        raise ValueError("each input needs a code from both converters")
    return max(abs(a - b) for a, b in zip(codes, settled))


def main():
    header, netlist, folder = spice.bench_environment()
    code, _ = comparator.search_code(folder, header, netlist)
    ends = bench_dc.convert(folder, header, netlist, code, [-bench_dc.ENDS_V, bench_dc.ENDS_V], "ends")
    slope = (ends[1] - ends[0]) / (2 * bench_dc.ENDS_V)
    intercept = (ends[1] + ends[0]) / 2
    inputs = sorted(list(bench_dc.SPREAD_V) + bench_dc.inputs_beside_edges(slope, intercept)
                    + edge_inputs(slope, intercept))
    top = settled_top(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        product = pool.submit(convert_all, folder, header, netlist, code, inputs, "product")
        settled = pool.submit(convert_all, folder, header, netlist, code, inputs, "settled",
                              period_ns=SETTLED_PERIOD_NS, top=top)
        product, settled = product.result(), settled.result()
    print(f"trim_code = {code}")
    for value, first, second in zip(inputs, product, settled):
        print(f"input {value:+.6f} V: code {first}, settled {second}, difference {first - second:+d}")
    worst = worst_difference(product, settled)
    print(f"settled_difference_lsb = {worst}")
    print(f"settled_within_{VALID_LSB}_lsb = {int(worst <= VALID_LSB)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The trim step of the comparator alone: offsets at all 32 codes in one run at the corner.
python3 -m zanvik.bench_trim_step"""
import sys

from . import comparator, spice, trim
from .bench_offset import largest_step


def main():
    header, netlist, folder = spice.bench_environment()
    offsets = comparator.offsets(range(trim.CODES), folder, header, netlist, tag="steps")
    print("offset at each code (mV): " + ", ".join(f"{code}: {value:.3f}" for code, value in sorted(offsets.items())))
    print(f"trim_step_mv = {largest_step(offsets):.4f}")
    print(f"trim_range_low_mv = {min(offsets.values()):.4f}")
    print(f"trim_range_high_mv = {max(offsets.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

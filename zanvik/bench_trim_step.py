"""The trim step of the comparator alone: offsets at all 32 codes in one run at the corner.
python3 -m zanvik.bench_trim_step"""
import sys

from . import comparator, spice, trim
from .bench_offset import print_trim


def main():
    header, netlist, folder = spice.bench_environment()
    offsets = comparator.offsets(range(trim.CODES), folder, header, netlist, tag="steps")
    print_trim(offsets)
    return 0


if __name__ == "__main__":
    sys.exit(main())

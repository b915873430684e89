"""The offset bench: the code found at 1.2 V and 27 C is held at the corner.
python3 -m zanvik.bench_offset [--planted MV]"""
import argparse
import sys

from . import comparator, spice, trim


def largest_step(offsets):
    """Largest magnitude of the offset change between adjacent codes, in mV."""
    codes = sorted(offsets)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError("adjacent codes are needed for the trim step")
    return max(abs(offsets[code + 1] - offsets[code]) for code in codes[:-1])


def print_trim(offsets):
    """The offset at every code, the largest step and the range, in mV."""
    print("offset at each code (mV): " + ", ".join(f"{c}: {v:.3f}" for c, v in sorted(offsets.items())))
    print(f"trim_step_mv = {largest_step(offsets):.4f}")
    print(f"trim_range_low_mv = {min(offsets.values()):.4f}")
    print(f"trim_range_high_mv = {max(offsets.values()):.4f}")


def held_code_offset(folder, header, netlist, planted):
    """Trim search at 1.2 V and 27 C, then the offset at the corner with that code held."""
    code, tried = comparator.search_code(folder, header, netlist, planted)
    held = comparator.offsets([code], folder, header, netlist, planted_mv=planted, tag=f"held_{planted:+g}")[code]
    return code, tried, held


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--planted", type=float, default=0.0,
                        help="recover an offset of this size planted at the input, in both polarities (mV)")
    planted = parser.parse_args(argv).planted
    header, netlist, folder = spice.bench_environment()

    if planted:
        for name, value in (("positive", abs(planted)), ("negative", -abs(planted))):
            code, tried, held = held_code_offset(folder, header, netlist, value)
            print(f"planted {value:+.2f} mV: code {code}, offset at the search {tried[code]:.4f} mV, held {held:.4f} mV")
            print(f"code_{name} = {code}")
            print(f"trimmed_mv_{name} = {held:.4f}")
        return 0

    code, tried = comparator.search_code(folder, header, netlist)
    at_corner = comparator.offsets(range(trim.CODES), folder, header, netlist, tag="corner")
    print_trim(at_corner)
    print(f"trim_code = {code}")
    print(f"search_offset_mv = {tried[code]:.4f}")
    print(f"untrimmed_mv = {at_corner[trim.MIDDLE]:.4f}")
    print(f"trimmed_mv = {at_corner[code]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

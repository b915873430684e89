"""Total power of the power bench: the deck's supply terms plus the register's OpenSTA power."""
import os
import re
import sys
from pathlib import Path

TERMS = ("vdd_uw", "vref_uw", "vcm_uw")


def read_figures(text, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise ValueError(f"{name} is missing from the log")
        found[name] = float(match[1])
    return found


def total_mw(log_text, register_text):
    terms = read_figures(log_text, TERMS)
    register = read_figures(register_text, ["sar_power_mw"])["sar_power_mw"]
    if register < 0:
        raise ValueError("the register's power is negative")
    # a source that sinks charge still dissipates it, so every term counts by its magnitude
    return sum(abs(value) for value in terms.values()) / 1000 + register, register


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])
    register_file = Path(argv[2] if len(argv) > 2 else "build/rtl/sar_power.txt")
    total, register = total_mw((folder / "run.log").read_text(), register_file.read_text())
    print(f"register_mw = {register:.5f}")
    print(f"total_mw = {total:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

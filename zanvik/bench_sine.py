"""Figures of the sine bench from its waveforms: python3 -m zanvik.bench_sine [folder]."""
import sys
from pathlib import Path

import numpy as np

from .conversions import Record
from .sinefit import fit_sine
from .waves import run_folder_and_supply

SAMPLE_RATE = 25e6
TONE = 7 * SAMPLE_RATE / 16
WARM_UP = 1
RECORD = 16


def figures(folder, vdd):
    conversions = Record(Path(folder) / "sine_wave.txt", vdd).conversions()
    if len(conversions) < WARM_UP + RECORD:
        raise ValueError(f"only {len(conversions)} conversions in the record, {WARM_UP + RECORD} expected")
    kept = conversions[WARM_UP:WARM_UP + RECORD]
    times = np.array([start for start, _, _ in kept])
    codes = np.array([code for _, code, _ in kept])
    missing = sum(1 for _, _, pulses in kept if pulses != 1)
    fitted, amplitude, offset, frequency = fit_sine(codes, times - times[0], TONE)
    error = codes - fitted
    return {
        "codes": codes, "fitted": fitted,
        "fit_error_lsb": float(np.max(np.abs(error))),
        "fit_amplitude_lsb": amplitude,
        "fit_offset_lsb": offset - 511.5,
        "missing_done": missing,
    }


def main(argv):
    folder, vdd = run_folder_and_supply(argv)
    result = figures(folder, vdd)
    print("codes: " + " ".join(str(code) for code in result["codes"]))
    print("fitted: " + " ".join(f"{value:.2f}" for value in result["fitted"]))
    for name in ("fit_error_lsb", "fit_amplitude_lsb", "fit_offset_lsb", "missing_done"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

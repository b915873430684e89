"""Waveforms that ngspice's wrdata writes, and the logic levels read from them."""
import os
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or not what the bench wrote."""


def read_wrdata(path, names):
    """Columns of a wrdata file as {name: (time, value)}; wrdata writes a time column before each vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: values that are not numbers")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}


def value_at(wave, instant):
    time, value = wave
    if instant < time[0] or instant > time[-1]:
        raise WaveError(f"instant {instant:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(instant, time, value))


def crossings(wave, level, rising=True):
    """Times at which the waveform crosses level in the given direction, interpolated."""
    time, value = wave
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = value[index], value[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def code_at(bits, instant, threshold):
    """Offset-binary code read from bit waveforms (most significant first) at one instant."""
    code = 0
    for wave in bits:
        code = 2 * code + int(value_at(wave, instant) > threshold)
    return code


def run_folder_and_supply(argv):
    """A post script's run folder (argument or SIGNOFF_DIR) and the corner's supply (SIGNOFF_VDD).

    The supply sets the logic threshold, so a missing one is an error rather than a default.
    """
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        raise WaveError("the run folder and SIGNOFF_VDD are needed: run this through signoff")
    return Path(folder), float(supply)

"""Four-parameter sine fit of converter codes (IEEE 1057)."""
import numpy as np


def fit_sine(samples, times, frequency, iterations=20):
    """Best-fit a*cos(wt) + b*sin(wt) + c with w refined; returns (fitted values, amplitude, offset, frequency)."""
    samples = np.asarray(samples, dtype=float)
    times = np.asarray(times, dtype=float)
    if samples.shape != times.shape or samples.size < 5:
        raise ValueError("a sine fit needs at least five samples with one time each")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times)])
    a, b, c = np.linalg.lstsq(basis, samples, rcond=None)[0]
    for _ in range(iterations):
        basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times),
                                 times * (-a * np.sin(omega * times) + b * np.cos(omega * times))])
        a, b, c, step = np.linalg.lstsq(basis, samples, rcond=None)[0]
        omega += step
        if abs(step) < 1e-12 * omega:
            break
    fitted = a * np.cos(omega * times) + b * np.sin(omega * times) + c
    return fitted, float(np.hypot(a, b)), float(c), float(omega / (2 * np.pi))


def worst_fit_error(codes, times, frequency):
    """Largest magnitude of code minus fitted sine, in LSB."""
    fitted = fit_sine(codes, times, frequency)[0]
    return float(np.max(np.abs(np.asarray(codes, dtype=float) - fitted)))

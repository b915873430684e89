import math

import numpy as np
import pytest

from zanvik import spectrum

POINTS = 4096
CYCLES = 2039


def quantized_sine(bits, cycles=CYCLES, points=POINTS, harmonic=0.0):
    phase = 2 * np.pi * cycles * np.arange(points) / points + 0.3
    signal = np.sin(phase) + harmonic * np.sin(3 * phase)
    half = 2 ** (bits - 1)
    return np.clip(np.floor(half + (half - 0.5) * signal / (1 + harmonic) + 0.5), 0, 2 ** bits - 1)


@pytest.mark.parametrize("bits", [8, 10, 12])
def test_ideal_quantized_sine_gives_six_db_a_bit(bits):
    figures = spectrum.tone(quantized_sine(bits), CYCLES)
    assert figures["sndr_db"] == pytest.approx(6.02 * bits + 1.76, abs=0.6)
    assert figures["enob"] == pytest.approx(bits, abs=0.1)
    assert figures["signal_bin"] == CYCLES


def test_known_harmonic_sets_the_sfdr():
    # third harmonic at -60 dBc, folded to another bin by the near-Nyquist tone
    phase = 2 * np.pi * CYCLES * np.arange(POINTS) / POINTS
    record = 500 * np.sin(phase) + 0.5 * np.sin(3 * phase)
    figures = spectrum.tone(record, CYCLES)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.01)


def test_noise_power_halves_for_each_three_db():
    generator = np.random.default_rng(7)
    phase = 2 * np.pi * CYCLES * np.arange(POINTS) / POINTS
    noise = generator.standard_normal(POINTS)
    quiet = spectrum.tone(np.sin(phase) + 0.001 * noise, CYCLES)["sndr_db"]
    loud = spectrum.tone(np.sin(phase) + 0.002 * noise, CYCLES)["sndr_db"]
    assert quiet - loud == pytest.approx(20 * math.log10(2), abs=0.01)
    assert quiet == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=0.3)


def test_tone_refuses_the_wrong_bin_and_garbled_records():
    with pytest.raises(ValueError):
        spectrum.tone(quantized_sine(10), CYCLES + 2)
    with pytest.raises(ValueError):
        spectrum.tone([])
    with pytest.raises(ValueError):
        spectrum.tone([1.0, float("nan")] * 100)
    with pytest.raises(ValueError):
        spectrum.tone(np.full(256, 512.0))
    with pytest.raises(ValueError):
        spectrum.tone(quantized_sine(10, cycles=2048))


def ramp_codes(widths, repeats=1):
    """Codes of a ramp past both ends, with each inner code hit widths[code] times."""
    codes = [0] * 20
    for code, width in enumerate(widths, 1):
        codes += [code] * width
    codes += [len(widths) + 1] * 20
    return np.array(codes * repeats)


def test_one_wide_code_gives_its_dnl_and_the_inl_step():
    widths = [10] * 1022
    widths[300] = 15
    widths[700] = 5
    result = spectrum.histogram_linearity(ramp_codes(widths))
    mean = 10.0
    assert result["dnl"][300] == pytest.approx(15 / mean - 1)
    assert result["dnl"][700] == pytest.approx(5 / mean - 1)
    assert result["dnl_lsb"] == pytest.approx(0.5)
    assert result["inl"][300] == pytest.approx(0.5)
    assert result["inl"][699] == pytest.approx(0.5)
    assert result["inl"][700] == pytest.approx(0.0, abs=1e-9)


def test_worst_dnl_keeps_its_sign_in_either_order():
    widths = [10] * 1022
    widths[100], widths[900] = 3, 16
    assert spectrum.histogram_linearity(ramp_codes(widths))["dnl_lsb"] == pytest.approx(-0.7, abs=1e-3)
    widths[100], widths[900] = 16, 3
    assert spectrum.histogram_linearity(ramp_codes(widths))["dnl_lsb"] == pytest.approx(-0.7, abs=1e-3)
    widths[100], widths[900] = 18, 5
    assert spectrum.histogram_linearity(ramp_codes(widths))["dnl_lsb"] == pytest.approx(0.8, abs=1e-3)
    assert spectrum.worst_magnitude([0.2, -0.3]) == -0.3
    assert spectrum.worst_magnitude([-0.3, 0.4]) == 0.4


def test_missing_code_reads_minus_one():
    widths = [10] * 1022
    widths[511] = 0
    result = spectrum.histogram_linearity(ramp_codes(widths))
    assert result["missing_codes"] == 1
    assert result["dnl"][511] == pytest.approx(-1.0, abs=0.01)


def test_histogram_refuses_a_short_ramp_and_garbled_codes():
    widths = [10] * 1022
    short = ramp_codes(widths)[20:]
    with pytest.raises(ValueError):
        spectrum.histogram_linearity(short)
    with pytest.raises(ValueError):
        spectrum.histogram_linearity(np.append(ramp_codes(widths), 1024))
    with pytest.raises(ValueError):
        spectrum.histogram_linearity(np.append(ramp_codes(widths), 3.5))
    with pytest.raises(ValueError):
        spectrum.histogram_linearity([])

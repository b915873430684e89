import numpy as np
import pytest

from zanvik import linearity, sinefit, trim, waves

RATE = 25e6
TONE = 7 * RATE / 16


def ideal_codes(count=16, amplitude=483.0, phase=0.3, offset=511.5):
    times = np.arange(count) / RATE
    value = offset + amplitude * np.sin(2 * np.pi * TONE * times + phase)
    return times, np.clip(np.floor(value + 0.5), 0, 1023)


def test_ideal_quantizer_fits_within_half_lsb():
    times, codes = ideal_codes()
    assert sinefit.worst_fit_error(codes, times, TONE) < 0.75


def test_one_bad_code_is_seen_at_its_size():
    times, codes = ideal_codes()
    codes[5] += 6
    error = sinefit.worst_fit_error(codes, times, TONE)
    assert 4.0 < error < 6.5


def test_fit_recovers_amplitude_and_frequency():
    times, codes = ideal_codes(amplitude=400.0)
    _, amplitude, offset, frequency = sinefit.fit_sine(codes, times, TONE * 1.001)
    assert amplitude == pytest.approx(400.0, abs=1.0)
    assert offset == pytest.approx(511.5, abs=0.5)
    assert frequency == pytest.approx(TONE, rel=1e-4)


def test_fit_refuses_short_or_ragged_records():
    with pytest.raises(ValueError):
        sinefit.fit_sine([1, 2, 3], [0, 1, 2], TONE)
    with pytest.raises(ValueError):
        sinefit.fit_sine(np.zeros(8), np.zeros(7), TONE)


def test_endpoint_fit_finds_a_bow_with_its_sign():
    inputs = np.linspace(-0.95, 0.95, 16)
    straight = 512 + inputs / linearity.LSB_VOLTS
    bowed = straight + 3.0 * (1 - (inputs / 0.95) ** 2)
    assert abs(linearity.worst_inl(inputs, np.round(straight))) < 1.0
    assert linearity.worst_inl(inputs, bowed) == pytest.approx(3.0, abs=0.3)
    assert linearity.worst_inl(inputs, 2 * straight - bowed) == pytest.approx(-3.0, abs=0.3)


def test_endpoint_fit_does_not_depend_on_input_order():
    inputs = np.array([0.9, -0.9, 0.1, -0.3, 0.5])
    codes = 512 + inputs / linearity.LSB_VOLTS
    codes[2] += 4
    forward = linearity.worst_inl(inputs, codes)
    backward = linearity.worst_inl(inputs[::-1], codes[::-1])
    assert forward == pytest.approx(backward) == pytest.approx(4, abs=0.01)


def test_gain_error_sign_and_size():
    inputs = np.linspace(-0.95, 0.95, 16)
    assert linearity.gain_error_pct(inputs, 512 + 0.97 * inputs / linearity.LSB_VOLTS) == pytest.approx(-3.0, abs=0.01)
    assert linearity.gain_error_pct(inputs, 512 + 1.02 * inputs / linearity.LSB_VOLTS) == pytest.approx(2.0, abs=0.01)


def test_endpoint_fit_refuses_equal_end_points():
    with pytest.raises(ValueError):
        linearity.endpoint_fit([0.1, 0.1, 0.1], [1, 2, 3])


@pytest.mark.parametrize("planted, step, expected", [(8.0, 1.2, 9), (-8.0, 1.2, 23), (0.3, 1.0, 16), (-2.6, -1.3, 14)])
def test_trim_search_recovers_a_planted_offset(planted, step, expected):
    code, tried = trim.search(lambda code: planted + step * (code - trim.MIDDLE))
    assert code == expected
    assert len(tried) <= 8


def test_trim_search_out_of_range_takes_the_nearer_end():
    assert trim.search(lambda code: 40.0 + 1.0 * code)[0] == 0
    assert trim.search(lambda code: -40.0 + 1.0 * code)[0] == 31
    assert trim.search(lambda code: 40.0 - 1.0 * code)[0] == 31
    assert trim.search(lambda code: -40.0 - 1.0 * code)[0] == 0


def test_trim_search_refuses_a_failed_measurement():
    with pytest.raises(ValueError):
        trim.search(lambda code: float("nan"))


def test_trim_bits():
    assert trim.bits(16) == [1, 0, 0, 0, 0]
    assert trim.bits(5) == [0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        trim.bits(32)


def write_wave(path, columns):
    time = np.linspace(0, 1e-9, 11)
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table)


def test_waves_read_codes_and_edges(tmp_path):
    ramp = np.linspace(0, 1.2, 11)
    write_wave(tmp_path / "w.txt", [ramp, 1.2 - ramp])
    read = waves.read_wrdata(tmp_path / "w.txt", ["up", "down"])
    assert waves.crossings(read["up"], 0.6)[0] == pytest.approx(0.5e-9)
    assert waves.crossings(read["down"], 0.6, rising=False)[0] == pytest.approx(0.5e-9)
    assert waves.crossings(read["up"], 0.6, rising=False).size == 0
    assert waves.code_at([read["up"], read["down"]], 0.9e-9, 0.6) == 2
    assert waves.code_at([read["down"], read["up"]], 0.9e-9, 0.6) == 1


def test_waves_refuse_missing_or_garbled_files(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "absent.txt", ["a"])
    (tmp_path / "bad.txt").write_text("0 1\n1e-9 nonsense\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "bad.txt", ["a"])
    write_wave(tmp_path / "short.txt", [np.zeros(11)])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "short.txt", ["a", "b"])


def test_largest_step_sees_either_direction():
    from zanvik.bench_offset import largest_step
    assert largest_step({0: 0.0, 1: 1.0, 2: 3.5, 3: 4.0}) == pytest.approx(2.5)
    assert largest_step({0: 4.0, 1: 3.5, 2: 1.0, 3: 0.0}) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        largest_step({0: 1.0, 2: 2.0})
    with pytest.raises(ValueError):
        largest_step({5: 1.0})


def test_post_scripts_need_the_corner_supply(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(waves.WaveError):
        waves.run_folder_and_supply(["post", str(tmp_path)])
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert waves.run_folder_and_supply(["post", str(tmp_path)]) == (tmp_path, 1.08)


def batch(offset_of, runs):
    def measure(codes):
        runs.append(list(codes))
        return {code: offset_of(code) for code in codes}
    return measure


@pytest.mark.parametrize("planted, step, expected", [(8.0, 1.2, 9), (-8.0, 1.2, 23), (0.3, 1.0, 16), (-2.6, -1.3, 14),
                                                      (8.0, -1.4, 22), (-8.0, -1.4, 10)])
def test_line_search_recovers_a_planted_offset_in_two_runs(planted, step, expected):
    runs = []
    code, tried = trim.search_by_line(batch(lambda code: planted + step * (code - trim.MIDDLE), runs))
    assert code == expected
    assert runs[0] == [0, 31]
    assert len(runs) == 2 and all(len(run) <= 2 for run in runs)


def test_line_search_agrees_with_bisection_on_a_bowed_trim():
    def bowed(code):
        return 9.0 - 1.1 * code + 0.02 * code ** 2
    runs = []
    assert trim.search_by_line(batch(bowed, runs))[0] == trim.search(bowed)[0]
    assert all(len(run) <= 2 for run in runs)


def test_line_search_out_of_range_takes_the_nearer_end():
    assert trim.search_by_line(batch(lambda code: 40.0 + 1.0 * code, []))[0] == 0
    assert trim.search_by_line(batch(lambda code: -40.0 + 1.0 * code, []))[0] == 31
    assert trim.search_by_line(batch(lambda code: 40.0 - 1.0 * code, []))[0] == 31
    assert trim.search_by_line(batch(lambda code: -40.0 - 1.0 * code, []))[0] == 0


def test_line_search_refuses_a_failed_or_folded_measurement():
    with pytest.raises(ValueError):
        trim.search_by_line(batch(lambda code: float("nan"), []))
    folded = {0: 10.0, 31: -10.0, 15: -1.0, 16: 1.0}
    with pytest.raises((ValueError, KeyError)):
        trim.search_by_line(batch(lambda code: folded.get(code, -5.0 if code < 15 else 5.0), []))


def make_run(folder, start, seconds):
    import os
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", start + seconds)):
        (folder / name).write_text("x")
        os.utime(folder / name, (stamp, stamp))


def test_benchmark_reads_each_run_and_groups_samples(tmp_path):
    from zanvik import benchmark
    make_run(tmp_path / "sine" / "tt", 1000.0, 500.0)
    make_run(tmp_path / "offset" / "tt_sample_1", 1000.0, 40.0)
    make_run(tmp_path / "offset" / "tt_sample_2", 2000.0, 60.0)
    table = benchmark.collect(tmp_path)
    assert table["sine"]["tt"] == [pytest.approx(500.0)]
    assert sorted(table["offset"]["tt"]) == [pytest.approx(40.0), pytest.approx(60.0)]
    text = benchmark.rst({"zanvik": table})
    assert "50 (60), 2 runs" in text and "| " not in text
    assert "Sum of the run times: 10.0 minutes." in text


def test_benchmark_refuses_an_empty_or_missing_folder(tmp_path):
    from zanvik import benchmark
    with pytest.raises(ValueError):
        benchmark.collect(tmp_path / "missing")
    (tmp_path / "sine" / "tt").mkdir(parents=True)
    (tmp_path / "sine" / "tt" / "run.sp").write_text("x")
    with pytest.raises(ValueError):
        benchmark.collect(tmp_path)

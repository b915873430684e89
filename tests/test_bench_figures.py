import subprocess

import numpy as np
import pytest

from zanvik import bench_pd, bench_power, bench_timing, comparator, spice
from zanvik.conversions import Record, SIGNALS


def test_recovery_counts_from_the_first_conversion():
    assert bench_pd.recovery([0, 700, 701, 700]) == 2
    assert bench_pd.recovery([699, 1023, 700, 700]) == 1
    assert bench_pd.recovery([100, 200, 300, 700]) == 4
    with pytest.raises(ValueError):
        bench_pd.recovery([5])


def test_recovery_needs_finished_conversions():
    assert bench_pd.recovery([0, 0, 0, 0], [False] * 4) == 5
    assert bench_pd.recovery([0, 700, 700, 700], [False, True, True, True]) == 2
    assert bench_pd.recovery([700, 700, 700, 700], [False, True, True, True]) == 2
    assert bench_pd.recovery([700, 700, 700, 700], [True, True, True, False]) == 5
    with pytest.raises(ValueError):
        bench_pd.recovery([700, 700], [True])


def test_vcm_groups_still_held_at_each_decision():
    assert bench_timing.still_at_vcm("p_a6", 3)
    assert not bench_timing.still_at_vcm("p_a6", 4)
    assert bench_timing.still_at_vcm("p_b1", 9)
    assert not bench_timing.still_at_vcm("p_b1", 10)
    assert bench_timing.still_at_vcm("n_b1", 10)


def test_power_adds_the_register():
    log = "vdd_uw = 250.0\nvref_uw = 40.5\nvcm_uw = -0.5\n"
    total, register = bench_power.total_mw(log, "sar_power_mw = 0.06\n")
    assert total == pytest.approx(0.351)
    assert register == pytest.approx(0.06)
    total, _ = bench_power.total_mw("vdd_uw = 250.0\nvref_uw = -40.5\nvcm_uw = 0.5\n", "sar_power_mw = 0.06\n")
    assert total == pytest.approx(0.351)


def test_power_refuses_a_missing_term():
    with pytest.raises(ValueError):
        bench_power.total_mw("vdd_uw = 250.0\nvref_uw = 40.5\n", "sar_power_mw = 0.06\n")
    with pytest.raises(ValueError):
        bench_power.total_mw("vdd_uw = 1\nvref_uw = 1\nvcm_uw = 1\n", "nothing here\n")


def test_offset_parse_reads_volts_as_millivolts():
    text = "offset_code_3 = 1.5e-03\noffset_code_4 = 0.2e-03\n"
    assert comparator.parse_offsets(text, [3, 4]) == {3: pytest.approx(1.5), 4: pytest.approx(0.2)}
    with pytest.raises(ValueError):
        comparator.parse_offsets(text, [3, 5])


def test_offset_parse_refuses_a_bisection_at_the_end_of_its_reach():
    reach = comparator.plan([3, 4])[1].reach_mv()
    text = f"offset_code_3 = 1.0e-03\noffset_code_4 = {(1.0 + reach) / 1000:.6e}\n"
    with pytest.raises(ValueError):
        comparator.parse_offsets(text, [3, 4])
    with pytest.raises(ValueError):
        comparator.parse_offsets("offset_code_3 = 4.0e-02\n", [3])


def test_offset_deck_bisects_with_halving_moves():
    text = comparator.deck([16, 0], "/h.spice", "/n.spice")
    assert "offset_code_16" in text and "offset_code_0" in text
    words = text.split("vmove move 0 pwl(")[1].split(")")[0].split()
    moves = [float(value) for value in words[1::2] if float(value) != 0]
    assert float(words[1]) == 0
    assert moves[0] == pytest.approx(0.02)
    assert moves[2] == pytest.approx(0.01)
    assert moves[2 * comparator.STEPS] == pytest.approx(0.02)
    tracking = comparator.deck([16, 17], "/h.spice", "/n.spice").split("vmove move 0 pwl(")[1].split(")")[0].split()
    tracking = [float(value) for value in tracking[1::2] if float(value) != 0]
    assert tracking[2 * comparator.STEPS] == pytest.approx(comparator.TRACK_MOVE_MV / 1000)
    assert tracking[-1] == pytest.approx(comparator.TRACK_MOVE_MV / 1000 / 2 ** (comparator.TRACK_STEPS - 1))
    assert ".temp 27" not in text
    assert ".temp 27" in comparator.deck([16], "/h.spice", "/n.spice", search_conditions=True)
    with pytest.raises(ValueError):
        comparator.offsets([32], "/tmp", "/h.spice", "/n.spice")


class FakeNgspice:
    """Stands in for spice.run: stops the runs whose maximum step is in stops, else prints offsets."""

    def __init__(self, stops, offsets_mv):
        self.stops = stops
        self.offsets_mv = offsets_mv
        self.steps = []

    def __call__(self, folder, name, text):
        step = float(text.split(".tran ")[1].split()[3].rstrip("n"))
        self.steps.append(step)
        if step in self.stops:
            raise spice.TimestepError(f"ngspice stopped on its time step in {name}.sp", 12.5)
        return "".join(f"offset_code_{code} = {value / 1000:.6e}\n" for code, value in self.offsets_mv.items())


def test_offset_run_that_stops_on_its_time_step_is_repeated_with_another_step(monkeypatch, capsys):
    fake = FakeNgspice({comparator.MAX_STEP_NS}, {3: 1.5, 4: -0.25})
    monkeypatch.setattr(spice, "run", fake)
    assert comparator.offsets([3, 4], "/tmp", "/h.spice", "/n.spice") == {3: pytest.approx(1.5), 4: pytest.approx(-0.25)}
    assert fake.steps == [comparator.MAX_STEP_NS, comparator.RETRY_MAX_STEP_NS]
    assert "12.50 ns" in capsys.readouterr().out


def test_offset_run_that_finishes_is_not_repeated(monkeypatch):
    fake = FakeNgspice(set(), {3: -2.0})
    monkeypatch.setattr(spice, "run", fake)
    assert comparator.offsets([3], "/tmp", "/h.spice", "/n.spice") == {3: pytest.approx(-2.0)}
    assert fake.steps == [comparator.MAX_STEP_NS]


def test_offset_run_fails_when_the_repeat_stops_too(monkeypatch):
    monkeypatch.setattr(spice, "run", FakeNgspice({comparator.MAX_STEP_NS, comparator.RETRY_MAX_STEP_NS}, {3: 1.0}))
    with pytest.raises(spice.TimestepError):
        comparator.offsets([3], "/tmp", "/h.spice", "/n.spice")


@pytest.mark.parametrize("output, error, at", [
    ("doAnalyses: TRAN:  Timestep too small; time = 2.18059e-07, timestep = 3.75e-22: trouble with node \"inp\"\n",
     spice.TimestepError, 218.059),
    ("Error: measure  offset_code_9  find(AT) : out of interval\n", spice.SimulationError, None),
    ("doAnalyses: TRAN:  Timestep too small\n", spice.SimulationError, None)])
def test_spice_run_tells_a_time_step_stop_from_other_errors(monkeypatch, tmp_path, output, error, at):
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, output, ""))
    with pytest.raises(error) as raised:
        spice.run(tmp_path, "deck", "* deck\n.end\n")
    if at is None:
        assert not isinstance(raised.value, spice.TimestepError)
    else:
        assert raised.value.at == pytest.approx(at)


def conversion_record(path, codes, vdd=1.2, done_missing=()):
    """Synthetic CLKS, DONE and D waveforms: conversion k ends with codes[k]."""
    step = 0.1e-9
    time = np.arange(0, 40e-9 * (len(codes) + 1) + step, step)
    phase = np.mod(time, 40e-9)
    clks = np.where(phase < 10e-9, vdd, 0.0)
    done = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    held = 0
    for index, code in enumerate(codes):
        finish = index * 40e-9 + 35e-9
        window = (time >= finish) & (time < (index + 1) * 40e-9 + 10e-9)
        if index not in done_missing:
            done[(time >= finish) & (time < (index + 1) * 40e-9)] = vdd
            held = code
        later = time >= finish
        for bit in range(10):
            bits[bit, later] = vdd * ((held >> (9 - bit)) & 1)
    columns = [clks, done] + list(bits)
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table)
    assert len(columns) == len(SIGNALS)


def test_record_reads_each_code_at_the_next_sampling_edge(tmp_path):
    conversion_record(tmp_path / "w.txt", [5, 1000, 512, 3])
    conversions = Record(tmp_path / "w.txt", 1.2).conversions()
    assert [code for _, code, _ in conversions][:4] == [5, 1000, 512, 3]
    assert [pulses for _, _, pulses in conversions][:4] == [1, 1, 1, 1]


def test_record_shows_a_conversion_that_never_ended(tmp_path):
    conversion_record(tmp_path / "w.txt", [5, 1000, 512, 3], done_missing=(1,))
    conversions = Record(tmp_path / "w.txt", 1.2).conversions()
    assert [code for _, code, _ in conversions][:4] == [5, 5, 512, 3]
    assert [pulses for _, _, pulses in conversions][:4] == [1, 0, 1, 1]


def pwl_value(text, instant_ns):
    words = text.split("pwl(")[1].split(")")[0].split()
    times = [float(word[:-1]) for word in words[0::2]]
    values = [float(word.strip("{}").replace("vcm+", "").replace("vcm", "0")) for word in words[1::2]]
    return float(np.interp(instant_ns, times, values))


def test_dc_staircase_holds_each_input_through_its_own_sampling():
    from zanvik.bench_dc import staircase
    inputs = [0.9, -0.4, 0.2, -0.8]
    positive = staircase(inputs).splitlines()[0]
    assert pwl_value(positive, 0.0) == pytest.approx(0.0)
    for index, value in enumerate(inputs):
        assert pwl_value(positive, 10.0 + 40.0 * index) == pytest.approx(value / 2)
        assert pwl_value(positive, 0.5 + 40.0 * index) == pytest.approx(value / 2)


def test_dc_inputs_straddle_each_edge():
    from zanvik.bench_dc import EDGE_CODES, inputs_beside_edges
    slope, intercept = 520.0, 512.0
    placed = inputs_beside_edges(slope, intercept)
    codes = [intercept + slope * value for value in placed]
    assert len(placed) == 2 * len(EDGE_CODES)
    for edge, below, above in zip(EDGE_CODES, codes[0::2], codes[1::2]):
        assert below == pytest.approx(edge - 3)
        assert above == pytest.approx(edge + 3)


def flat_waves(names, changes, start=1e-9, end=2e-9):
    """Waves that hold 0.5 V and move by changes[name] volts between start and end."""
    time = np.array([0.0, start, end, 3e-9])
    return {name: (time, 0.5 + np.array([0.0, 0.0, 1.0, 1.0]) * changes.get(name, 0.0)) for name in names}


def test_residue_weighs_each_plate_by_its_units():
    names = list(bench_timing.WEIGHTS)
    waves = flat_waves(names, {"p_a8": 1e-3})
    assert bench_timing.residue_lsb(waves, 1e-9, 2e-9, 1.0) == pytest.approx(2 * 64 * 1e-3)
    waves = flat_waves(names, {"n_b1": 1e-3})
    assert bench_timing.residue_lsb(waves, 1e-9, 2e-9, 1.0) == pytest.approx(-2e-3)
    waves = flat_waves(names, {"p_trim4": 1e-3, "n_trim4": 1e-3, "p_a6": -1e-3, "n_a6": -1e-3})
    assert bench_timing.residue_lsb(waves, 1e-9, 2e-9, 1.0) == pytest.approx(0.0)


def test_residue_is_zero_before_the_move_and_needs_every_plate():
    names = list(bench_timing.WEIGHTS)
    waves = flat_waves(names, {"p_a7": 5e-3})
    assert bench_timing.residue_lsb(waves, 0.2e-9, 0.9e-9, 1.0) == pytest.approx(0.0)
    del waves["n_trim0"]
    with pytest.raises(KeyError):
        bench_timing.residue_lsb(waves, 1e-9, 2e-9, 1.0)


def test_trim_unit_weight_follows_the_mim_areas():
    assert 0.17 < bench_timing.TRIM_UNIT < 0.20
    assert bench_timing.WEIGHTS["p_trim4"] == pytest.approx(16 * bench_timing.TRIM_UNIT)


def test_worst_magnitude_keeps_the_sign_in_either_order():
    assert bench_timing.worst_magnitude([0.2, -0.7, 0.5]) == -0.7
    assert bench_timing.worst_magnitude([0.5, -0.7, 0.2][::-1]) == -0.7
    assert bench_timing.worst_magnitude([0.9, -0.7]) == 0.9
    assert bench_timing.worst_magnitude([-0.7, 0.9]) == 0.9
    with pytest.raises(ValueError):
        bench_timing.worst_magnitude([])


def test_q_lead_takes_the_last_change_before_rdy():
    time = np.array([0.0, 1.0, 1.1, 1.5, 1.6, 3.0]) * 1e-9
    q = (time, np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0]))
    assert bench_timing.q_lead_ns(q, 0.5e-9, 2.0e-9, 0.6) == pytest.approx(0.45)
    rising_only = (time, np.array([0.0, 0.0, 1.2, 1.2, 1.2, 1.2]))
    assert bench_timing.q_lead_ns(rising_only, 0.5e-9, 2.0e-9, 0.6) == pytest.approx(0.95)
    assert bench_timing.q_lead_ns(q, 1.7e-9, 2.0e-9, 0.6) == pytest.approx(0.3)


def test_settled_edge_inputs_straddle_the_step_edges():
    from zanvik import bench_settled
    placed = bench_settled.edge_inputs(520.0, 512.0)
    codes = [512.0 + 520.0 * value for value in placed]
    assert len(placed) == 2 * len(bench_settled.STEP_EDGES)
    for edge, below, above in zip(bench_settled.STEP_EDGES, codes[0::2], codes[1::2]):
        assert below == pytest.approx(edge - 1.5)
        assert above == pytest.approx(edge + 1.5)


def test_settled_difference_takes_the_largest_in_either_order():
    from zanvik import bench_settled
    assert bench_settled.worst_difference([10, 20, 30], [10, 23, 29]) == 3
    assert bench_settled.worst_difference([10, 23, 29], [10, 20, 30]) == 3
    with pytest.raises(ValueError):
        bench_settled.worst_difference([10, 20], [10])
    with pytest.raises(ValueError):
        bench_settled.worst_difference([], [])


def test_settled_copy_lengthens_only_the_ramp(tmp_path):
    from zanvik import bench_settled
    text = bench_settled.settled_top(tmp_path).read_text()
    assert bench_settled.SETTLED_RAMP in text and bench_settled.RAMP not in text
    assert ".subckt clockgen_settled " in text and " clockgen_settled\n" in text
    assert ".subckt clockgen " not in text


def handshake_case(ack_delays, fall_after=0.7e-9, settle=1.0e-9, period=3e-9):
    """rdy rises every period, falls fall_after later; ack toggles ack_delays[k] after rise k."""
    ready = np.arange(10) * period + 1e-9
    falls = ready + fall_after
    edges = np.array([rise + delay for rise, delay in zip(ready, ack_delays) if delay is not None])
    clock = np.concatenate([[0.5e-9], np.maximum(falls[:9], edges[:9] if edges.size >= 9 else falls[:9]) + settle])
    return edges, ready, falls, clock, ready[-1] + period


def test_handshake_times_each_step_from_ack_and_from_rdy_when_ack_leads():
    delays = [0.9e-9, 0.3e-9] + [0.5e-9] * 7 + [None]
    edges, ready, falls, clock, end = handshake_case(delays)
    cycles = bench_timing.handshake(edges, ready, falls, clock, end)
    assert cycles[0]["rdy_to_ack_ns"] == pytest.approx(0.9)
    assert cycles[0]["started_by"] == "ack"
    assert cycles[0]["ack_to_clock_ns"] == pytest.approx(1.0)
    assert cycles[1]["rdy_to_ack_ns"] == pytest.approx(0.3)
    assert cycles[1]["started_by"] == "rdy"
    assert cycles[1]["ack_to_clock_ns"] == pytest.approx(1.4)
    assert cycles[1]["delay_ns"] == pytest.approx(1.0)
    assert bench_timing.handshake_misses(cycles) == 0
    assert bench_timing.timed(cycles, "rdy_to_ack_ns")[:2] == pytest.approx([0.9, 0.3])


def test_handshake_counts_a_lost_and_an_extra_toggle():
    delays = [0.5e-9] * 10
    edges, ready, falls, clock, end = handshake_case(delays)
    cycles = bench_timing.handshake(edges, ready, falls, clock, end)
    assert bench_timing.handshake_misses(cycles) == 1
    edges = np.delete(edges, 4)
    cycles = bench_timing.handshake(edges, ready, falls, clock, end)
    assert cycles[4]["toggles"] == 0
    assert bench_timing.handshake_misses(cycles) == 2


def test_handshake_without_any_toggle_or_rdy_fall_fails():
    edges, ready, falls, clock, end = handshake_case([0.5e-9] * 9 + [None])
    cycles = bench_timing.handshake(np.array([]), ready, falls, clock, end)
    assert bench_timing.handshake_misses(cycles) == 9
    with pytest.raises(ValueError):
        bench_timing.timed(cycles, "rdy_to_ack_ns")
    with pytest.raises(ValueError):
        bench_timing.handshake(edges, ready, falls[:5], clock, end)

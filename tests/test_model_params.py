import math

import numpy as np
import pytest

from zanvik import model_params, spice

UNIT = 12.46e-15


def printed(**overrides):
    values = {f"c_{group}": units * UNIT for group, units in model_params.UNITS.items()}
    trims = {bit: 2.6e-15 * 2 ** bit for bit in model_params.TRIM_BITS}
    background = 0.2e-15
    values["c_trim0_p"] = background
    values["c_trim0_n"] = sum(trims.values())
    for bit, value in trims.items():
        values[f"c_trim{1 << bit}_p"] = value + background
        values[f"c_trim{1 << bit}_n"] = sum(trims.values()) - value
    for index in range(model_params.REST_POINTS):
        values[f"c_rest_p_{index}"] = 121e-15
        values[f"c_rest_n_{index}"] = 120e-15
        values[f"c_cross_p_{index}"] = values[f"c_cross_n_{index}"] = 4e-15
    values.update(c_array=256 * UNIT + 19e-15, c_comparator_p=110e-15, c_comparator_n=111e-15, c_bench_plate=3.2e-12)
    values.update(overrides)
    return values


def test_capacitances_take_each_group_trim_bit_and_the_rest():
    caps, bench = model_params.capacitances_from(printed())
    assert caps["cap_p_a8"] == pytest.approx(64 * UNIT)
    assert caps["cap_n_b1"] == pytest.approx(UNIT)
    assert caps["trim_p_3"] == pytest.approx(8 * 2.6e-15)
    assert caps["trim_n_4"] == pytest.approx(16 * 2.6e-15)
    assert caps["cap_p_fixed"] == pytest.approx(19e-15 + 125e-15 - 31 * 2.6e-15)
    assert caps["cap_n_fixed"] == pytest.approx(19e-15 + 124e-15 - 31 * 2.6e-15)
    assert bench["n"] == pytest.approx(3.2e-12 + 45e-15 + 111e-15)


def test_rest_capacitance_is_the_mean_over_the_swing():
    values = {}
    for index, level in enumerate(model_params.rest_levels()):
        values[f"c_rest_p_{index}"] = 100e-15 + 20e-15 * level
        values[f"c_rest_n_{index}"] = 100e-15 + 40e-15 * level ** 2
        values[f"c_cross_p_{index}"] = values[f"c_cross_n_{index}"] = 0.0
    assert model_params.rest_levels()[0] == pytest.approx(-model_params.REST_SWING_V)
    assert model_params.rest_levels()[-1] == pytest.approx(model_params.REST_SWING_V)
    assert model_params.rest_capacitance(values, "p") == pytest.approx(100e-15)
    assert model_params.rest_capacitance(values, "n") == pytest.approx(100e-15 + 40e-15 * 0.475 ** 2 / 3, rel=2e-3)


def test_capacitances_refuse_a_plate_smaller_than_its_parts():
    with pytest.raises(model_params.ParameterError):
        model_params.capacitances_from(printed(c_array=200 * UNIT))
    with pytest.raises(model_params.ParameterError):
        model_params.capacitances_from(printed(c_a1=-1e-15))


def test_trim_shift_moves_p_up_with_the_code():
    caps, bench = model_params.capacitances_from(printed())
    sides = {"p": 3.0e-12, "n": 3.0e-12}
    unit_shift = 2.6e-15 / 3.0e-12
    assert model_params.trim_shift(caps, 31, 1.0, sides) == pytest.approx(31 * unit_shift)
    assert model_params.trim_shift(caps, 0, 1.0, sides) == pytest.approx(-31 * unit_shift)
    assert model_params.trim_shift(caps, 16, 1.0, sides) == pytest.approx(unit_shift)
    assert model_params.trim_shift(caps, 15, 1.0, sides) == pytest.approx(-unit_shift)


def test_offset_is_minus_the_balance_point_of_the_comparator_alone():
    caps, _ = model_params.capacitances_from(printed())
    sides = {"p": 3.0e-12, "n": 3.0e-12}
    shift = model_params.trim_shift(caps, 20, 1.0, sides)
    assert model_params.offset_alone(1.5, caps, 20, 1.0, sides) == pytest.approx(-(1.5e-3 + shift))
    assert model_params.offset_alone(-1.5, caps, 20, 1.0, sides) == pytest.approx(1.5e-3 - shift)


def test_tracking_delay_and_pedestal_from_the_held_values():
    slope = model_params.RAMP_V_PER_NS * 1e9
    tau = {-0.4: 0.10e-9, 0.0: 0.15e-9, 0.4: 0.30e-9}
    pedestal = {-0.4: -3.0e-3, 0.0: -3.5e-3, 0.4: -4.0e-3}
    sample_ns, t_clks = 12.05, 12.07e-9
    values = {"t_clks": t_clks}
    for dc, ramp, level, sign in (("dcp", "rampp", 0.4, 1), ("dcn", "rampn", -0.4, -1), ("dcm", "rampm", 0.0, 1)):
        values[f"held_{dc}"] = 0.5 + level + pedestal[level]
        instant = t_clks - tau[level] - sample_ns * 1e-9
        values[f"held_{ramp}"] = 0.5 + level + sign * slope * instant + pedestal[level]
    params, notes = model_params.tracking_from(values, 0.5, sample_ns)
    assert params["track_tau0"] == pytest.approx(0.15e-9)
    assert params["track_tau1"] == pytest.approx(0.25e-9)
    assert params["track_tau2"] == pytest.approx(0.3125e-9)
    assert params["track_pedestal"] == pytest.approx(-3.5e-3)
    assert notes["pedestal_gain"] == pytest.approx(-1.0e-3 / 0.8)
    assert params["track_pedestal_gain"] == pytest.approx(-1.0e-3 / 0.8)


def test_figures_refuse_a_missing_or_unparsed_value():
    text = "c_a8 = 7.9e-13\nc_a7 = nan\nnoise = 3\n"
    assert model_params.figures(text, ["c_a8"]) == {"c_a8": pytest.approx(7.9e-13)}
    with pytest.raises(spice.SimulationError):
        model_params.figures(text, ["c_a7"])
    with pytest.raises(spice.SimulationError):
        model_params.figures(text, ["c_b8"])
    assert model_params.noise_from("comparator_noise_uv_rms = 314.9\n") == pytest.approx(314.9e-6)
    with pytest.raises(model_params.ParameterError):
        model_params.noise_from("comparator_noise_uv_rms = 0\n")
    with pytest.raises(spice.SimulationError):
        model_params.noise_from("comparator_noise_uv_rms = nan\n")
    with pytest.raises(spice.SimulationError):
        model_params.noise_from("integration_time_ns = 6.7e-11\n")


def test_noise_deck_runs_the_comparator_of_the_netlist_at_the_trim_code():
    deck = model_params.noise_deck("/run/header.spice", "/run/cells.spice", 21)
    assert '.include "/run/header.spice"\n.include "/run/cells.spice"' in deck
    assert ".include circuits/" not in deck
    assert ".param trimbit4=1 trimbit3=0 trimbit2=1 trimbit1=0 trimbit0=1\n" in deck
    assert "sg13_lv_nmos" not in deck
    assert "\nxnoise inp inn vdd trimen " in deck
    assert "rloadp vdd xnoise.intp 1k noisy=0" in deck
    assert "noise v(xnoise.intp, xnoise.intn) vp " in deck
    assert ".param trimbit4=0 trimbit3=1 trimbit2=1 trimbit1=1 trimbit0=1\n" in model_params.noise_deck("h", "n", 15)
    with pytest.raises(ValueError):
        model_params.noise_deck("h", "n", 32)


def test_noise_deck_refuses_a_deck_it_cannot_place(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    for text in ("title\n.include comparator.spice\n.param trimbit4=1 trimbit3=0 trimbit2=0 trimbit1=0 trimbit0=0\n",
                 "title\n.include circuits/comparator.spice\n"):
        (tmp_path / "benches" / "comparator_noise.sp").write_text(text)
        with pytest.raises(spice.SimulationError):
            model_params.noise_deck("h", "n", 16)


def full_params():
    return {name: 1e-12 * (index + 1) for index, name in enumerate(model_params.NAMES)}


def test_parameter_file_round_trip_and_refusals(tmp_path):
    path = tmp_path / "params.txt"
    params = full_params()
    model_params.write(params, path, ["noise is an estimate from .noise"])
    text = path.read_text()
    assert text.startswith("# noise is an estimate from .noise\n")
    assert model_params.read(path) == pytest.approx(params)
    with pytest.raises(model_params.ParameterError):
        model_params.write({**params, "cap_p_a9": 1.0}, path)
    missing = dict(params)
    del missing["dac_tau"]
    with pytest.raises(model_params.ParameterError):
        model_params.write(missing, path)
    path.write_text(text + "dac_tau 1e-10 extra\n")
    with pytest.raises(model_params.ParameterError):
        model_params.read(path)
    path.write_text(text.replace("dac_tau", "# dac_tau"))
    with pytest.raises(model_params.ParameterError):
        model_params.read(path)


def edge_wave(edges, vdd, stop, start_high=False, width=5e-12):
    """A logic waveform with the given alternating edges, from low unless start_high."""
    time, value, level = [0.0], [vdd if start_high else 0.0], start_high
    for edge in edges:
        time += [edge - width, edge + width]
        value += [vdd if level else 0.0, 0.0 if level else vdd]
        level = not level
    time.append(stop)
    value.append(value[-1])
    return np.array(time), np.array(value)


def synthetic_conversion(vdd=1.2, tau=0.15e-9, dead=0.1e-9, t_ack=0.65e-9, ack_steps=9):
    """One warm-up and one conversion with known loop delays.

    ack toggles t_ack after rdy rises at the first ack_steps steps, each settling delay runs from
    the later of rdy falling and ack, and the plate difference moves dead after ack with an
    exponential.
    """
    period, start = 40e-9, 50e-9
    t_start, t_fall, t_reset, long, short, t_done = 1.0e-9, 0.05e-9, 0.2e-9, 1.6e-9, 0.9e-9, 0.8e-9
    inputs = [0.3 / 3 ** index for index in range(10)]
    t1mv, comp_tau = 0.9e-9, 0.12e-9
    clock, ready, done, ack = [], [], [], []
    for offset in (start - period, start):
        moment = offset + t_start
        for index in range(10):
            decision = t1mv + comp_tau * math.log(1e-3 / inputs[index])
            rose = moment + decision
            clock += [moment, rose + t_fall]
            ready += [rose, rose + t_fall + t_reset]
            if index < ack_steps:
                ack.append(rose + t_ack)
            if index < 9:
                moment = max(rose + t_fall + t_reset, rose + t_ack) + (long if index < 3 else short)
        done.append(ready[-2] + t_done)
    stop = start + period - 1e-9
    time = np.linspace(0, stop, 200001)
    difference = np.zeros_like(time)
    for conversion in range(2):
        toggles = ack[conversion * ack_steps:(conversion + 1) * ack_steps]
        level = inputs[0]
        difference[time >= start - period * (1 - conversion)] = level
        for index in range(min(9, ack_steps)):
            target = inputs[index + 1] * (-1) ** (index + 1)
            after = time >= toggles[index] + dead
            difference[after] = target + (level - target) * np.exp(-(time[after] - toggles[index] - dead) / tau)
            level = target
    # sampling clears ack, so an odd number of toggles ends with a fall as CLKS rises
    ack_edges = []
    for conversion, clks_rise in enumerate((start - 10e-9, start + 30e-9)):
        ack_edges += ack[conversion * ack_steps:(conversion + 1) * ack_steps]
        if ack_steps % 2:
            ack_edges.append(clks_rise + 0.3e-9)
    waves = {
        "clks": edge_wave([start - period, start - 10e-9, start, start + 30e-9], vdd, stop, start_high=True),
        "clkc": edge_wave(clock, vdd, stop), "rdy": edge_wave(ready, vdd, stop), "ack": edge_wave(ack_edges, vdd, stop),
        "done": edge_wave([done[0], start - 10e-9 + 0.1e-9, done[1], start + 30e-9 + 0.1e-9], vdd, stop),
        "topp": (time, 0.5 + difference / 2), "topn": (time, 0.5 - difference / 2),
        "vref": (time, np.full_like(time, 0.999)), "vcm": (time, np.full_like(time, 0.501)),
    }
    return waves, dict(t_start=t_start, t_clkc_fall=t_fall, t_reset=t_reset, t_settle_long=long,
                       t_settle_short=short, t_done=t_done, t_ack=t_ack, comp_t1mv=t1mv, comp_tau=comp_tau,
                       t_dac=dead, dac_tau=tau)


def test_loop_timing_reads_each_delay_and_the_decision_fit():
    waves, expected = synthetic_conversion()
    found, notes = model_params.loop_timing(waves, 1.2, 0.0)
    assert notes["conversions"] == 1
    for name in ("t_start", "t_clkc_fall", "t_reset", "t_settle_long", "t_settle_short", "t_done", "t_ack",
                 "comp_t1mv", "comp_tau"):
        assert found[name] == pytest.approx(expected[name], rel=0.02, abs=2e-12), name
    assert found["dac_tau"] == pytest.approx(expected["dac_tau"], rel=0.02)
    assert found["t_dac"] == pytest.approx(expected["t_dac"], rel=0.02)
    assert found["vref"] == pytest.approx(0.999)
    assert found["vcm"] == pytest.approx(0.501)


def test_loop_timing_takes_the_later_of_rdy_falling_and_ack():
    # ack at 0.65 ns comes after rdy falls at 0.25 ns, and at 0.1 ns before it
    for t_ack in (0.65e-9, 0.1e-9):
        waves, expected = synthetic_conversion(t_ack=t_ack)
        found, _ = model_params.loop_timing(waves, 1.2, 0.0)
        assert found["t_ack"] == pytest.approx(t_ack, rel=0.02)
        assert found["t_settle_long"] == pytest.approx(1.6e-9, rel=0.01)
        assert found["t_settle_short"] == pytest.approx(0.9e-9, rel=0.01)
        assert found["t_dac"] == pytest.approx(0.1e-9, rel=0.02)


def test_loop_timing_takes_three_long_steps():
    assert model_params.LONG_STEPS == 3
    waves, _ = synthetic_conversion()
    found, _ = model_params.loop_timing(waves, 1.2, 0.0)
    # a long step counted as short would move the short mean by 0.7 ns / 7, and a short one
    # counted as long the long mean by 0.7 ns / 3
    assert found["t_settle_short"] == pytest.approx(0.9e-9, abs=20e-12)
    assert found["t_settle_long"] == pytest.approx(1.6e-9, abs=20e-12)


def test_loop_timing_refuses_a_step_without_ack_or_a_tenth_with_it():
    waves, _ = synthetic_conversion(ack_steps=8)
    with pytest.raises(model_params.ParameterError, match="after decision 9"):
        model_params.loop_timing(waves, 1.2, 0.0)
    waves, _ = synthetic_conversion(ack_steps=10)
    with pytest.raises(model_params.ParameterError, match="tenth"):
        model_params.loop_timing(waves, 1.2, 0.0)
    waves, _ = synthetic_conversion()
    time, _ = waves["ack"]
    waves["ack"] = (time, np.zeros_like(time))
    with pytest.raises(model_params.ParameterError, match="ack moved 0 times"):
        model_params.loop_timing(waves, 1.2, 0.0)


def test_ack_toggles_counts_edges_in_each_step():
    ready = np.array([1.0, 3.0, 5.0, 7.0, 9.0, 11.0, 13.0, 15.0, 17.0, 19.0])
    clock = ready - 0.5
    edges = ready[:9] + 0.3
    assert model_params.ack_toggles(edges, ready, clock, 21.0) == pytest.approx(list(edges))
    with pytest.raises(model_params.ParameterError, match="2 times after decision 4"):
        model_params.ack_toggles(np.sort(np.append(edges, 7.2)), ready, clock, 21.0)
    with pytest.raises(model_params.ParameterError, match="tenth"):
        model_params.ack_toggles(np.append(edges, 20.0), ready, clock, 21.0)


def test_loop_timing_tells_the_delay_from_the_time_constant():
    waves, expected = synthetic_conversion(tau=0.08e-9, dead=0.35e-9)
    found, _ = model_params.loop_timing(waves, 1.2, 0.0)
    assert found["t_dac"] == pytest.approx(0.35e-9, rel=0.02)
    assert found["dac_tau"] == pytest.approx(0.08e-9, rel=0.02)


def test_loop_timing_refuses_a_plate_that_never_moves():
    waves, _ = synthetic_conversion()
    time, _ = waves["topp"]
    waves["topp"], waves["topn"] = (time, np.full_like(time, 0.5)), (time, np.full_like(time, 0.5))
    with pytest.raises(model_params.ParameterError, match="DAC move"):
        model_params.loop_timing(waves, 1.2, 0.0)


def test_move_crossings_in_both_directions():
    time = np.linspace(0, 5e-9, 50001)
    rise = np.where(time < 1e-9, 0.0, 0.2 * (1 - np.exp(-(time - 1e-9) / 0.5e-9)))
    half, most = model_params.move_crossings(time, rise, 0.5e-9, 5e-9, 0.0, 0.2)
    assert half == pytest.approx(1e-9 + 0.5e-9 * math.log(2), abs=1e-12)
    assert most == pytest.approx(1e-9 + 0.5e-9 * math.log(10), abs=1e-12)
    fall = -rise
    assert model_params.move_crossings(time, fall, 0.5e-9, 5e-9, 0.0, -0.2) == pytest.approx((half, most), abs=1e-12)
    # read against the wrong direction, the move is never covered
    assert model_params.move_crossings(time, fall, 0.5e-9, 5e-9, 0.0, 0.2) is None


def test_move_crossings_need_the_90_percent_point_inside_the_window():
    time = np.linspace(0, 5e-9, 50001)
    rise = np.where(time < 1e-9, 0.0, 0.2 * (1 - np.exp(-(time - 1e-9) / 0.5e-9)))
    assert model_params.move_crossings(time, rise, 0.5e-9, 2.1e-9, 0.0, 0.2) is None
    assert model_params.move_crossings(time, rise, 0.5e-9, 2.2e-9, 0.0, 0.2) is not None


def test_loop_timing_refuses_a_conversion_short_of_decisions():
    waves, _ = synthetic_conversion()
    time, value = waves["rdy"]
    waves["rdy"] = (time, np.where(time > 60e-9, 0.0, value))
    with pytest.raises(model_params.ParameterError):
        model_params.loop_timing(waves, 1.2, 0.0)


def test_tracking_deck_holds_clockgen_idle_on_its_twelve_ports():
    deck, _ = model_params.tracking_deck("h", "n", 1.08, 3e-12)
    lines = [line.split() for line in deck.splitlines() if line.startswith("xclock")]
    assert len(lines) == 3
    for index, fields in enumerate(lines, 1):
        # clks pd rdy ack done long smp smpb trimen clkc vdd vss
        assert fields[1:13] == [f"clks_{index}", "pd_clock", "lo", "lo", "lo", "lo", f"smp_{index}", f"smpb_{index}",
                                f"trimen_{index}", f"clkc_{index}", "vdd", "0"]
        assert fields[13] == "clockgen"
    # power-down is released before the sampling clock first rises
    assert "vpdclock pd_clock 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)" in deck

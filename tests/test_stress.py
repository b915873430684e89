import numpy as np
import pytest

from zanvik import bench_stress
from zanvik.bench_stress import StressError

CELL = """.subckt bootstrap vin top smp smpb pd vdd vss
xmsw top gate vin vss sg13_lv_nmos w=14u l=0.13u ng=4
+ as=3.71p ad=2.66p ps=23.12u pd=15.52u
xmpull gate smp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb gate vss cap_cmim w=18u l=18u
.ends
"""


def deck(instances):
    lines = ["bootstrap stress test", ".include cells.spice"]
    for name in instances:
        lines.append(f"x{name} in_{name} top_{name} smp smpb pd vdd vss bootstrap")
    return "\n".join(lines + [".end", ""])


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def quiet(time, instances):
    """Every saved net at a level that puts at most 0.6 V across any device."""
    flat = np.ones_like(time)
    vectors = {"time": time, "v(smp)": 0.6 * flat, "v(smpb)": 0.6 * flat, "v(pd)": 0 * flat,
               "v(vdd)": 1.2 * flat, "v(vss)": 0 * flat}
    for name in instances:
        vectors[f"v(in_{name})"] = 0.5 * flat
        vectors[f"v(top_{name})"] = 0.5 * flat
        vectors[f"v(x{name}.gate)"] = 1.0 * flat
    return vectors


def run_folder(tmp_path, instances, vectors):
    (tmp_path / "cells.spice").write_text(CELL)
    (tmp_path / "run.sp").write_text(deck(instances))
    write_raw(tmp_path / "stress.raw", vectors)
    return tmp_path


TIME = np.linspace(0, 10e-9, 101)


def test_peak_drain_source_voltage_is_found_with_its_time(tmp_path):
    vectors = quiet(TIME, ["sine"])
    vectors["v(in_sine)"] = 0.5 + 0.8 * np.exp(-((TIME - 4e-9) / 0.3e-9) ** 2)
    worst = bench_stress.analyse(run_folder(tmp_path, ["sine"], vectors))
    volts, pair, instance, time = worst["xmsw"]
    assert volts == pytest.approx(0.8, abs=1e-6)
    assert (pair, instance) == ("vds", "xsine")
    assert time == pytest.approx(4e-9)


def test_negative_gate_source_voltage_counts_by_its_size(tmp_path):
    vectors = quiet(TIME, ["sine"])
    vectors["v(smp)"] = np.where(TIME > 5e-9, -0.2, 0.0)
    worst = bench_stress.analyse(run_folder(tmp_path, ["sine"], vectors))
    volts, pair, _, time = worst["xmpull"]
    assert (volts, pair) == (pytest.approx(1.4), "vgs")
    assert time > 5e-9


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_worst_instance_wins_in_either_order(tmp_path, order):
    vectors = quiet(TIME, order)
    vectors["v(xhigh.gate)"] = 0.5 + 1.45 * np.ones_like(TIME)
    vectors["v(xlow.gate)"] = 0.5 + 1.2 * np.ones_like(TIME)
    worst = bench_stress.analyse(run_folder(tmp_path, list(order), vectors))
    assert worst["xmsw"][:3] == (pytest.approx(1.45), "vgs", "xhigh")


def test_port_terminals_use_the_instance_nets(tmp_path):
    vectors = quiet(TIME, ["sine"])
    vectors["v(vdd)"] = 1.2 + 0.5 * (TIME > 2e-9)
    worst = bench_stress.analyse(run_folder(tmp_path, ["sine"], vectors))
    assert worst["xmpull"][:2] == (pytest.approx(1.1), "vgs")


def test_gate_to_bulk_is_not_judged(tmp_path):
    vectors = quiet(TIME, ["sine"])
    vectors["v(in_sine)"] = 1.0 * np.ones_like(TIME)
    vectors["v(top_sine)"] = 1.0 * np.ones_like(TIME)
    vectors["v(xsine.gate)"] = 2.2 * np.ones_like(TIME)
    worst = bench_stress.analyse(run_folder(tmp_path, ["sine"], vectors))
    assert worst["xmsw"][0] == pytest.approx(1.2)


def test_main_prints_each_device_and_the_largest(tmp_path, capsys):
    vectors = quiet(TIME, ["sine"])
    vectors["v(xsine.gate)"] = 0.5 + 1.3 * np.ones_like(TIME)
    bench_stress.main(["bench_stress", str(run_folder(tmp_path, ["sine"], vectors))])
    lines = capsys.readouterr().out.splitlines()
    assert "xmsw_v = 1.30000" in lines
    assert "largest_v = 1.30000" in lines
    assert "largest device: xmsw" in lines


def test_unsaved_inner_net_fails(tmp_path):
    vectors = quiet(TIME, ["sine"])
    del vectors["v(xsine.gate)"]
    with pytest.raises(StressError, match="xsine.gate"):
        bench_stress.analyse(run_folder(tmp_path, ["sine"], vectors))


def test_truncated_waveform_file_fails(tmp_path):
    folder = run_folder(tmp_path, ["sine"], quiet(TIME, ["sine"]))
    raw = folder / "stress.raw"
    raw.write_bytes(raw.read_bytes()[:-40])
    with pytest.raises(StressError, match="bytes"):
        bench_stress.analyse(folder)


def test_missing_waveform_file_fails(tmp_path):
    folder = run_folder(tmp_path, ["sine"], quiet(TIME, ["sine"]))
    (folder / "stress.raw").unlink()
    with pytest.raises(StressError, match="no such waveform file"):
        bench_stress.analyse(folder)


def test_ascii_waveform_file_fails(tmp_path):
    folder = run_folder(tmp_path, ["sine"], quiet(TIME, ["sine"]))
    (folder / "stress.raw").write_text("Title: test\nFlags: real\nValues:\n0 0\n")
    with pytest.raises(StressError, match="not a binary raw file"):
        bench_stress.analyse(folder)


def test_cell_without_transistors_fails(tmp_path):
    folder = run_folder(tmp_path, ["sine"], quiet(TIME, ["sine"]))
    (folder / "cells.spice").write_text(".subckt bootstrap vin top smp smpb pd vdd vss\n.ends\n")
    with pytest.raises(StressError, match="holds no"):
        bench_stress.analyse(folder)


def test_deck_without_the_cell_fails(tmp_path):
    folder = run_folder(tmp_path, ["sine"], quiet(TIME, ["sine"]))
    (folder / "run.sp").write_text("bootstrap stress test\n.include cells.spice\n.end\n")
    with pytest.raises(StressError, match="instantiates no"):
        bench_stress.analyse(folder)


def test_missing_run_folder_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(StressError, match="run folder"):
        bench_stress.main(["bench_stress"])

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
GATE = re.compile(r"sg13g2_nand2_1 (\S+) \(\s*\.A\(rdy\),\s*\.B\((\S+?)\),")
LOW = re.compile(r"^(slow|typ|fast) +rdy low for at least (\S+) ns, gate enable hold margin (\S+) ns$",
                 re.M)


def built(name):
    path = BUILD / name
    assert path.is_file(), f"{path} is missing, run make build first"
    return path.read_text()


def run_sta(script, folder):
    env = dict(os.environ, CELL_LIB_DIR=str(LIB_DIR), RTL_BUILD=str(folder))
    return subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow" / script)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def delays(folder, netlist):
    folder.mkdir(exist_ok=True)
    (folder / "sar_logic_synth.v").write_text(netlist)
    result = run_sta("sar_logic_delays.tcl", folder)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {corner: (float(low), float(margin))
               for corner, low, margin in LOW.findall(result.stdout)}
    assert set(figures) == {"slow", "typ", "fast"}, result.stdout
    return figures


def gates(netlist):
    found = GATE.findall(netlist)
    assert len(found) == 10
    return found


def delay_enable(netlist, gate, buffers):
    """Put a chain of buffers between a gate and the net that enables it."""
    instance, enable = gates(netlist)[gate]
    chain = [enable] + [f"slow_{gate}_{index}" for index in range(buffers)]
    wires = "".join(f"  wire {net};\n" for net in chain[1:])
    cells = "".join(f"  sg13g2_buf_1 buf_{net} (.A({source}), .X({net}));\n"
                    for source, net in zip(chain, chain[1:]))
    pattern = rf"(sg13g2_nand2_1 {re.escape(instance)} \(\s*\.A\(rdy\),\s*\.B\()\S+?(\),)"
    netlist = re.sub(pattern, rf"\g<1>{chain[-1]}\g<2>", netlist)
    netlist = netlist.replace("  wire ", wires + "  wire ", 1)
    return netlist.replace("endmodule", cells + "endmodule")


@pytest.fixture(scope="module")
def netlist():
    return built("sar_logic_synth.v")


@pytest.fixture(scope="module")
def base(netlist, tmp_path_factory):
    return delays(tmp_path_factory.mktemp("base"), netlist)


def test_enable_figures_order_with_the_views(base):
    for index in (0, 1):
        assert base["slow"][index] > base["typ"][index] > base["fast"][index] > 0.05


def test_enable_figures_match_the_path_reports(netlist, tmp_path):
    (tmp_path / "sar_logic_synth.v").write_text(netlist)
    script = tmp_path / "report.tcl"
    script.write_text(f"source {ROOT / 'flow' / 'sar_logic_delays.tcl'}\n"
                      "foreach delay {max min} {\n"
                      "  foreach pin $enables {\n"
                      "    report_checks -corner typ -unconstrained -path_delay $delay -to $pin"
                      " -format end -digits 4\n"
                      "  }\n"
                      "}\n")
    env = dict(os.environ, CELL_LIB_DIR=str(LIB_DIR), RTL_BUILD=str(tmp_path))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    arrivals = [float(value) for value in
                re.findall(r"^\S+/B \(sg13g2_nand2_1\) +-?INF +(\S+) +INF", result.stdout, re.M)]
    assert len(arrivals) == 20
    low, margin = {c: (float(a), float(b)) for c, a, b in LOW.findall(result.stdout)}["typ"]
    driver = max(arrivals[:10]) - 5.0 - low
    assert 0.005 < driver < 0.05
    driver = min(arrivals[10:]) - 5.0 - margin
    assert 0.005 < driver < 0.06


def test_latest_enable_sets_the_low_time(netlist, base, tmp_path):
    two = delays(tmp_path / "two", delay_enable(netlist, 3, 2))
    four = delays(tmp_path / "four", delay_enable(netlist, 3, 4))
    added_two = two["typ"][0] - base["typ"][0]
    added_four = four["typ"][0] - base["typ"][0]
    assert added_two > 0.02
    assert 1.6 < added_four / added_two < 2.4


def test_low_time_is_the_worst_gate_in_either_order(netlist, tmp_path):
    first = delays(tmp_path / "first", delay_enable(delay_enable(netlist, 2, 4), 7, 2))
    second = delays(tmp_path / "second", delay_enable(delay_enable(netlist, 2, 2), 7, 4))
    alone_2 = delays(tmp_path / "alone_2", delay_enable(netlist, 2, 4))
    alone_7 = delays(tmp_path / "alone_7", delay_enable(netlist, 7, 4))
    assert first["typ"][0] == pytest.approx(alone_2["typ"][0], abs=0.003)
    assert second["typ"][0] == pytest.approx(alone_7["typ"][0], abs=0.003)


def slow_all_but(netlist, fast, medium=None):
    for gate in range(10):
        if gate == medium:
            netlist = delay_enable(netlist, gate, 2)
        elif gate != fast:
            netlist = delay_enable(netlist, gate, 4)
    return netlist


def test_hold_margin_is_the_earliest_gate_in_either_order(netlist, base, tmp_path):
    first = delays(tmp_path / "first", slow_all_but(netlist, 1, 8))
    second = delays(tmp_path / "second", slow_all_but(netlist, 8, 1))
    alone_1 = delays(tmp_path / "alone_1", slow_all_but(netlist, 1))
    alone_8 = delays(tmp_path / "alone_8", slow_all_but(netlist, 8))
    assert first["typ"][1] == pytest.approx(alone_1["typ"][1], abs=0.003)
    assert second["typ"][1] == pytest.approx(alone_8["typ"][1], abs=0.003)
    assert min(alone_1["typ"][1], alone_8["typ"][1]) >= base["typ"][1] - 0.003
    every = netlist
    for gate in range(10):
        every = delay_enable(every, gate, 2)
    assert delays(tmp_path / "every", every)["typ"][1] > base["typ"][1] + 0.02


def figure(pattern, text, corner="typ"):
    found = re.search(rf"^{corner} +.*{pattern} (\S+) ns", text, re.M)
    assert found, text
    return float(found.group(1))


def test_q_setup_follows_the_data_pins(netlist, tmp_path):
    first = (tmp_path / "base")
    first.mkdir()
    (first / "sar_logic_synth.v").write_text(netlist)
    base = run_sta("sar_logic_delays.tcl", first).stdout
    flops = re.findall(r"sg13g2_dfrbpq_1 (\S+) \(\s*\.CLK\(\S+?\),\s*\.D\((\S+?)\)", netlist)
    assert flops
    slowed = netlist
    buffers = []
    for index, (flop, data) in enumerate(flops):
        slowed = re.sub(rf"(sg13g2_dfrbpq_1 {re.escape(flop)} \(\s*\.CLK\(\S+?\),\s*\.D\()"
                        rf"{re.escape(data)}\)", rf"\g<1>late_b{index})", slowed)
        buffers.append(f"  wire late_a{index};\n  wire late_b{index};\n"
                       f"  sg13g2_buf_1 late_0_{index} (.A({data}), .X(late_a{index}));\n"
                       f"  sg13g2_buf_1 late_1_{index} (.A(late_a{index}), .X(late_b{index}));\n")
    slowed = slowed.replace("endmodule", "".join(buffers) + "endmodule")
    second = (tmp_path / "slowed")
    second.mkdir()
    (second / "sar_logic_synth.v").write_text(slowed)
    result = run_sta("sar_logic_delays.tcl", second)
    assert result.returncode == 0, result.stdout + result.stderr
    added = figure("q setup", result.stdout) - figure("q setup", base)
    assert 0.04 < added < 0.2
    assert 0.04 < figure("q hold", base) - figure("q hold", result.stdout) < 0.2


def test_latch_margin_is_the_least_latch_hold_slack(netlist, tmp_path):
    (tmp_path / "sar_logic_synth.v").write_text(netlist)
    script = tmp_path / "report.tcl"
    script.write_text(f"source {ROOT / 'flow' / 'sar_logic_delays.tcl'}\n"
                      "report_checks -corner fast -path_delay min -digits 4"
                      " -to [all_registers -level_sensitive -data_pins]\n")
    env = dict(os.environ, CELL_LIB_DIR=str(LIB_DIR), RTL_BUILD=str(tmp_path))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    slack = float(re.search(r"^ +(\S+) +slack \(MET\)", result.stdout, re.M).group(1))
    assert figure("latch hold margin", result.stdout, "fast") == pytest.approx(slack, abs=0.001)
    assert 0.05 < slack < 1.0


def test_delays_refuse_a_gate_that_is_not_a_nand(netlist, tmp_path):
    instance, _ = gates(netlist)[4]
    garbled = netlist.replace(f"sg13g2_nand2_1 {instance} (", f"sg13g2_and2_1 {instance} (")
    garbled = re.sub(rf"(sg13g2_and2_1 {re.escape(instance)} \([^;]*?)\.Y\(", r"\g<1>.X(", garbled)
    (tmp_path / "sar_logic_synth.v").write_text(garbled)
    result = run_sta("sar_logic_delays.tcl", tmp_path)
    assert result.returncode != 0
    assert "not a gate" in result.stdout + result.stderr


def test_delays_refuse_a_missing_gate(netlist, tmp_path):
    instance, _ = gates(netlist)[6]
    cut = re.sub(rf"(sg13g2_nand2_1 {re.escape(instance)} \(\s*\.A\()rdy\)", r"\g<1>1'b1)", netlist)
    (tmp_path / "sar_logic_synth.v").write_text(cut)
    result = run_sta("sar_logic_delays.tcl", tmp_path)
    assert result.returncode != 0
    assert "not 10" in result.stdout + result.stderr


def test_power_reads_the_built_activity(netlist, tmp_path):
    (tmp_path / "sar_logic_synth.v").write_text(netlist)
    shutil.copy(BUILD / "sar_logic_power.vcd", tmp_path)
    result = run_sta("sar_logic_power.tcl", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figure = (tmp_path / "sar_power.txt").read_text()
    assert figure == built("sar_power.txt")
    assert 0.05 < float(figure.split("=")[-1]) < 0.3


def test_power_refuses_a_clock_pin_without_activity(netlist, tmp_path):
    (tmp_path / "sar_logic_synth.v").write_text(netlist)
    ports = {"q", "rdy", "smp", "pd", "ctrl_p", "ctrl_n", "long_settle", "done", "dready", "d"}
    vcd = built("sar_logic_power.vcd").splitlines(keepends=True)
    ports_only = [line for line in vcd
                  if not line.startswith("$var") or line.split()[4] in ports]
    assert len(ports_only) < len(vcd)
    (tmp_path / "sar_logic_power.vcd").write_text("".join(ports_only))
    result = run_sta("sar_logic_power.tcl", tmp_path)
    assert result.returncode != 0
    assert "has no activity in the VCD" in result.stdout + result.stderr

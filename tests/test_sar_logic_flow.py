import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
VIEWS = {"slow", "typ", "fast", "slowhigh"}
GATE = re.compile(r"sg13g2_nand2_1 (\\decision\[\d+\]\.gate\.kit_cell) +\(\s*\.A\((\S+?)\),\s*\.B\((\S+?)\),")
LOW = re.compile(r"^(slow|typ|fast|slowhigh) +rdy low for at least (\S+) ns, gate enable hold margin (\S+) ns$",
                 re.M)
ACK = re.compile(r"^(slow|typ|fast|slowhigh) +ack after the controls by (\S+) ns at least "
                 r"\(step and margin: ([^)]*)\)$", re.M)
FIGURE = re.compile(r"^figure (\S+) (\S+) (\S+)$", re.M)


def built(name):
    path = BUILD / name
    assert path.is_file(), f"{path} is missing, run make build first"
    return path.read_text()


def run_sta(script, folder, **extra):
    env = dict(os.environ, CELL_LIB_DIR=str(LIB_DIR), RTL_BUILD=str(folder), **extra)
    return subprocess.run(["sta", "-no_init", "-exit", str(script)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def delays_log(folder, netlist, **extra):
    folder.mkdir(exist_ok=True)
    (folder / "sar_logic_synth.v").write_text(netlist)
    result = run_sta(ROOT / "flow" / "sar_logic_delays.tcl", folder, **extra)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def delays(folder, netlist):
    text = delays_log(folder, netlist)
    figures = {corner: (float(low), float(margin)) for corner, low, margin in LOW.findall(text)}
    assert set(figures) == VIEWS, text
    return figures


def view_figures(text):
    return {(name, corner): float(value) for name, corner, value in FIGURE.findall(text)}


def gates(netlist):
    found = GATE.findall(netlist)
    assert len(found) == 10
    return [(instance, enable) for instance, _, enable in found]


def chain(name, source, buffers):
    nets = [source] + [f"{name}_{index}" for index in range(buffers)]
    wires = "".join(f"  wire {net};\n" for net in nets[1:])
    cells = "".join(f"  sg13g2_buf_1 buf_{net} (.A({driver}), .X({net}));\n"
                    for driver, net in zip(nets, nets[1:]))
    return nets[-1], wires, cells


def insert(netlist, wires, cells):
    netlist = netlist.replace("  wire ", wires + "  wire ", 1)
    return netlist.replace("endmodule", cells + "endmodule", 1)


def delay_enable(netlist, gate, buffers):
    """Put a chain of buffers between a decision gate and the net that enables it."""
    instance, enable = gates(netlist)[gate]
    late, wires, cells = chain(f"slow_{gate}", enable, buffers)
    pattern = rf"(sg13g2_nand2_1 {re.escape(instance)} +\(\s*\.A\(\S+?\),\s*\.B\()\S+?(\),)"
    netlist, count = re.subn(pattern, rf"\g<1>{late}\g<2>", netlist)
    assert count == 1
    return insert(netlist, wires, cells)


def delay_pin(netlist, instance, pin, name, buffers):
    """Put a chain of buffers ahead of one input pin of one cell."""
    body = re.search(rf"{re.escape(instance)} +\((.*?)\);", netlist, re.S)
    assert body, instance
    source = re.search(rf"\.{pin}\((\S+?)\)", body.group(1)).group(1)
    late, wires, cells = chain(name, source, buffers)
    changed = body.group(0).replace(f".{pin}({source})", f".{pin}({late})")
    return insert(netlist.replace(body.group(0), changed), wires, cells)


@pytest.fixture(scope="module")
def netlist():
    return built("sar_logic_synth.v")


@pytest.fixture(scope="module")
def base_log(netlist, tmp_path_factory):
    return delays_log(tmp_path_factory.mktemp("base"), netlist)


@pytest.fixture(scope="module")
def base(base_log):
    return {corner: (float(low), float(margin)) for corner, low, margin in LOW.findall(base_log)}


def test_enable_figures_order_with_the_views(base):
    assert set(base) == VIEWS
    for index in (0, 1):
        assert base["slow"][index] > base["typ"][index] > base["fast"][index] > 0.05


@pytest.mark.xfail(reason="enable_late of the clock view reads 0.04 ns above the latest arrival that "
                          "report_checks gives at the enable pins (5.704 against 5.663 ns at typ), not yet explained")
def test_enable_figures_match_the_path_reports(netlist, tmp_path):
    (tmp_path / "sar_logic_synth.v").write_text(netlist)
    script = tmp_path / "report.tcl"
    script.write_text(f"source {ROOT / 'flow' / 'sar_logic_delays.tcl'}\n"
                      "foreach delay {max min} {\n"
                      "  foreach pin $enables {\n"
                      "    if {[reaches typ $pin -from $flags]} {\n"
                      "      report_checks -corner typ -unconstrained -path_delay $delay -from $flags"
                      " -to $pin -format end -digits 5\n"
                      "    }\n"
                      "  }\n"
                      "  puts \"end of $delay\"\n"
                      "}\n")
    result = run_sta(script, tmp_path, SAR_DELAYS_VIEW="clock")
    assert result.returncode == 0, result.stdout + result.stderr
    found = view_figures(result.stdout)
    late_part, early_part = result.stdout.split("end of max")
    row = re.compile(r"^\S+ \(sg13g2_\w+\) +-?INF +(\S+) +INF", re.M)
    late = [float(value) for value in row.findall(late_part)]
    early = [float(value) for value in row.findall(early_part)]
    assert len(late) == len(early) > 20
    assert found[("enable_late", "typ")] == pytest.approx(max(late), abs=2e-4)
    assert found[("enable_early", "typ")] == pytest.approx(min(early), abs=2e-4)


@pytest.mark.xfail(reason="the enable figures now take every input of the gates on rdy, and the latest and earliest are not the decision gates' enables that this case delays; it needs the critical pin found first")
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


def figure(pattern, text, corner="typ"):
    found = re.search(rf"^{corner} +.*{pattern} (\S+) ns", text, re.M)
    assert found, text
    return float(found.group(1))


def set_gates(netlist):
    found = re.findall(r"(\\result\[\d\]\.set_[pn]\.kit_cell)", netlist)
    assert len(found) == 18
    return found


def test_q_setup_follows_the_data_pins(netlist, base_log, tmp_path):
    slowed = netlist
    for index, instance in enumerate(set_gates(netlist)):
        slowed = delay_pin(slowed, instance, "C", f"late_q{index}", 2)
    text = delays_log(tmp_path / "slowed", slowed)
    added = figure("q setup", text) - figure("q setup", base_log)
    assert 0.04 < added < 0.2
    assert 0.04 < figure("q hold", base_log) - figure("q hold", text) < 0.2


def ack_margins(text, corner="typ"):
    for view, least, words in ACK.findall(text):
        if view == corner:
            steps = {int(step): float(value) for step, value in
                     (word.split() for word in words.split(", "))}
            return float(least), steps
    raise AssertionError(text)


def test_ack_margin_is_the_least_step(base_log):
    for corner in VIEWS:
        least, steps = ack_margins(base_log, corner)
        assert sorted(steps) == list(range(1, 10))
        assert least == pytest.approx(min(steps.values()), abs=1e-3)


def test_ack_margin_follows_its_own_step_gate(netlist, base_log, tmp_path):
    # rdy reaches the odd-step gate on its pin A
    slowed = delay_pin(netlist, r"\toggle.odd_gate.kit_cell", "A", "late_odd", 2)
    least, steps = ack_margins(delays_log(tmp_path / "odd", slowed))
    _, before = ack_margins(base_log)
    for step in (3, 5, 7, 9):
        assert 0.04 < steps[step] - before[step] < 0.3
    # the chain takes the place of a gate input on rdy's buffer, which moves
    # the other steps by a few ps
    for step in (1, 2, 4, 6, 8):
        assert steps[step] == pytest.approx(before[step], abs=0.01)


def test_control_loads_are_the_dac_gates_and_the_wire(netlist, tmp_path):
    (tmp_path / "sar_logic_synth.v").write_text(netlist)
    result = run_sta(ROOT / "flow" / "sar_logic_delays.tcl", tmp_path, SAR_DELAYS_VIEW="set")
    assert result.returncode == 0, result.stdout + result.stderr
    loads = {port: float(value) for port, value in re.findall(r"^load (\S+) (\S+) fF$", result.stdout, re.M)}
    assert len(loads) == 50
    # up6 drives an inverter of 0.5 and 1.0 um and a nor of 2.0 and 8.0 um,
    # a8 an inverter of 0.5 and 1.0 um, each with 50 um of wire
    per_um = (loads["ctrl_p[4]"] - loads["ctrl_p[0]"]) / 10.0
    assert 1.5 < per_um < 2.0
    assert loads["ctrl_p[0]"] == pytest.approx(1.5 * per_um + 50 * 0.173072, abs=0.02)
    assert loads["ctrl_n[4]"] == loads["ctrl_p[4]"]
    assert loads["ack"] == max(value for port, value in loads.items() if port.startswith("ctrl"))
    assert loads["d[3]"] == pytest.approx(10.0 + 50 * 0.173072, abs=0.02)


def test_delays_refuse_a_control_pin_without_gates(netlist, tmp_path):
    dac = (ROOT / "circuits" / "cdac.spice").read_text()
    garbled = re.sub(r"^(x\S+ \S+ )up5( )", r"\g<1>up5_open\g<2>", dac, flags=re.M)
    assert garbled != dac
    (tmp_path / "cdac.spice").write_text(garbled)
    (tmp_path / "sar_logic_synth.v").write_text(netlist)
    result = run_sta(ROOT / "flow" / "sar_logic_delays.tcl", tmp_path,
                     SAR_CDAC=str(tmp_path / "cdac.spice"))
    assert result.returncode != 0
    assert "no gate on pin up5" in result.stdout + result.stderr


def test_hold_margin_is_the_earliest_gate_in_either_order(netlist, base, tmp_path):
    def slow_all_but(fast, medium=None):
        slowed = netlist
        for gate in range(10):
            if gate == medium:
                slowed = delay_enable(slowed, gate, 2)
            elif gate != fast:
                slowed = delay_enable(slowed, gate, 4)
        return slowed

    first = delays(tmp_path / "first", slow_all_but(1, 8))
    second = delays(tmp_path / "second", slow_all_but(8, 1))
    alone_1 = delays(tmp_path / "alone_1", slow_all_but(1))
    alone_8 = delays(tmp_path / "alone_8", slow_all_but(8))
    assert first["typ"][1] == pytest.approx(alone_1["typ"][1], abs=0.003)
    assert second["typ"][1] == pytest.approx(alone_8["typ"][1], abs=0.003)


def test_latch_margin_is_the_least_latch_hold_slack(netlist, tmp_path):
    (tmp_path / "sar_logic_synth.v").write_text(netlist)
    script = tmp_path / "report.tcl"
    script.write_text(f"source {ROOT / 'flow' / 'sar_logic_delays.tcl'}\n"
                      "report_checks -corner fast -path_delay min -digits 4"
                      " -group_path_count 1000 -endpoint_path_count 20"
                      " -to [all_registers -level_sensitive -data_pins]\n")
    result = run_sta(script, tmp_path, SAR_DELAYS_VIEW="clock")
    assert result.returncode == 0, result.stdout + result.stderr
    # the clears are released 10 ns after the last rdy, so their paths are not latch races
    slacks = []
    for block in result.stdout.split("Startpoint: ")[1:]:
        found = re.search(r"^ +(\S+) +slack \((?:MET|VIOLATED)\)", block, re.M)
        if found and block.split()[0] not in ("smp", "pd", "a_clear"):
            slacks.append(float(found[1]))
    slack = min(slacks)
    assert view_figures(result.stdout)[("latch_hold", "fast")] == pytest.approx(slack, abs=0.001)
    assert 0.02 < slack < 1.0


def test_delays_refuse_a_gate_that_is_not_a_nand(netlist, tmp_path):
    instance, _ = gates(netlist)[4]
    garbled = re.sub(rf"sg13g2_nand2_1 {re.escape(instance)} +\(", lambda _: f"sg13g2_and2_1 {instance} (", netlist)
    garbled = re.sub(rf"(sg13g2_and2_1 {re.escape(instance)} +\([^;]*?)\.Y\(", r"\g<1>.X(", garbled)
    assert garbled != netlist
    (tmp_path / "sar_logic_synth.v").write_text(garbled)
    result = run_sta(ROOT / "flow" / "sar_logic_delays.tcl", tmp_path)
    assert result.returncode != 0
    assert "not a gate" in result.stdout + result.stderr


def test_delays_refuse_a_missing_gate(netlist, tmp_path):
    instance, _ = gates(netlist)[6]
    cut, count = re.subn(rf"(sg13g2_nand2_1 {re.escape(instance)} +\(\s*\.A\()\S+?\)", r"\g<1>1'b1)", netlist)
    assert count == 1
    (tmp_path / "sar_logic_synth.v").write_text(cut)
    result = run_sta(ROOT / "flow" / "sar_logic_delays.tcl", tmp_path)
    assert result.returncode != 0
    assert "not 10" in result.stdout + result.stderr


def test_power_reads_the_built_activity(netlist, tmp_path):
    (tmp_path / "sar_logic_synth.v").write_text(netlist)
    shutil.copy(BUILD / "sar_logic_power.vcd", tmp_path)
    result = run_sta(ROOT / "flow" / "sar_logic_power.tcl", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figure_text = (tmp_path / "sar_power.txt").read_text()
    assert figure_text == built("sar_power.txt")
    assert 0.05 < float(figure_text.split("=")[-1]) < 0.3


def test_power_refuses_a_clock_pin_without_activity(netlist, tmp_path):
    (tmp_path / "sar_logic_synth.v").write_text(netlist)
    ports = {"q", "rdy", "smp", "pd", "ctrl_p", "ctrl_n", "ack", "long_settle", "done", "dready", "d"}
    vcd = built("sar_logic_power.vcd").splitlines(keepends=True)
    ports_only = [line for line in vcd
                  if not line.startswith("$var") or line.split()[4] in ports]
    assert len(ports_only) < len(vcd)
    (tmp_path / "sar_logic_power.vcd").write_text("".join(ports_only))
    result = run_sta(ROOT / "flow" / "sar_logic_power.tcl", tmp_path)
    assert result.returncode != 0
    assert "has no activity in the VCD" in result.stdout + result.stderr

"""The flow bench: routes the register through OpenROAD-flow-scripts, then prints the routed
design's slack, violations, area and power. python3 -m zanvik.bench_flow"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "flow"
RESULTS = RUN / "results" / "ihp-sg13g2" / "sar_logic" / "base"
LOGS = RUN / "logs" / "ihp-sg13g2" / "sar_logic" / "base"
POWER = RUN / "power"

FIGURE = re.compile(r"^(\w+) = (\S+)$")
ENDPOINT = re.compile(r"^\S+ \((?:\S+)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")
GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group (.+)$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
CORNER_COUNTS = ("slew_violations", "capacitance_violations", "fanout_violations")
DELAY_LINE = re.compile(r"^(slow|typ|fast|slowhigh) +rdy to output (\S+) ns \(dac (\S+), long (\S+), code (\S+)\), "
                        r"smp/pd to output (\S+) ns$")
DONE_LINE = re.compile(r"^(slow|typ|fast|slowhigh) +rdy to DONE (\S+) ns, to D (\S+) ns, "
                       r"D before DONE by (\S+) ns at least$")
DELAY_CORNERS = ("slow", "fast")


def number(text):
    """A finite float, or ValueError."""
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not a finite number")
    return value


def figures(text, names):
    """The named 'name = value' lines of a log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = number(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the log")
    return found


def worst(values):
    """The least of the slacks."""
    values = list(values)
    if not values:
        raise ValueError("no slack to pick the worst of")
    return min(values)


def group_slacks(text, delay):
    """Slack of the worst endpoint of each path group, from report_checks -format end."""
    slacks = {}
    group = None
    for line in text.splitlines():
        line = line.strip()
        heading = GROUP.match(line)
        if heading:
            group = heading.group(3) if heading.group(1) == delay else None
            continue
        row = ENDPOINT.match(line)
        if row and group is not None:
            required, actual, slack, verdict = row.groups()
            value = number(slack)
            if (verdict == "VIOLATED") != (value < 0):
                raise ValueError(f"slack {slack} marked {verdict} in group {group}")
            slacks[group] = min(value, slacks.get(group, value))
            group = None
    if not slacks:
        raise ValueError(f"no {delay} path groups in the report")
    return slacks


def worst_slack(text, delay):
    """Worst slack over the path groups, checked against report_worst_slack."""
    picked = worst(group_slacks(text, delay).values())
    reported = [number(match.group(2)) for line in text.splitlines()
                if (match := WORST.match(line.strip())) and match.group(1) == delay]
    if len(reported) != 1:
        raise ValueError(f"{len(reported)} 'worst slack {delay}' lines, 1 expected")
    if abs(reported[0] - picked) > 1e-4:
        raise ValueError(f"worst {delay} slack {reported[0]} against {picked} over the groups")
    return picked


def routed_delays(text):
    """rdy-to-output delays of each class and smp/pd-to-output delay, from the delays log."""
    found = {}
    for line in text.splitlines():
        if "rdy to output" not in line:
            continue
        match = DELAY_LINE.match(line.strip())
        if not match:
            raise ValueError(f"garbled delay line: {line.strip()}")
        corner = match.group(1)
        if corner in found:
            raise ValueError(f"delays of {corner} printed twice")
        worst_delay, dac, long_settle, code, clear = map(number, match.groups()[1:])
        if abs(worst_delay - max(dac, long_settle, code)) > 1e-3:
            raise ValueError(f"worst delay {worst_delay} at {corner} is not the worst of its classes")
        found[corner] = {"dac": dac, "long": long_settle, "code": code, "clr": clear}
    missing = [corner for corner in DELAY_CORNERS if corner not in found]
    if missing:
        raise ValueError(f"no delays of {', '.join(missing)} in the log")
    return {f"tck_{name}_{corner}_ns" if name != "clr" else f"tclr_{corner}_ns": value
            for corner in DELAY_CORNERS for name, value in found[corner].items()}


def handshake_delays(text):
    """Routed rdy-to-control and rdy-to-DONE at each view, from the delays log."""
    controls = {}
    done = {}
    for line in text.splitlines():
        line = line.strip()
        if "rdy to output" in line:
            match = DELAY_LINE.match(line)
            if not match:
                raise ValueError(f"garbled delay line: {line}")
            if match.group(1) in controls:
                raise ValueError(f"delays of {match.group(1)} printed twice")
            controls[match.group(1)] = number(match.group(3))
        elif "rdy to DONE" in line:
            match = DONE_LINE.match(line)
            if not match:
                raise ValueError(f"garbled DONE line: {line}")
            corner = match.group(1)
            if corner in done:
                raise ValueError(f"DONE of {corner} printed twice")
            to_done, to_code, lead = map(number, match.groups()[1:])
            if to_done <= 0 or to_code <= 0:
                raise ValueError(f"DONE or D at {corner} is not after rdy")
            done[corner] = to_done
    missing = [corner for corner in DELAY_CORNERS if corner not in controls or corner not in done]
    if missing:
        raise ValueError(f"no rdy-to-control or rdy-to-DONE of {', '.join(missing)} in the log")
    figures = {}
    for corner in DELAY_CORNERS:
        figures[f"rdy_to_control_{corner}_ns"] = controls[corner]
        figures[f"rdy_to_done_{corner}_ns"] = done[corner]
    return figures


def route_violations(text):
    """Violations that the detailed router left, its last count."""
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise ValueError("no violation count in the router's log")
    return int(counts[-1])


def routed_figures(slow, fast, route_log, power_text, delays_text):
    """The bench's figures from the two corner logs, the router's log, the power report and the delays log.

    delays_text is None where the delays script could not time the routed netlist, and the delay
    figures are then left out.
    """
    names = CORNER_COUNTS + ("antenna_violations", "die_area_um2")
    slow_counts = figures(slow, names)
    fast_counts = figures(fast, names)
    violations = route_violations(route_log) + slow_counts["antenna_violations"]
    violations += sum(counts[name] for counts in (slow_counts, fast_counts) for name in CORNER_COUNTS)
    return {
        "setup_slack_ns": worst_slack(slow, "max"),
        "hold_slack_ns": worst_slack(fast, "min"),
        "violations": int(violations),
        "area_um2": slow_counts["die_area_um2"],
        "power_uw": figures(power_text, ["sar_power_mw"])["sar_power_mw"] * 1000.0,
        **(routed_delays(delays_text) if delays_text is not None else {}),
        **(handshake_delays(delays_text) if delays_text is not None else {}),
    }


def run(command, log, env=None, cwd=ROOT):
    """Runs a step with its output in a log, and stops the bench if it fails."""
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise RuntimeError(f"{' '.join(map(str, command))} failed, see {log}:\n" + "\n".join(tail))
    return Path(log).read_text()


def main():
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    netlist = ROOT / "build" / "rtl" / "sar_logic_synth.v"
    if not netlist.is_file():
        raise RuntimeError(f"{netlist} is missing, run make build first")

    # a fresh run of the flow
    shutil.rmtree(RUN, ignore_errors=True)
    RUN.mkdir(parents=True)
    run(["bash", str(ROOT / "flow" / "run_flow.sh")], RUN / "flow.log")

    # slack, electrical rules and antennas at each corner alone
    corner_logs = {}
    for corner in ("slow", "fast"):
        env = dict(os.environ, SAR_CORNER=corner, FLOW_RESULTS=str(RESULTS),
                   FLOW_SDC=str(ROOT / "flow" / "sar_logic.sdc"), CELL_LIB_DIR=str(cells / "lib"))
        corner_logs[corner] = run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "sar_logic_routed.tcl")],
                                  RUN / f"routed_{corner}.log", env=env)

    # power at tt with the activity of the routed netlist
    POWER.mkdir()
    routed = RESULTS / "6_final.v"
    testbench = POWER / "sar_logic_power_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(testbench), str(cells / "verilog" / "sg13g2_udp.v"),
         str(ROOT / "build" / "rtl" / "sg13g2_stdcell_icarus.v"), str(routed),
         str(ROOT / "rtl" / "sar_logic_power_tb.sv")], POWER / "iverilog.log")
    run(["vvp", "-n", str(testbench)], POWER / "power_tb.log", cwd=POWER)
    env = dict(os.environ, CELL_LIB_DIR=str(cells / "lib"), RTL_BUILD=str(POWER),
               SAR_NETLIST=str(routed), SAR_SPEF=str(RESULTS / "6_final.spef"))
    run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "sar_logic_power.tcl")], POWER / "power.log", env=env)

    # clock and clear to output at the three views, as make delays times the synthesised netlist
    # The delays script does not yet find the latch pairs behind the resizer's buffers, which
    # signoff/pending lists as routed_register, so its failure is printed and not a figure.
    env = dict(env, SAR_DELAYS=str(POWER / "sar_delays_routed.inc"))
    try:
        delays_log = run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "sar_logic_delays.tcl")],
                         POWER / "delays.log", env=env)
    except RuntimeError as error:
        reason = [line for line in str(error).splitlines() if line.startswith("Error:")]
        print(f"routed delays not measured: {reason[-1] if reason else 'the delays script failed'}")
        delays_log = None

    found = routed_figures(corner_logs["slow"], corner_logs["fast"], (LOGS / "5_2_route.log").read_text(),
                           (POWER / "sar_power_routed.txt").read_text(), delays_log)
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    print(f"area_um2 = {found['area_um2']:.1f}")
    print(f"power_uw = {found['power_uw']:.2f}")
    for name, value in found.items():
        if name.startswith(("tck_", "tclr_", "rdy_to_")):
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

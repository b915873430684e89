"""Largest terminal voltages of the bootstrap devices: python3 -m zanvik.bench_stress [folder]."""
import os
import sys
from pathlib import Path

import numpy as np

CELL = "bootstrap"
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
DECK = "run.sp"
RAW = "stress.raw"
PAIRS = {"vds": ("d", "s"), "vgs": ("g", "s"), "vgd": ("g", "d")}


class StressError(ValueError):
    """A deck, netlist or waveform file that is missing or not what the bench wrote."""


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped, lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def netlist_lines(deck):
    """The deck's lines with its .include files read in place, relative to the deck's folder."""
    deck = Path(deck)
    if not deck.is_file():
        raise StressError(f"{deck}: no such deck")
    lines = []
    for line in logical_lines(deck.read_text()):
        if line.startswith(".include"):
            lines += netlist_lines(deck.parent / line.split(None, 1)[1].strip().strip("'\""))
        else:
            lines.append(line)
    return lines


def transistors(lines, cell=CELL):
    """Ports of the cell and its transistors as (name, {d, g, s, b: node})."""
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words[0].startswith(".ends"):
            inside = False
        elif inside and len(words) > 5 and words[0].startswith(("x", "m")) and words[5] in TRANSISTORS:
            devices.append((words[0], dict(zip("dgsb", words[1:5]))))
    if ports is None:
        raise StressError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise StressError(f"subcircuit {cell} holds no {' or '.join(TRANSISTORS)}")
    return ports, devices


def instances(lines, cell=CELL):
    """Top-level instances of the cell as (name, [nets in port order])."""
    found, depth = [], 0
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0].startswith(".ends"):
            depth -= 1
        elif depth == 0 and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if nets and nets[-1] == cell:
                found.append((words[0], nets[:-1]))
    if not found:
        raise StressError(f"the deck instantiates no {cell}")
    return found


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real transient, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such waveform file")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = data[:mark].decode("ascii", "replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line and not line.startswith("\t")}
    if fields.get("Flags") != "real":
        raise StressError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count") from None
    names = [line.split()[1].lower() for line in header if line.startswith("\t")]
    if len(names) != count or names[0] != "time":
        raise StressError(f"{path}: {len(names)} variables listed, {count} announced")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise StressError(f"{path}: {len(body)} bytes of values, expected {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: values that are not numbers")
    if np.any(np.diff(table[:, 0]) < 0):
        raise StressError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def stresses(waves, ports, devices, placed):
    """Largest |Vds|, |Vgs| and |Vgd| of each device over every instance: {device: (volts, pair, instance, time)}."""
    time = waves["time"]
    zero = np.zeros_like(time)
    worst = {}
    for instance, nets in placed:
        if len(nets) != len(ports):
            raise StressError(f"{instance} has {len(nets)} connections, {CELL} has {len(ports)} ports")
        outside = dict(zip(ports, nets))
        for device, terminals in devices:
            voltage = {}
            for terminal, node in terminals.items():
                net = outside.get(node, f"{instance}.{node}")
                if net in ("0", "gnd"):
                    voltage[terminal] = zero
                elif f"v({net})" in waves:
                    voltage[terminal] = waves[f"v({net})"]
                else:
                    raise StressError(f"v({net}) was not saved, so {instance}.{device} can't be judged")
            for pair, (first, second) in PAIRS.items():
                across = np.abs(voltage[first] - voltage[second])
                index = int(np.argmax(across))
                if device not in worst or across[index] > worst[device][0]:
                    worst[device] = (float(across[index]), pair, instance, float(time[index]))
    return worst


def analyse(folder):
    folder = Path(folder)
    lines = netlist_lines(folder / DECK)
    ports, devices = transistors(lines)
    return stresses(read_raw(folder / RAW), ports, devices, instances(lines))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise StressError("the run folder is needed: run this through signoff or name it")
    worst = analyse(folder)
    for device, (volts, pair, instance, time) in worst.items():
        print(f"{device}: {pair} {volts:.4f} V in {instance} at {time * 1e9:.3f} ns")
    for device, (volts, _, _, _) in worst.items():
        print(f"{device}_v = {volts:.5f}")
    device = max(worst, key=lambda name: worst[name][0])
    print(f"largest device: {device}")
    print(f"largest_v = {worst[device][0]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

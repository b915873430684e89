#!/usr/bin/env python3
"""Types out circuits/cdac.spice, one side of the split capacitor DAC.

The array is regular (256 unit capacitors, one switch set a group, tapered
drivers), so it is generated; the sizes below are the design and carry the
reasons.
"""
import math
import sys
from pathlib import Path

UNIT_W = 2.7          # um, unit cap_cmim side, about 11.4 fF: matching, and the span with the trim arrays on the top plate
NMOS_SINK = 0.6       # um a unit, switch to vss (vgs = vdd, strong)
PMOS_REF = 2.0        # um a unit, switch to vref; vsg is only vref, so it is wider than the sink
TG_N = 2.0            # um a unit, vcm gate n half
TG_P = 2.0            # um a unit, vcm gate p half; 4 um of gate a unit sets the
                      # vcm recovery at slow_cold, where both halves are weak
FINGER_MAX = 5.0      # um
GATE_FF_PER_UM = 1.5  # gate load estimate for driver taper
TAPER = 4.0

# (name, units, kind, control): binary groups sit at vref or vss, never vcm
GROUPS = [
    ("a8", 64, "binary", "a8"), ("a7", 32, "binary", "a7"),
    ("b8", 64, "binary", "b8"), ("b7", 32, "binary", "b7"),
    ("a6", 16, "three", "6"), ("b6", 16, "three", "6"),
    ("a5", 8, "three", "5"), ("b5", 8, "three", "5"),
    ("a4", 4, "three", "4"), ("b4", 4, "three", "4"),
    ("a3", 2, "three", "3"), ("b3", 2, "three", "3"),
    ("a2", 1, "three", "2"), ("b2", 1, "three", "2"),
    ("a1", 1, "three", "a1"), ("b1", 1, "three", "b1"),
]
PORTS = ["top", "a8", "a7", "b8", "b7", "up6", "dn6", "up5", "dn5", "up4", "dn4",
         "up3", "dn3", "up2", "dn2", "upa1", "dna1", "upb1", "dnb1",
         "pd", "vref", "vcm", "vdd", "vss"]


def mos(name, drain, gate, source, bulk, kind, width, length=0.13):
    """One kit transistor with fingers of at most FINGER_MAX and its junction areas."""
    fingers = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    finger = max(0.3, round(width / fingers, 2))
    z1, z2 = 0.34, 0.38
    if fingers == 1:
        source_area = drain_area = finger * z1
        source_perim = drain_perim = 2 * (finger + z1)
    elif fingers % 2:
        source_area = drain_area = finger * (z1 + (fingers - 1) / 2 * z2)
        source_perim = drain_perim = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
    else:
        source_area = finger * (2 * z1 + (fingers - 2) / 2 * z2)
        drain_area = finger * z2 / 2 * fingers
        source_perim = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * z1 + (fingers - 2) / 2 * z2)
        drain_perim = (finger + z2) * fingers
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return (f"x{name} {drain} {gate} {source} {bulk} {model} w={finger * fingers:.2f}u l={length}u ng={fingers} "
            f"as={source_area:.4f}p ad={drain_area:.4f}p ps={source_perim:.3f}u pd={drain_perim:.3f}u")


def inverter(name, inp, out, nwidth):
    nwidth = max(0.3, nwidth)
    return [mos(f"{name}_n", out, inp, "vss", "vss", "n", nwidth),
            mos(f"{name}_p", out, inp, "vdd", "vdd", "p", 2 * nwidth)]


def nand(name, a, b, out, nwidth):
    nwidth = max(0.3, nwidth)
    mid = f"{name}_x"
    return [mos(f"{name}_na", out, a, mid, "vss", "n", 2 * nwidth),
            mos(f"{name}_nb", mid, b, "vss", "vss", "n", 2 * nwidth),
            mos(f"{name}_pa", out, a, "vdd", "vdd", "p", 2 * nwidth),
            mos(f"{name}_pb", out, b, "vdd", "vdd", "p", 2 * nwidth)]


def nor(name, a, b, out, nwidth):
    nwidth = max(0.3, nwidth)
    mid = f"{name}_x"
    return [mos(f"{name}_na", out, a, "vss", "vss", "n", nwidth),
            mos(f"{name}_nb", out, b, "vss", "vss", "n", nwidth),
            mos(f"{name}_pa", mid, a, "vdd", "vdd", "p", 4 * nwidth),
            mos(f"{name}_pb", out, b, mid, "vdd", "p", 4 * nwidth)]


def last_stage(load_um):
    """N width of a driver's last stage for a gate load in um."""
    return max(0.3, round(load_um * GATE_FF_PER_UM / (3 * TAPER) , 2))


def drivers(control, units):
    """Tapered drivers from the register's outputs to the switch gates of all groups on one control."""
    lines = [f"* drivers {control}"]
    if control in ("a8", "a7", "b8", "b7"):
        load = units * (NMOS_SINK + PMOS_REF)
        last = last_stage(load)
        lines += inverter(f"d{control}_0", control, f"{control}_i0", 0.5)
        lines += inverter(f"d{control}_1", f"{control}_i0", f"{control}_i1", max(0.3, round(last / TAPER, 2)))
        lines += inverter(f"d{control}_2", f"{control}_i1", f"g{control}", last)
        return lines
    up, dn = (f"up{control}", f"dn{control}")
    lines += inverter(f"d{up}_0", up, f"{up}_i0", 0.5)
    lines += inverter(f"d{dn}_0", dn, f"{dn}_i0", 0.5)

    lines += ["* vcm gate, off once either switch is asked for"]
    gate_p, gate_n = last_stage(units * TG_P), last_stage(units * TG_N)
    first = max(0.5, round(gate_p / TAPER, 2))
    lines += nor(f"d{control}_t0", up, dn, f"t{control}_nor0", first)
    lines += inverter(f"d{control}_tp", f"t{control}_nor0", f"gtp{control}", gate_p)
    lines += inverter(f"d{control}_t1", f"t{control}_nor0", f"t{control}_or1", max(0.3, round(gate_n / TAPER, 2)))
    lines += inverter(f"d{control}_tn", f"t{control}_or1", f"gtn{control}", gate_n)

    lines += ["* vref and vss switches wait for the vcm gate to open, so vcm is never shorted"]
    sink = last_stage(units * NMOS_SINK)
    lines += nor(f"d{dn}_1", f"{dn}_i0", f"gtn{control}", f"gn{control}", sink)
    source = last_stage(units * PMOS_REF)
    lines += nor(f"d{up}_1", f"{up}_i0", f"gtn{control}", f"{up}_i1", max(0.3, round(source / TAPER, 2)))
    lines += inverter(f"d{up}_2", f"{up}_i1", f"gp{control}", source)
    return lines


def group(name, units, kind, control):
    bottom = f"bot_{name}"
    lines = [f"* group {name}, {units} units"]
    lines += [f"xc{name}_{index} top {bottom} cap_cmim w={UNIT_W}u l={UNIT_W}u mm_ok=1" for index in range(units)]
    lines.append(f"xw{name} {bottom} vss cparasitic c={0.5 + 0.175 * units:.2f}f")
    if kind == "binary":
        lines.append(mos(f"s{name}_n", bottom, f"g{control}", "vss", "vss", "n", units * NMOS_SINK))
        lines.append(mos(f"s{name}_p", bottom, f"g{control}", "vref", "vdd", "p", units * PMOS_REF))
    else:
        lines.append(mos(f"s{name}_n", bottom, f"gn{control}", "vss", "vss", "n", units * NMOS_SINK))
        lines.append(mos(f"s{name}_p", bottom, f"gp{control}", "vref", "vdd", "p", units * PMOS_REF))
        lines.append(mos(f"s{name}_tn", bottom, f"gtn{control}", "vcm", "vss", "n", units * TG_N))
        lines.append(mos(f"s{name}_tp", bottom, f"gtp{control}", "vcm", "vdd", "p", units * TG_P))
    return lines


def netlist():
    lines = [f"* generated by circuits/gen_cdac.py, do not edit",
             f".subckt cdac {' '.join(PORTS)}", ""]
    for name, units, kind, control in GROUPS:
        lines += group(name, units, kind, control) + [""]
    loads = {}
    for name, units, kind, control in GROUPS:
        loads[control] = loads.get(control, 0) + units
    for control, units in loads.items():
        lines += drivers(control, units) + [""]
    lines += ["* top plate clamp in power-down",
              mos("clamp", "top", "pd", "vss", "vss", "n", 0.5),
              "* top plate routing over the array",
              "xwtop top vss cparasitic c=17.5f",
              "", ".ends cdac"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("cdac.spice")
    target.write_text(netlist())

"""Parameters of the real-number model from block simulations at the bench's corner."""
import math
import os
import re
import resource
from pathlib import Path

import numpy as np

from . import comparator, spice, trim
from .waves import crossings, value_at

GROUPS = ["a8", "a7", "b8", "b7", "g6", "g5", "g4", "g3", "g2", "a1", "b1"]
UNITS = dict(zip(GROUPS, [64, 32, 64, 32, 32, 16, 8, 4, 2, 1, 1]))
TRIM_BITS = range(5)
NAMES = (["vref", "vcm"]
         + [f"cap_{side}_{group}" for side in "pn" for group in GROUPS]
         + ["cap_p_fixed", "cap_n_fixed"]
         + [f"trim_{side}_{bit}" for side in "pn" for bit in TRIM_BITS]
         + ["track_tau0", "track_tau1", "track_tau2", "track_pedestal", "track_pedestal_gain",
            "comp_offset", "comp_noise", "comp_t1mv", "comp_tau",
            "t_start", "t_clkc_fall", "t_reset", "t_settle_long", "t_settle_short", "t_done", "t_ack", "t_dac",
            "dac_tau"])
CDAC_CONTROLS = ["a8", "a7", "b8", "b7", "up6", "dn6", "up5", "dn5", "up4", "dn4",
                 "up3", "dn3", "up2", "dn2", "upa1", "dna1", "upb1", "dnb1"]
# the control that puts each group on vref; the 6 to 2 groups are the A and B halves on one control
TO_VREF = {"a8": "a8", "a7": "a7", "b8": "b8", "b7": "b7", "g6": "up6", "g5": "up5", "g4": "up4",
           "g3": "up3", "g2": "up2", "a1": "upa1", "b1": "upb1"}
SAMPLING_STATE = {"p": {"a8", "a7"}, "n": {"b8", "b7"}}
AC_HZ = 10e6
# near-Nyquist slope of the model's tone, 0.472 V single-ended at about 12.4 MHz
RAMP_V_PER_NS = 0.035
TRACK_LEVELS = (-0.4, 0.0, 0.4)
REST_SWING_V = 0.475
REST_POINTS = 9
FIGURE = re.compile(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$")


class ParameterError(ValueError):
    pass


class CpuTimer:
    """CPU time of the ngspice runs between two calls, from the children's rusage."""

    def __init__(self):
        self.spent = {}
        self._mark = self._children()

    @staticmethod
    def _children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self, name):
        now = self._children()
        self.spent[name] = self.spent.get(name, 0.0) + now - self._mark
        self._mark = now


def figures(text, names):
    """{name: value} of the named 'name = value' lines; a missing or unparsed one is an error."""
    found = {name: value for name, value in FIGURE.findall(text)}
    result = {}
    for name in names:
        if name not in found:
            raise spice.SimulationError(f"the run printed no {name}")
        value = float(found[name])
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name} is {found[name]}")
        result[name] = value
    return result


def _cdac(name, top, state, vref_node):
    ports = " ".join("hi" if control in state else "lo" for control in CDAC_CONTROLS)
    return f"x{name} {top} {ports} lo {vref_node} vcm_dc vdd 0 cdac"


def _comparator(name, inp, inn, code, vref_node, clock="lo"):
    levels = " ".join("hi" if bit else "lo" for bit in trim.bits(code))
    return f"x{name} {inp} {inn} {clock} hi q_{name} rdy_{name} {levels} {vref_node} vdd 0 comparator"


CAPACITANCE_DECK = """* top-plate capacitances of the dac, trim arrays and comparator, trim code {code}
.include "{header}"
.include "{netlist}"
vvdd vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0
vvcm vcm_dc 0 {{vcm}}
vvref vref_dc 0 {{vref}}
vvrefac vref_ac 0 dc {{vref}} ac 1

* one array, its controls and the trim code set run by run
{controls}
xdac top {control_nodes} lo vref_ac vcm_dc vdd 0 cdac
vtop top vcm_dc dc 0 ac 0
xcomp comp_p comp_n lo hi q rdy {trim_nodes} vref_ac vdd 0 comparator
vcomp_p comp_p vcm_dc dc 0 ac 0
vcomp_n comp_n vcm_dc dc 0 ac 0

* the offset bench's plate
xbenchplate plate 0 {plate}
vbenchplate plate vcm_dc dc 0 ac 1

.options method=gear reltol=1e-5
.control
{runs}
.endc
.end
"""


def capacitance_deck(header, netlist, code, vdd):
    """One array and one comparator, switched between AC runs.

    A run with one group on vref_ac gives that group's capacitance to the top plate, and trim codes
    0 and 2^k on the same runs give each trim bit. Then the top plate and each comparator input are
    driven in turn with the references quiet.
    """
    controls = [f"vcontrol_{name} control_{name} 0 0" for name in CDAC_CONTROLS]
    controls += [f"vtrim{bit} trim_{bit} 0 0" for bit in range(4, -1, -1)]
    runs = []

    def state(high_controls, trim_code):
        lines = [f"alter vcontrol_{name} dc = {vdd if name in high_controls else 0}" for name in CDAC_CONTROLS]
        for bit, level in zip(range(4, -1, -1), trim.bits(trim_code)):
            lines.append(f"alter vtrim{bit} dc = {vdd if level else 0}")
        return lines

    def measure(name, source):
        return [f"let {name} = abs(imag(i({source})))/(2*pi*{AC_HZ:g})", f'echo "{name} = $&{name}"']

    trim_codes = [0] + [1 << bit for bit in TRIM_BITS]
    for index, group in enumerate(GROUPS):
        trim_code = trim_codes[index] if index < len(trim_codes) else code
        runs += state({TO_VREF[group]}, trim_code) + [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
        runs += measure(f"c_{group}", "vtop")
        if index < len(trim_codes):
            runs += measure(f"c_trim{trim_code}_p", "vcomp_p") + measure(f"c_trim{trim_code}_n", "vcomp_n")
        if index == 0:
            runs += measure("c_bench_plate", "vbenchplate")

    runs += state(SAMPLING_STATE["p"], code)
    runs += ["alter vvrefac acmag = 0", "alter vtop acmag = 1", "alter vcomp_p acmag = 1",
             f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    runs += measure("c_array", "vtop") + measure("c_comparator_p", "vcomp_p")
    runs += ["alter vcomp_p acmag = 0", "alter vcomp_n acmag = 1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    runs += measure("c_comparator_n", "vcomp_n")

    return CAPACITANCE_DECK.format(
        code=code, header=header, netlist=netlist, controls="\n".join(controls),
        control_nodes=" ".join(f"control_{name}" for name in CDAC_CONTROLS),
        trim_nodes=" ".join(f"trim_{bit}" for bit in range(4, -1, -1)), plate=comparator.PLATE,
        runs="\n".join(runs))


REST_DECK = """* rest of each top plate (sampling switch, comparator, wiring) over the input range, trim code {code}
.include "{header}"
.include "{netlist}"
vvdd vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0
vvref vref_dc 0 {{vref}}
{instances}

.options method=gear reltol=1e-5
.control
{runs}
.endc
.end
"""


def rest_deck(header, netlist, code, vcm):
    """Each side driven in turn, with P at vcm + u and N at vcm - u as a differential input holds them.

    The comparator's input gates make this capacitance depend on the sampled voltage, and the
    charge that a side gives back on its way to vcm is the mean capacitance over that swing.
    """
    instances, runs = [], []
    for driven in "pn":
        prefix = f"rest{driven}"
        for side in "pn":
            node = f"{prefix}_{side}"
            instances += [f"v{prefix}_in{side} {prefix}_src{side} 0 dc {vcm}",
                          f"r{prefix}_in{side} {prefix}_src{side} {prefix}_in{side} 50",
                          f"x{prefix}_boot{side} {prefix}_in{side} {node} lo hi lo vdd 0 bootstrap",
                          f"x{prefix}_wire{side} {node} 0 cparasitic c=5f",
                          f"v{prefix}_{side} {node} 0 dc {vcm} ac {1 if side == driven else 0}"]
        instances.append(_comparator(f"{prefix}_comp", f"{prefix}_p", f"{prefix}_n", code, "vref_dc"))
    for index, level in enumerate(rest_levels()):
        for driven in "pn":
            prefix = f"rest{driven}"
            for side, sign in (("p", 1), ("n", -1)):
                runs += [f"alter v{prefix}_{side} dc = {vcm + sign * level:.6f}",
                         f"alter v{prefix}_in{side} dc = {vcm + sign * level:.6f}"]
        runs.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
        for driven, other in (("p", "n"), ("n", "p")):
            name, cross = f"c_rest_{driven}_{index}", f"c_cross_{driven}_{index}"
            runs += [f"let {name} = abs(imag(i(vrest{driven}_{driven})))/(2*pi*{AC_HZ:g})",
                     f'echo "{name} = $&{name}"',
                     f"let {cross} = abs(imag(i(vrest{driven}_{other})))/(2*pi*{AC_HZ:g})",
                     f'echo "{cross} = $&{cross}"']
    return REST_DECK.format(code=code, header=header, netlist=netlist, instances="\n".join(instances),
                            runs="\n".join(runs))


def rest_levels():
    """Single-ended input levels from vcm, evenly over the DC bench's inputs out to 0.95 V differential."""
    return [REST_SWING_V * (2 * index / (REST_POINTS - 1) - 1) for index in range(REST_POINTS)]


def rest_capacitance(values, side):
    """Mean of the side's rest capacitance over the swing, by the trapezoidal rule on even levels.

    The capacitance between the plates (the input pair's gates coupled through the floating
    tail in reset) is counted once more, because the plates move in opposite directions.
    """
    samples = np.array([values[f"c_rest_{side}_{index}"] + values[f"c_cross_{side}_{index}"]
                        for index in range(REST_POINTS)])
    return float((samples[1:] + samples[:-1]).sum() / (2 * (REST_POINTS - 1)))


def capacitances_from(values):
    """Model capacitances and the offset bench's side capacitances from the printed figures (F)."""
    result = {}
    for group in GROUPS:
        # both sides use the one cdac subcircuit, so they share its group capacitances
        result[f"cap_p_{group}"] = result[f"cap_n_{group}"] = values[f"c_{group}"]
    for bit in TRIM_BITS:
        # code 0 gives the P plate's coupling to vref through the idle drivers, which is no trim weight
        result[f"trim_p_{bit}"] = values[f"c_trim{1 << bit}_p"] - values["c_trim0_p"]
        result[f"trim_n_{bit}"] = values["c_trim0_n"] - values[f"c_trim{1 << bit}_n"]
    for side in "pn":
        whole = values["c_array"] + rest_capacitance(values, side)
        fixed = (whole - sum(result[f"cap_{side}_{group}"] for group in GROUPS)
                 - sum(result[f"trim_{side}_{bit}"] for bit in TRIM_BITS))
        if fixed <= 0:
            raise ParameterError(f"top plate {side}: the groups and trim arrays exceed the whole plate")
        result[f"cap_{side}_fixed"] = fixed
    for name, value in result.items():
        if value <= 0:
            raise ParameterError(f"{name} is {value:.4g} F")
    bench = {side: values["c_bench_plate"] + comparator.PLATE_PARASITIC_FF * 1e-15 + values[f"c_comparator_{side}"]
             for side in "pn"}
    return result, bench


def side_capacitance(params, side):
    return (sum(params[f"cap_{side}_{group}"] for group in GROUPS) + params[f"cap_{side}_fixed"]
            + sum(params[f"trim_{side}_{bit}"] for bit in TRIM_BITS))


def trim_shift(params, code, vref, sides):
    """Top-plate difference (P minus N) that trimen adds at a code, for side capacitances sides."""
    selected = trim.bits(code)[::-1]
    shift_p = sum(params[f"trim_p_{bit}"] for bit in TRIM_BITS if selected[bit]) / sides["p"]
    shift_n = sum(params[f"trim_n_{bit}"] for bit in TRIM_BITS if not selected[bit]) / sides["n"]
    return vref * (shift_p - shift_n)


TRACKING_DECK = """* bootstrap tracking and pedestal into the converter's top plates, the arrays as their measured capacitance
.include "{header}"
.include "{netlist}"
vvdd vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0
vvcm vcm_dc 0 {{vcm}}
vvref vref_dc 0 {{vref}}

* the operating point is taken in hold, where the boost capacitors are charged
vclks clks_src 0 pulse(0 {{vdd}} 2n 100p 100p 9.9n 40n)

* clockgen's power-down sets its copies of ack and long at the operating point, which hold leaves free
vpdclock pd_clock 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0)

{pairs}

* the held values differ by a few mV between the ramps, so the default reltol of 1e-3 is too coarse,
* and 1e-5 loses the operating point
* the floating top plates in hold leave the operating point with clockgen's copies unsolved, so every
* node gets 1 Tohm to ground (1 pA, about 1 uV on the plates over the hold)
.options method=gear reltol=1e-4 rshunt=1e12
.tran 10p 14.5n 0 20p
.control
run
meas tran t_clks when v(clks_1)={half} fall=1
let t_read = t_clks + 2n
{measures}
.endc
.end
"""


def tracking_channels():
    """(name, level, slope in V/ns) of each bootstrap, two a clockgen as in the converter."""
    low, middle, high = TRACK_LEVELS
    return [[("dcp", high, 0.0), ("dcn", low, 0.0)],
            [("rampp", high, RAMP_V_PER_NS), ("rampn", low, -RAMP_V_PER_NS)],
            [("dcm", middle, 0.0), ("rampm", middle, RAMP_V_PER_NS)]]


def tracking_deck(header, netlist, vdd, array_f, sample_ns=12.05):
    pairs, measures = [], []
    for index, pair in enumerate(tracking_channels(), 1):
        lines = [f"* pair {index}",
                 f"rclks{index} clks_src clks_{index} 100",
                 f"xclock{index} clks_{index} pd_clock lo lo lo lo smp_{index} smpb_{index} trimen_{index} clkc_{index} vdd 0 clockgen",
                 f"xwsmp{index} smp_{index} 0 cparasitic c=20f",
                 f"xwsmpb{index} smpb_{index} 0 cparasitic c=20f"]
        tops = []
        for side, (name, level, slope) in zip("pn", pair):
            source = f"{{vcm+{level}}}"
            if slope:
                early, late = sample_ns - 3.0, sample_ns + 2.0
                source = (f"pwl(0 {{vcm+{level - 3.0 * slope:.6f}}} {early}n {{vcm+{level - 3.0 * slope:.6f}}} "
                          f"{late}n {{vcm+{level + 2.0 * slope:.6f}}})")
            top = f"top_{name}"
            tops.append(top)
            lines += [f"v{name} src_{name} 0 {source}",
                      f"r{name} src_{name} in_{name} 50",
                      f"xboot_{name} in_{name} {top} smp_{index} smpb_{index} lo vdd 0 bootstrap",
                      f"xarray_{name} {top} 0 cparasitic c={array_f:.6e}",
                      f"xwire_{name} {top} 0 cparasitic c=5f"]
            measures += [f"meas tran held_{name} find v({top}) at=$&t_read",
                         f'echo "held_{name} = $&held_{name}"']
        # comparator held in reset with trimen low, so neither kickback nor trim reaches the plates
        lines.append(f"xcomp{index} {tops[0]} {tops[1]} lo lo q{index} rdy{index} lo lo lo lo lo vref_dc vdd 0 comparator")
        pairs.append("\n".join(lines))
    measures.append('echo "t_clks = $&t_clks"')
    return TRACKING_DECK.format(header=header, netlist=netlist, half=vdd / 2, pairs="\n\n".join(pairs),
                                measures="\n".join(measures)), sample_ns


def tracking_from(values, vcm, sample_ns):
    """tau0..tau2 (CLKS at the pin falling as the sampling instant), pedestal and its gain."""
    t_clks = values["t_clks"]
    channels = {name: (level, slope) for pair in tracking_channels() for name, level, slope in pair}
    levels, delays, pedestals = [], [], []
    for dc, ramp in (("dcp", "rampp"), ("dcn", "rampn"), ("dcm", "rampm")):
        level, slope = channels[ramp]
        held_dc, held_ramp = values[f"held_{dc}"], values[f"held_{ramp}"]
        # the ramp crosses the level at sample_ns, and the plate holds vin(t_clks - tau)
        delays.append(t_clks - sample_ns * 1e-9 - (held_ramp - held_dc) / (slope * 1e9))
        levels.append(level)
        pedestals.append(held_dc - vcm - level)
    tau2, tau1, tau0 = np.polyfit(levels, delays, 2)
    gain = (pedestals[0] - pedestals[1]) / (levels[0] - levels[1])
    return {"track_tau0": float(tau0), "track_tau1": float(tau1), "track_tau2": float(tau2),
            "track_pedestal": float(np.mean(pedestals)), "track_pedestal_gain": float(gain)}, {"pedestal_gain": gain, "pedestals": dict(zip(levels, pedestals)),
                                                          "delays": dict(zip(levels, delays))}


NOISE_TRIM = re.compile(r"(?m)^\.param trimbit4=\S+ trimbit3=\S+ trimbit2=\S+ trimbit1=\S+ trimbit0=\S+$")


def noise_deck(header, netlist, code):
    """The comparator noise deck on the bench's own netlist, at the converter's trim code."""
    text = (spice.ROOT / "benches" / "comparator_noise.sp").read_text()
    include = ".include circuits/comparator.spice"
    if text.count(include) != 1 or len(NOISE_TRIM.findall(text)) != 1:
        raise spice.SimulationError("benches/comparator_noise.sp no longer includes circuits/comparator.spice "
                                    "once with one line of trim bits")
    bits = " ".join(f"trimbit{4 - index}={int(level)}" for index, level in enumerate(trim.bits(code)))
    text = NOISE_TRIM.sub(f".param {bits}", text)
    return text.replace(include, f'.include "{header}"\n.include "{netlist}"')


def noise_from(text):
    """comp_noise in V rms from the .noise estimate of the comparator's input pair."""
    value = figures(text, ["comparator_noise_uv_rms"])["comparator_noise_uv_rms"]
    if value <= 0:
        raise ParameterError(f"comparator noise of {value} uV rms")
    return value * 1e-6


# waveforms of a converter run that the loop timing is read from
TIMING_SIGNALS = ["clkc", "rdy", "ack", "topp", "topn", "vref", "vcm"]
TIMING_SAVES = ["v(xdut.clkc)", "v(xdut.rdy)", "v(xdut.ack)", "v(xdut.topp)", "v(xdut.topn)", "v(vref)", "v(vcm)"]
DECISIONS = 10
LONG_STEPS = 3
# moves of at least 5 LSB, whose 10 % remainder stands clear of the plate's ringing
SETTLING_MOVE_V = 10e-3


def move_crossings(time, difference, begin, end, before, final):
    """Times at which the plate difference has covered half and 90 % of a move, or None.

    The move goes from before to final, starts after begin and is read up to end; a move that
    does not reach 90 % by end gives None.
    """
    window = (time > begin) & (time < end)
    span, values = time[window], difference[window]
    sign = 1.0 if final > before else -1.0
    found = []
    for share in (0.5, 0.9):
        level = before + share * (final - before)
        past = np.nonzero(sign * (values - level) > 0)[0]
        if past.size == 0 or past[0] == 0:
            return None
        k = past[0]
        found.append(span[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (span[k] - span[k - 1]))
    return tuple(found)


def ack_toggles(edges, ready, clock, end):
    """The one ack edge of each of steps 1 to 9, between rdy rising and the next comparator clock.

    The tenth decision must leave ack alone up to the conversion's end. A step with no edge or
    with more than one, or an edge after the tenth, is an error.
    """
    toggles = []
    for index in range(DECISIONS):
        stop = clock[index + 1] if index + 1 < DECISIONS else end
        moved = edges[(edges > ready[index]) & (edges < stop)]
        if index + 1 < DECISIONS and moved.size != 1:
            raise ParameterError(f"ack moved {moved.size} times after decision {index + 1} at "
                                 f"{ready[index] * 1e9:.3f} ns")
        if index + 1 == DECISIONS and moved.size:
            raise ParameterError(f"ack moved after the tenth decision at {ready[index] * 1e9:.3f} ns")
        if moved.size:
            toggles.append(float(moved[0]))
    return toggles


def loop_timing(waves, vdd, offset, skip=1):
    """Loop delays, decision fit, the DAC's delay and time constant, vref and vcm from a converter run.

    waves holds clks, done, clkc, rdy, ack, topp, topn, vref and vcm; the first skip conversions
    are left out because the first starts from the operating point. The settling delays run
    from the later of rdy falling and ack toggling, and the DAC's delay from ack, which moves
    with the controls of its step.
    """
    level = vdd / 2
    starts = crossings(waves["clks"], level, rising=False)
    ends = crossings(waves["clks"], level, rising=True)
    clock_rise = crossings(waves["clkc"], level, rising=True)
    clock_fall = crossings(waves["clkc"], level, rising=False)
    ready_rise = crossings(waves["rdy"], level, rising=True)
    ready_fall = crossings(waves["rdy"], level, rising=False)
    done_rise = crossings(waves["done"], level, rising=True)
    ack_edges = np.sort(np.concatenate([crossings(waves["ack"], level, rising=True),
                                        crossings(waves["ack"], level, rising=False)]))
    top_p, top_n = waves["topp"], waves["topn"]

    def difference(instant):
        return value_at(top_p, instant) - value_at(top_n, instant)

    figures_by_name = {name: [] for name in ("t_start", "t_clkc_fall", "t_reset", "t_settle_long",
                                             "t_settle_short", "t_done", "t_ack", "vref", "vcm")}
    decision_inputs, decision_times, taus, delays = [], [], [], []
    plate_time = top_p[0]
    plate_difference = top_p[1] - np.interp(plate_time, *top_n)
    conversions = 0
    for start in starts[skip:]:
        later = ends[ends > start]
        if later.size == 0:
            break
        end = later[0]
        inside = lambda edges: edges[(edges > start) & (edges < end)]
        rise, fall, ready, unready = inside(clock_rise), inside(clock_fall), inside(ready_rise), inside(ready_fall)
        done = inside(done_rise)
        if rise.size < DECISIONS or ready.size < DECISIONS or done.size != 1:
            raise ParameterError(f"conversion at {start * 1e9:.1f} ns: {rise.size} comparator clocks, "
                                 f"{ready.size} decisions and {done.size} DONE pulses")
        toggles = ack_toggles(ack_edges, ready, rise, end)
        conversions += 1
        figures_by_name["t_start"].append(rise[0] - start)
        figures_by_name["t_done"].append(done[0] - ready[DECISIONS - 1])
        for index in range(DECISIONS):
            decision_inputs.append(abs(difference(rise[index]) + offset))
            decision_times.append(ready[index] - rise[index])
        for index in range(DECISIONS - 1):
            clock_down = fall[fall > ready[index]][0]
            ready_down = unready[unready > clock_down][0]
            figures_by_name["t_clkc_fall"].append(clock_down - ready[index])
            figures_by_name["t_reset"].append(ready_down - clock_down)
            figures_by_name["t_ack"].append(toggles[index] - ready[index])
            settle = rise[index + 1] - max(ready_down, toggles[index])
            figures_by_name["t_settle_long" if index < LONG_STEPS else "t_settle_short"].append(settle)

            # the move that ready[index] starts: the drivers' delay after the controls, then an
            # exponential, read from where the plate difference covers half and 90 % of it
            before = difference(ready[index])
            final = difference(ready[index + 1])
            if abs(final - before) < SETTLING_MOVE_V:
                continue
            covered = move_crossings(plate_time, plate_difference, ready[index], rise[index + 1], before, final)
            if covered is None:
                continue
            half, most = covered
            constant = (most - half) / math.log(5)
            taus.append(constant)
            delays.append(half - toggles[index] - constant * math.log(2))
        window = (waves["vref"][0] >= start) & (waves["vref"][0] <= ready[DECISIONS - 1])
        figures_by_name["vref"].append(float(np.mean(waves["vref"][1][window])))
        figures_by_name["vcm"].append(float(np.mean(waves["vcm"][1][window])))
    if not conversions:
        raise ParameterError("no whole conversion in the record")

    if not taus:
        raise ParameterError("no DAC move covered 90 % of its swing before the next comparator clock")

    result = {name: float(np.mean(values)) for name, values in figures_by_name.items()}
    inputs = np.array(decision_inputs)
    usable = inputs > 1e-5
    if usable.sum() < 2 or np.ptp(inputs[usable]) == 0:
        raise ParameterError("too few decisions with a plate difference to fit the decision time")
    logs = np.log(1e-3 / inputs[usable])
    tau, t1mv = np.polyfit(logs, np.array(decision_times)[usable], 1)
    if tau <= 0:
        raise ParameterError(f"decision time does not grow as the input falls (slope {tau:.3g} s)")
    result["comp_t1mv"], result["comp_tau"] = float(t1mv), float(tau)
    result["t_dac"], result["dac_tau"] = float(np.median(delays)), float(np.median(taus))
    return result, {"conversions": conversions, "decisions": int(usable.sum()), "settling_moves": len(taus)}


def offset_alone(measured_mv, params, code, vref, bench_sides):
    """comp_offset, the voltage that the model adds to the top-plate difference before its sign is taken.

    The comparator alone is balanced at the offset bench's input at the code plus the shift that
    the trim arrays add in that bench, and comp_offset is minus that difference.
    """
    return -(measured_mv / 1000 + trim_shift(params, code, vref, bench_sides))


def write(params, path, notes=()):
    missing = [name for name in NAMES if name not in params]
    extra = [name for name in params if name not in NAMES]
    if missing or extra:
        raise ParameterError(f"parameters missing {missing}, unknown {extra}")
    lines = [f"# {note}" for note in notes]
    lines += [f"{name} {params[name]:.9e}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in NAMES or fields[0] in params:
            raise ParameterError(f"{path}:{number}: unreadable line {line!r}")
        params[fields[0]] = float(fields[1])
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ParameterError(f"{path}: no {', '.join(missing)}")
    return params


class Extraction:
    """The block runs of one bench, in its folder, with the CPU time of each."""

    def __init__(self, folder, header, netlist, vref, vcm, vdd):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.vref, self.vcm, self.vdd = vref, vcm, vdd
        self.timer = CpuTimer()
        self.params, self.notes = {}, {}

    def capacitances(self, code):
        output = spice.run(self.folder, "model_capacitance", capacitance_deck(self.header, self.netlist, code, self.vdd))
        names = ([f"c_{group}" for group in GROUPS] + [f"c_trim{c}_{s}" for c in [0, 1, 2, 4, 8, 16] for s in "pn"]
                 + ["c_array", "c_comparator_p", "c_comparator_n", "c_bench_plate"])
        values = figures(output, names)
        output = spice.run(self.folder, "model_rest", rest_deck(self.header, self.netlist, code, self.vcm))
        values.update(figures(output, [f"c_{kind}_{side}_{index}" for kind in ("rest", "cross") for side in "pn"
                                       for index in range(REST_POINTS)]))
        self.notes["rest"] = {side: rest_capacitance(values, side) for side in "pn"}
        self.notes["cross"] = {side: values[f"c_cross_{side}_{REST_POINTS // 2}"] for side in "pn"}
        caps, self.bench_sides = capacitances_from(values)
        self.array_f = values["c_array"]
        self.params.update(caps)
        self.timer.lap("capacitance")

    def tracking(self):
        text, sample_ns = tracking_deck(self.header, self.netlist, self.vdd, self.array_f)
        output = spice.run(self.folder, "model_tracking", text)
        names = ["t_clks"] + [f"held_{name}" for pair in tracking_channels() for name, _, _ in pair]
        values, self.notes["tracking"] = tracking_from(figures(output, names), self.vcm, sample_ns)
        self.params.update(values)
        self.timer.lap("tracking")

    def noise(self):
        deck = noise_deck(self.header, self.netlist, self.code)
        self.params["comp_noise"] = noise_from(spice.run(self.folder, "model_noise", deck))
        self.timer.lap("noise")

    def offset(self, code):
        measured = comparator.offsets([code], self.folder, self.header, self.netlist, tag="model_offset")[code]
        self.params["comp_offset"] = offset_alone(measured, self.params, code, self.vref, self.bench_sides)
        self.notes["offset_measured_mv"] = measured
        self.timer.lap("offset")

    def timing(self, waves, skip=1):
        values, self.notes["timing"] = loop_timing(waves, self.vdd, self.params["comp_offset"], skip)
        self.params.update(values)

    def report(self):
        return "\n".join(f"{name} = {self.params[name]:.6g}" for name in NAMES if name in self.params)

    def describe(self):
        """Lines on what the parameters leave out or were derived from."""
        tracking = self.notes["tracking"]
        lines = [f"offset bench input at code {self.code}: {self.notes['offset_measured_mv']:+.3f} mV, so the comparator "
                 f"alone is balanced at a plate difference of {-self.params['comp_offset'] * 1e3:+.3f} mV "
                 f"(comp_offset is added to the plate difference before its sign is taken)",
                 "tracking delay (ns) at " + ", ".join(f"{level:+.2f} V: {delay * 1e9:.4f}"
                                                     for level, delay in tracking["delays"].items()),
                 "pedestal (mV) at " + ", ".join(f"{level:+.2f} V: {step * 1e3:.3f}"
                                                 for level, step in tracking["pedestals"].items()),
                 f"pedestal differential gain {tracking['pedestal_gain'] * 100:+.4f} %",
                 "capacitance between the top plates {:.2f} fF, counted twice in each fixed capacitance".format(
                     self.notes["cross"]["p"] * 1e15)]
        if "timing" in self.notes:
            timing = self.notes["timing"]
            lines.append(f"loop timing from {timing['conversions']} conversions of the converter, "
                         f"{timing['decisions']} decisions, t_dac and dac_tau from {timing['settling_moves']} moves, "
                         f"each settling delay from the later of rdy falling and ack toggling")
        return "\n".join(lines)

    def run_blocks(self, code):
        self.code = code
        self.capacitances(code)
        self.offset(code)
        self.noise()
        self.tracking()

    def file_notes(self):
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        notes = [f"block simulations at {corner}, trim code {self.code}",
                 "comp_noise is an estimate from .noise of the comparator's netlist at its evaluation point, "
                 "because ngspice has no periodic noise analysis and its devices are silent in transient",
                 "t_ack is rdy rising to ack, which the controls share, and t_dac runs from ack to the DAC's move",
                 "comp_offset is added to the top-plate difference (P minus N) before its sign is taken: minus the "
                 "offset bench's input at the trim code and minus the trim arrays' shift in that bench",
                 "track_tau is referred to CLKS falling at the macro's pin"]
        return notes

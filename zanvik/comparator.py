"""Input-referred offset of the comparator alone at a list of trim codes, in one transient.

The comparator sits between two 2.5 pF top-plate capacitors at vcm, fed through 50 ohm.
For each code a segment of STEPS decisions bisects the differential input: after every
decision an integrator in the testbench moves the input by half the previous move, down
when q says P was higher. The input left at the end of the segment is the offset.
"""
import re

from . import spice, trim
from .trim import CODES

FIRST_MOVE_MV = 20.0
STEPS = 12
PERIOD_NS = 4.0
SETTLE_NS = 40.0
SEGMENT_NS = SETTLE_NS + STEPS * PERIOD_NS + 2.0
WINDOW = (3.1, 3.9)
INTEGRATOR_PF = 1.0

DECK = """* comparator offset at trim codes {codes}
.include "{header}"
{overrides}
.include "{netlist}"
.param planted={planted}
vdd vdd 0 {{vdd}}
bip inp_src 0 v={{vcm}}+v(acc)/2+{{planted}}/2
bin inn_src 0 v={{vcm}}-v(acc)/2-{{planted}}/2
rip inp_src inp 50
rin inn_src inn 50
cip inp 0 2.5p
cin inn 0 2.5p
vclk clk_src 0 pulse(0 {{vdd}} 1n 50p 50p 1.95n {period}n)
rclk clk_src clk 100
{trim_sources}
xcomp inp inn clk q rdy t4 t3 t2 t1 t0 vdd 0 comparator

* testbench bisection: integrator, move sizes, update window and reset
cacc acc 0 {integrator}p
vwindow window 0 pulse(0 1 {window_start}n 50p 50p {window_width}n {period}n)
vmove move 0 pwl({moves})
bmove 0 acc i=-v(window)*{gain}*v(move)*tanh(40*(v(q)-{{vdd/2}}))
vreset reset 0 pwl({resets})
sreset acc 0 reset 0 resetswitch
.model resetswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.options method=trap reltol=1e-3
.tran 50p {stop}n
.control
run
{measures}
.endc
.end
"""


def _trim_sources(codes):
    lines = []
    for bit in range(4, -1, -1):
        points = []
        for index, code in enumerate(codes):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            start = index * SEGMENT_NS - 1.5 if index else 0.0
            points += [f"{max(start, 0.0) + (0.05 if index else 0.0):.2f}n {level}",
                       f"{(index + 1) * SEGMENT_NS - 1.6:.2f}n {level}"]
        lines.append(f"vt{bit} t{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def _moves(count):
    """Move sizes: zero through each segment's settling and reset, then halving once a decision."""
    points = ["0n 0"]
    for index in range(count):
        begin = index * SEGMENT_NS + SETTLE_NS
        points += [f"{begin - 2.0:.2f}n 0", f"{begin + 1.9:.2f}n 0"]
        for step in range(STEPS):
            start = begin + step * PERIOD_NS
            size = FIRST_MOVE_MV / 1000 / 2 ** step
            points += [f"{start + 2.0:.2f}n {size:.9g}", f"{start + 3.95:.2f}n {size:.9g}"]
    return " ".join(points)


def _resets(count):
    points = ["0 0"]
    for index in range(count):
        start = index * SEGMENT_NS + SETTLE_NS - 1.6
        points += [f"{start:.2f}n 0", f"{start + 0.05:.2f}n 1", f"{start + 0.8:.2f}n 1", f"{start + 0.85:.2f}n 0"]
    return " ".join(points)


def read_instant_ns(index):
    """Where the bisection of segment index has ended and its input is read."""
    return (index + 1) * SEGMENT_NS - 1.8


def deck(codes, header, netlist, search_conditions=False, planted_mv=0.0):
    """A deck that prints offset_code_N in volts for every code; search_conditions runs at 1.2 V and 27 C."""
    codes = list(codes)
    width = WINDOW[1] - WINDOW[0]
    measures = "\n".join(
        f"meas tran offset_code_{code} find v(acc) at={read_instant_ns(index):.2f}n"
        for index, code in enumerate(codes))
    return DECK.format(
        codes=" ".join(map(str, codes)), header=header, netlist=netlist,
        overrides=".temp 27\n.param vdd=1.2" if search_conditions else "",
        planted=planted_mv / 1000, period=PERIOD_NS, trim_sources=_trim_sources(codes),
        integrator=INTEGRATOR_PF, window_start=WINDOW[0], window_width=width - 0.05,
        gain=INTEGRATOR_PF * 1e-12 / (width * 1e-9), moves=_moves(len(codes)), resets=_resets(len(codes)),
        stop=len(codes) * SEGMENT_NS, measures=measures)


def parse_offsets(text, codes):
    offsets = {}
    for code in codes:
        match = re.search(rf"(?m)^offset_code_{code}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise ValueError(f"no offset printed for trim code {code}")
        offsets[code] = float(match[1]) * 1000
    return offsets


def offsets(codes, folder, header, netlist, search_conditions=False, planted_mv=0.0, tag="offset"):
    """Run the deck in folder and return {code: offset in mV}."""
    codes = list(codes)
    if not codes or any(not 0 <= code < CODES for code in codes):
        raise ValueError("trim codes lie in 0 to 31")
    output = spice.run(folder, tag, deck(codes, header, netlist, search_conditions, planted_mv))
    return parse_offsets(output, codes)


def search_code(folder, header, netlist, planted_mv=0.0):
    """The production trim search at 1.2 V and 27 C: (code, {code: offset in mV} of the codes tried)."""

    def offset_at(code):
        return offsets([code], folder, header, netlist, search_conditions=True,
                       planted_mv=planted_mv, tag=f"search{code}_{planted_mv:+g}")[code]

    return trim.search(offset_at)

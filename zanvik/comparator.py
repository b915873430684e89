"""Input-referred offset of the comparator alone at a list of trim codes, in one transient.

The comparator sits between two floating plates of the DAC's capacitance. In every cycle a
testbench switch samples the plates from the bisection input, opens, trimen rises and the
comparator decides, as in the first decision of a conversion. After every decision an
integrator in the testbench moves the input by half the previous move, down when q says P was
higher. The input left at the end of a code's segment is the offset at that code.
"""
import re

from . import spice, trim
from .trim import CODES

FIRST_MOVE_MV = 20.0
STEPS = 9
LEAD_CYCLES = 1
# codes after the first start from the previous code's offset, about one trim step away;
# the new code is set while the plates are sampled, so no cycle is lost
TRACK_MOVE_MV = 1.5
TRACK_STEPS = 5
TRACK_LEAD_CYCLES = 0
PERIOD_NS = 4.0
MAX_STEP_NS = 0.3
RETRY_MAX_STEP_NS = 0.2
# cycle: sampling switch closed to SAMPLE_END, trimen high, comparator clock, integrator window;
# the clock follows trimen by the converter's start delay
SAMPLE_END = 0.8
TRIMEN = (0.85, 3.8)
CLOCK = (1.75, 3.35)
WINDOW = (3.4, 3.85)
INTEGRATOR_PF = 1.0
# one side of the dac: 256 units of 2.7 um and the rest of the top plate (switch, clamp, wiring)
PLATE = "cap_cmim w=43.2u l=44.9u mm_ok=0"
PLATE_PARASITIC_FF = 45


class Segment:
    """One code's bisection: lead cycles with no move, then halving moves from first_move_mv."""

    def __init__(self, code, start_ns, tracking):
        self.code = code
        self.start_ns = start_ns
        self.tracking = tracking
        self.lead = TRACK_LEAD_CYCLES if tracking else LEAD_CYCLES
        self.steps = TRACK_STEPS if tracking else STEPS
        self.first_move_mv = TRACK_MOVE_MV if tracking else FIRST_MOVE_MV
        self.end_ns = start_ns + (self.lead + self.steps) * PERIOD_NS

    def reach_mv(self):
        """Largest distance the bisection can move the input from where it starts."""
        return self.first_move_mv * (2 - 2 ** (1 - self.steps))

    def read_ns(self):
        """After the last window has closed, before the next code is set."""
        return self.end_ns - 0.05


def plan(codes):
    codes = list(codes)
    segments, start = [], 0.0
    for index, code in enumerate(codes):
        segments.append(Segment(code, start, tracking=index > 0 and abs(code - codes[index - 1]) == 1))
        start = segments[-1].end_ns
    return segments


DECK = """* comparator offset at trim codes {codes}
.include "{header}"
{overrides}
.include "{netlist}"
.param planted={planted}
vdd vdd 0 {{vdd}}
* ideal reference, because the trim arrays' charge moves the converter's bank by only 0.1 % of the injection
vref vref 0 {{vref}}
bip inp_src 0 v={{vcm}}+v(acc)/2+{{planted}}/2
bin inn_src 0 v={{vcm}}-v(acc)/2-{{planted}}/2
rip inp_src inp_sw 50
rin inn_src inn_sw 50
ssp inp_sw inp sample 0 sampleswitch
ssn inn_sw inn sample 0 sampleswitch
.model sampleswitch sw vt=0.5 vh=0.1 ron=20 roff=1e12
xplatep inp 0 {plate}
xplaten inn 0 {plate}
cwirep inp 0 {parasitic}f
cwiren inn 0 {parasitic}f
vsample sample 0 pulse(1 0 {sample_end}n 50p 50p {sample_open}n {period}n)
vtrimen trimen_src 0 pulse(0 {{vdd}} {trimen_start}n 50p 50p {trimen_width}n {period}n)
rtrimen trimen_src trimen 100
vclk clk_src 0 pulse(0 {{vdd}} {clock_start}n 50p 50p {clock_width}n {period}n)
rclk clk_src clk 100
{trim_sources}
xcomp inp inn clk trimen q rdy t4 t3 t2 t1 t0 vref vdd 0 comparator
cq q 0 5f
crdy rdy 0 10f

* testbench bisection: integrator, move sizes, update window and reset
cacc acc 0 {integrator}p
vwindow window 0 pulse(0 1 {window_start}n 50p 50p {window_width}n {period}n)
vmove move 0 pwl({moves})
bmove 0 acc i=-v(window)*{gain}*v(move)*tanh(40*(v(q)-{{vdd/2}}))
vreset reset 0 pwl({resets})
sreset acc 0 reset 0 resetswitch
.model resetswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* reltol of 1e-3 moved the offsets by up to 2 mV
.options method=gear reltol=1e-4
.tran 0.1n {stop}n 0 {max_step}n
.control
run
{measures}
.endc
.end
"""


def _trim_sources(segments):
    lines = []
    for bit in range(4, -1, -1):
        points = []
        for index, segment in enumerate(segments):
            level = "{vdd}" if (segment.code >> bit) & 1 else "0"
            points += [f"{segment.start_ns + 0.2 if index else 0.0:.2f}n {level}",
                       f"{segment.end_ns + 0.1:.2f}n {level}"]
        lines.append(f"vt{bit} t{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def _moves(segments):
    """Move sizes: zero through each segment's lead cycles, then halving once a decision."""
    points = ["0n 0"]
    for segment in segments:
        begin = segment.start_ns + segment.lead * PERIOD_NS
        if segment.lead:
            points += [f"{begin - 0.2:.2f}n 0"]
        for step in range(segment.steps):
            start = begin + step * PERIOD_NS
            size = segment.first_move_mv / 1000 / 2 ** step
            points += [f"{start + WINDOW[0] - 0.3:.2f}n {size:.9g}", f"{start + WINDOW[1] + 0.07:.2f}n {size:.9g}"]
        points += [f"{segment.end_ns - 0.04:.2f}n 0"]
    return " ".join(points)


def _resets(segments):
    """The integrator is emptied in the first cycle of a segment that does not track."""
    points = ["0 0"]
    for segment in segments:
        if segment.tracking:
            continue
        start = segment.start_ns + 0.3
        points += [f"{start:.2f}n 0", f"{start + 0.05:.2f}n 1", f"{start + 0.6:.2f}n 1", f"{start + 0.65:.2f}n 0"]
    return " ".join(points)


def deck(codes, header, netlist, search_conditions=False, planted_mv=0.0, max_step_ns=MAX_STEP_NS):
    """A deck that prints offset_code_N in volts for every code; search_conditions runs at 1.2 V and 27 C."""
    codes = list(codes)
    segments = plan(codes)
    width = WINDOW[1] - WINDOW[0]
    measures = "\n".join(f"meas tran offset_code_{segment.code} find v(acc) at={segment.read_ns():.2f}n"
                         for segment in segments)
    return DECK.format(
        codes=" ".join(map(str, codes)), header=header, netlist=netlist,
        overrides=".temp 27\n.param vdd=1.2" if search_conditions else "",
        planted=planted_mv / 1000, period=PERIOD_NS, trim_sources=_trim_sources(segments),
        plate=PLATE, parasitic=PLATE_PARASITIC_FF,
        sample_end=SAMPLE_END, sample_open=PERIOD_NS - SAMPLE_END - 0.2,
        trimen_start=TRIMEN[0], trimen_width=TRIMEN[1] - TRIMEN[0] - 0.05,
        clock_start=CLOCK[0], clock_width=CLOCK[1] - CLOCK[0] - 0.05,
        integrator=INTEGRATOR_PF, window_start=WINDOW[0], window_width=width - 0.05,
        gain=INTEGRATOR_PF * 1e-12 / (width * 1e-9), moves=_moves(segments), resets=_resets(segments),
        stop=segments[-1].end_ns + 0.5, measures=measures, max_step=max_step_ns)


def parse_offsets(text, codes):
    """{code: offset in mV}, checked against the reach of each code's bisection."""
    offsets = {}
    previous = 0.0
    for segment in plan(codes):
        match = re.search(rf"(?m)^offset_code_{segment.code}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise ValueError(f"no offset printed for trim code {segment.code}")
        value = float(match[1]) * 1000
        if not segment.tracking:
            previous = 0.0
        if abs(value - previous) > 0.95 * segment.reach_mv():
            raise ValueError(f"offset at code {segment.code} ({value:.3f} mV) lies at the end of its "
                             f"bisection's reach of {segment.reach_mv():.2f} mV from {previous:.3f} mV")
        offsets[segment.code] = previous = value
    return offsets


def offsets(codes, folder, header, netlist, search_conditions=False, planted_mv=0.0, tag="offset"):
    """Run the deck in folder and return {code: offset in mV}."""
    codes = list(codes)
    if not codes or any(not 0 <= code < CODES for code in codes):
        raise ValueError("trim codes lie in 0 to 31")
    try:
        output = spice.run(folder, tag, deck(codes, header, netlist, search_conditions, planted_mv))
    except spice.TimestepError as stop:
        # about one long run in twenty stalls in a near-metastable decision; another step sequence passes it
        print(f"{tag}: the run stopped on its time step at {stop.at:.2f} ns, repeated with a {RETRY_MAX_STEP_NS} ns maximum step")
        output = spice.run(folder, f"{tag}_retry", deck(codes, header, netlist, search_conditions, planted_mv, RETRY_MAX_STEP_NS))
    return parse_offsets(output, codes)


def search_code(folder, header, netlist, planted_mv=0.0):
    """The production trim search at 1.2 V and 27 C: (code, {code: offset in mV} of the codes tried)."""

    def offsets_at(codes):
        return offsets(codes, folder, header, netlist, search_conditions=True,
                       planted_mv=planted_mv, tag=f"search{'_'.join(map(str, codes))}_{planted_mv:+g}")

    return trim.search_by_line(offsets_at)

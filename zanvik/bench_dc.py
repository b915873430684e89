"""The dc bench: trim search, then 16 DC conversions after trim with inputs beside the
decisions of steps 1 and 2, endpoint fit, and the model on the same inputs.
python3 -m zanvik.bench_dc"""
import os
import sys


from . import comparator, linearity, model, model_params, spice
from .conversions import Record, SIGNALS

PERIOD_NS = 40.0
WARM_UP = 1
ENDS_V = 0.95
EDGE_CODES = (128, 256, 384, 640, 768, 896)
EDGE_DISTANCE_LSB = 3
SPREAD_V = (-0.95, -0.3, 0.3, 0.95)


def staircase(inputs, vcm_name="vcm", period_ns=PERIOD_NS):
    """PWL sources: input k is tracked by conversion k, and changes 2 ns after the previous sample."""
    # both inputs start at the common mode and reach the first input 0.3 ns into the first
    # tracking phase, because the operating point with an input near either rail fails at slow_cold
    points_p, points_n = [f"0n {{{vcm_name}}}"], [f"0n {{{vcm_name}}}"]
    for index, value in enumerate(inputs):
        start = 0.3 if index == 0 else (index - 1) * period_ns + 12.0
        end = index * period_ns + 11.0
        points_p += [f"{start}n {{{vcm_name}+{value / 2:.7f}}}", f"{end}n {{{vcm_name}+{value / 2:.7f}}}"]
        points_n += [f"{start}n {{{vcm_name}-{value / 2:.7f}}}", f"{end}n {{{vcm_name}-{value / 2:.7f}}}"]
    return (f"vinp inp_src 0 pwl({' '.join(points_p)})\n"
            f"vinn inn_src 0 pwl({' '.join(points_n)})\n"
            "vpd pd_src 0 0")


def inputs_beside_edges(slope, intercept):
    """Inputs EDGE_DISTANCE_LSB either side of each code edge, from the measured transfer."""
    placed = []
    for edge in EDGE_CODES:
        for side in (-1, 1):
            placed.append((edge + side * EDGE_DISTANCE_LSB - intercept) / slope)
    return placed


def convert(folder, header, netlist, code, inputs, tag, period_ns=PERIOD_NS, top=None, loop=False):
    """Codes of the macro for a list of DC inputs, after one warm-up conversion of the first.

    loop also saves the comparator clock, rdy, the top plates and the references, and returns
    the waveforms beside the codes.
    """
    sequence = [inputs[0]] * WARM_UP + list(inputs)
    sources = f".param trim={code} period={period_ns}n\n" + staircase(sequence, period_ns=period_ns)
    stop = (len(sequence) + 0.0) * period_ns + 1.0
    saves = [f"v({name})" for name in SIGNALS] + (model_params.TIMING_SAVES if loop else [])
    spice.run(folder, tag, spice.converter_deck(header, netlist, f"dc conversions {tag}", sources, stop,
                                                saves, f"{tag}_wave.txt", top=top))
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = Record(folder / f"{tag}_wave.txt", vdd, model_params.TIMING_SIGNALS if loop else ())
    conversions = record.conversions()
    codes = [code for _, code, _ in conversions[WARM_UP:WARM_UP + len(inputs)]]
    if len(codes) != len(inputs):
        raise spice.SimulationError(f"{len(codes)} codes for {len(inputs)} inputs")
    return (codes, record.waves) if loop else codes


def model_codes(folder, header, netlist, code, inputs, waves):
    """The model's codes with noise off for the same inputs, parameters from this corner's block runs."""
    extraction = model_params.Extraction(folder, header, netlist, float(os.environ["SIGNOFF_VREF"]),
                                         float(os.environ["SIGNOFF_VCM"]), float(os.environ["SIGNOFF_VDD"]))
    extraction.run_blocks(code)
    extraction.timing(waves, skip=WARM_UP)
    results = model.dc_codes(folder, "model_dc", extraction.params, code, inputs, noise=False,
                             notes=extraction.file_notes())
    extraction.timer.lap("model")
    return [result for result, _ in results], extraction


def main():
    header, netlist, folder = spice.bench_environment()
    code, tried = comparator.search_code(folder, header, netlist)
    print(f"trim_code = {code}")
    print("search offsets (mV): " + ", ".join(f"{c}: {v:.3f}" for c, v in sorted(tried.items())))

    ends = convert(folder, header, netlist, code, [-ENDS_V, ENDS_V], "ends")
    slope = (ends[1] - ends[0]) / (2 * ENDS_V)
    intercept = (ends[1] + ends[0]) / 2
    inputs = sorted(list(SPREAD_V) + inputs_beside_edges(slope, intercept))
    codes, waves = convert(folder, header, netlist, code, inputs, "dc", loop=True)
    deviation, _ = linearity.endpoint_fit(inputs, codes)
    for value, result, error in zip(inputs, codes, deviation):
        print(f"input {value:+.6f} V: code {result}, {error:+.2f} LSB from the endpoint line")

    print(f"span_v = {1024 / slope:.5f}")
    print(f"inl_lsb = {linearity.worst_inl(inputs, codes):.4f}")
    print(f"gain_error_pct = {linearity.gain_error_pct(inputs, codes):.4f}")

    # a failed model run leaves model_error_lsb unprinted, so its row fails while the rows of the
    # transistors above keep their figures
    try:
        modelled, extraction = model_codes(folder, header, netlist, code, inputs, waves)
    except (model.ModelError, model_params.ParameterError, spice.SimulationError) as error:
        print(f"no model agreement: {error}")
        return 0
    print(extraction.report())
    print(extraction.describe())
    print("the model ran with noise off; its comparator noise is an estimate from .noise")
    for value, result, other in zip(inputs, codes, modelled):
        print(f"input {value:+.6f} V: transistors {result}, model {other}, difference {other - result:+d}")
    print(f"model_error_lsb = {max(abs(other - result) for result, other in zip(codes, modelled))}")
    for name, seconds in extraction.timer.spent.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The model bench: block simulations at the corner, then the real-number model's tone and
ramp records. python3 -m zanvik.bench_model"""
import os
import sys

from . import bench_dc, comparator, model, model_params, spectrum, spice

POINTS = 4096
CYCLES = 2039
RATE_HZ = 25e6
AMPLITUDE_V = 0.944
FULL_SCALE_V = 1.0
PHASE_RAD = 0.3
SEED = 20261224
# Past both ends of the span, about 66 conversions a code, with noise off, so a code's width is
# read to 0.015 LSB. With noise on, 32 a code left a scatter of about 0.1 LSB rms in the DNL.
RAMP_V = (-1.0, 1.0)
RAMP_POINTS = 68000
# alternating bits from step 1 on, so the decisions meet inputs from 300 mV down to a fraction of an LSB
TIMING_INPUT_V = (170 + 0.25) * 2 / 1024


def main():
    header, netlist, folder = spice.bench_environment()
    vdd, vref, vcm = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF", "VCM"))
    extraction = model_params.Extraction(folder, header, netlist, vref, vcm, vdd)

    code, tried = comparator.search_code(folder, header, netlist)
    extraction.timer.lap("search")
    print(f"trim_code = {code}")
    print("search offsets (mV): " + ", ".join(f"{c}: {v:.3f}" for c, v in sorted(tried.items())))

    extraction.run_blocks(code)
    _, waves = bench_dc.convert(folder, header, netlist, code, [TIMING_INPUT_V], "model_timing", loop=True)
    extraction.timing(waves, skip=bench_dc.WARM_UP)
    extraction.timer.lap("timing")
    params, notes = extraction.params, extraction.file_notes()
    for name, seconds in extraction.timer.spent.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(extraction.report())
    print(extraction.describe())
    print("comparator noise is an estimate from .noise of the comparator's netlist at its evaluation point: "
          "ngspice has no periodic noise analysis and its devices are silent in transient")

    frequency = CYCLES / POINTS * RATE_HZ
    tone_codes = model.run(folder, "model_sine", params, code, "sine",
                           {"amplitude": AMPLITUDE_V, "frequency": f"{frequency:.6f}", "phase": PHASE_RAD,
                            "count": POINTS}, noise=True, seed=SEED, notes=notes)
    # the nominal 2.0 V p-p tone runs past the span, which top-plate sampling makes smaller
    clipped_codes = model.run(folder, "model_full_scale", params, code, "sine",
                              {"amplitude": FULL_SCALE_V, "frequency": f"{frequency:.6f}", "phase": PHASE_RAD,
                               "count": POINTS}, noise=True, seed=SEED, notes=notes)
    ramp_codes = model.run(folder, "model_ramp", params, code, "ramp",
                           {"start": RAMP_V[0], "stop": RAMP_V[1], "count": RAMP_POINTS},
                           noise=False, seed=SEED, notes=notes)
    extraction.timer.lap("model")
    late = sum(1 for _, in_time in tone_codes + ramp_codes if not in_time)

    figures = spectrum.tone([result for result, _ in tone_codes], CYCLES)
    linearity = spectrum.histogram_linearity([result for result, _ in ramp_codes])
    print(f"figures from the real-number model, its parameters from block simulations at {os.environ.get('SIGNOFF_CORNER')}")
    print(f"tone: {POINTS} points, {CYCLES} cycles, {frequency / 1e6:.4f} MHz, {AMPLITUDE_V} V peak, "
          f"noise on with seed {SEED}")
    print(f"ramp: {RAMP_POINTS} points from {RAMP_V[0]} to {RAMP_V[1]} V, "
          f"{linearity['hits_per_code']:.1f} a code, noise off, {linearity['missing_codes']} missing codes")
    print(f"late_conversions = {late}")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"enob = {figures['enob']:.3f}")
    clipped = spectrum.tone([result for result, _ in clipped_codes], CYCLES)
    print(f"sndr_full_scale_db = {clipped['sndr_db']:.3f}")
    print(f"the same tone at 0 dBFS of 2.0 V p-p ({FULL_SCALE_V} V peak) clips at the span's ends: "
          f"SNDR {clipped['sndr_db']:.2f} dB, SFDR {clipped['sfdr_db']:.2f} dB")
    print(f"dnl_lsb = {abs(linearity['dnl_lsb']):.4f}")
    print(f"inl_lsb = {abs(linearity['inl_lsb']):.4f}")
    print(f"signed worst DNL {linearity['dnl_lsb']:+.4f} LSB, INL {linearity['inl_lsb']:+.4f} LSB")
    print(f"cpu_model_s = {extraction.timer.spent['model']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

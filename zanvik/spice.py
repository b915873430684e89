"""Runs of the whole converter from a command bench, with the harness of the plain decks."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


class TimestepError(SimulationError):
    """ngspice stopped on its time step; at is the simulated time in ns where it stopped."""

    def __init__(self, message, at):
        super().__init__(message)
        self.at = at


def bench_environment():
    """Header and netlist that signoff hands a command bench; a missing one is an error."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def run(folder, name, text):
    """Write and run one deck in folder; returns its output, or raises on any ngspice error."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    stop = re.search(r"(?i)timestep too small; time = ([-+0-9.eE]+)", output)
    if stop:
        raise TimestepError(f"ngspice stopped on its time step in {path}; see {name}.log", float(stop[1]) * 1e9)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|timestep too small|simulation\(s\) aborted", output):
        raise SimulationError(f"ngspice failed on {path}; see {name}.log")
    return output


def converter_deck(header, netlist, title, sources, tstop_ns, saves, wave_file, top=None):
    """A deck of the macro in the shared harness, writing the saved vectors to wave_file.

    top, where given, is the path of a variant of the top level, a subcircuit named zanvik
    that replaces circuits/zanvik.spice in the harness.
    """
    vectors = " ".join(saves)
    harness = f'.include "{ROOT}/benches/harness.inc"'
    if top is not None:
        text = (ROOT / "benches" / "harness.inc").read_text()
        if ".include circuits/zanvik.spice" not in text:
            raise SimulationError("the harness no longer includes circuits/zanvik.spice")
        harness = text.replace(".include circuits/zanvik.spice", f'.include "{top}"')
        harness = harness.replace(".include circuits/", f'.include {ROOT}/circuits/')
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        sources,
        harness,
        f'.include "{ROOT}/benches/trim_static.inc"',
        f".tran 50p {tstop_ns}n",
        f".save {vectors}",
        ".control", "run", "linearize", f"wrdata {wave_file} {vectors}", ".endc", ".end", ""])

"""Runs of the real-number model in Icarus, through its record testbench."""
import re
import subprocess
from pathlib import Path

from . import model_params
from .spice import ROOT

TESTBENCH = "build/model/record_tb.vvp"
BITS = 10
CODE_LINE = re.compile(r"^\s*(\d+)\s+([01])\s*$")
_built = []


class ModelError(RuntimeError):
    pass


def build():
    """make -s model-build, once a process, so that no run rebuilds the model."""
    if _built:
        return
    done = subprocess.run(["make", "-s", "model-build"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"make model-build failed:\n{done.stdout}{done.stderr}")
    if not (ROOT / TESTBENCH).is_file():
        raise ModelError(f"make model-build left no {TESTBENCH}")
    _built.append(True)


def parse_codes(text, count):
    """[(code, in_time)] of a codes file; a short, long or unreadable file is an error."""
    result = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CODE_LINE.match(line)
        if not match or int(match[1]) >= 2 ** BITS:
            raise ModelError(f"codes line {number} is unreadable: {line!r}")
        result.append((int(match[1]), match[2] == "1"))
    if len(result) != count:
        raise ModelError(f"{len(result)} codes written for {count} conversions")
    return result


def plusargs(mode, settings):
    """The record testbench's input-mode plusargs, in a fixed order."""
    names = {"dc": ["inputs"], "sine": ["amplitude", "frequency", "phase", "count"],
             "ramp": ["start", "stop", "count"]}
    if mode not in names:
        raise ModelError(f"unknown input mode {mode}")
    missing = [name for name in names[mode] if name not in settings]
    if missing:
        raise ModelError(f"mode {mode} needs {', '.join(missing)}")
    return [f"+mode={mode}"] + [f"+{name}={settings[name]}" for name in names[mode]]


def count_of(mode, settings):
    if mode == "dc":
        return len([line for line in Path(settings["inputs"]).read_text().splitlines() if line.strip()])
    return int(settings["count"])


def run(folder, tag, params, trim_code, mode, settings, noise, seed=1, notes=()):
    """Codes of one record, with the parameter file written into folder first."""
    folder = Path(folder).resolve()
    params_path = folder / f"{tag}_params.txt"
    codes_path = folder / f"{tag}_codes.txt"
    model_params.write(params, params_path, notes)
    if codes_path.exists():
        codes_path.unlink()
    build()
    command = (["vvp", "-n", TESTBENCH, f"+params={params_path}", f"+codes={codes_path}",
                f"+trim={trim_code}", f"+noise={1 if noise else 0}", f"+seed={seed}"]
               + plusargs(mode, settings))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{tag}.log").write_text(" ".join(command) + "\n" + output)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(fatal|error)\b", output):
        raise ModelError(f"the model run {tag} failed; see {tag}.log")
    if not codes_path.is_file():
        raise ModelError(f"the model run {tag} wrote no codes")
    return parse_codes(codes_path.read_text(), count_of(mode, settings))


def dc_codes(folder, tag, params, trim_code, inputs, noise=False, seed=1, notes=()):
    path = Path(folder).resolve() / f"{tag}_inputs.txt"
    path.write_text("".join(f"{value:.9f}\n" for value in inputs))
    return run(folder, tag, params, trim_code, "dc", {"inputs": path}, noise, seed, notes)

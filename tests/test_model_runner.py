import subprocess
from pathlib import Path

import pytest

from zanvik import model, model_params


def params():
    return {name: 1e-12 for name in model_params.NAMES}


def test_codes_are_read_with_their_timing_flag():
    assert model.parse_codes("512 1\n0 0\n\n1023 1\n", 3) == [(512, True), (0, False), (1023, True)]


@pytest.mark.parametrize("text", ["512 1\n", "512 1\n3 1\n7 1\n", "512 2\n3 1\n", "1024 1\n3 1\n",
                                  "512 1 extra\n3 1\n", "x 1\n3 1\n", ""])
def test_codes_refuse_a_wrong_count_or_garbled_line(text):
    with pytest.raises(model.ModelError):
        model.parse_codes(text, 2)


def test_plusargs_need_every_setting_of_the_mode():
    assert model.plusargs("ramp", {"start": -1, "stop": 1, "count": 5}) == [
        "+mode=ramp", "+start=-1", "+stop=1", "+count=5"]
    with pytest.raises(model.ModelError):
        model.plusargs("sine", {"amplitude": 0.9, "frequency": 1e6, "count": 5})
    with pytest.raises(model.ModelError):
        model.plusargs("step", {})


class FakeIcarus:
    """make and vvp: vvp writes one code a conversion, from +codes and +count or +inputs."""

    def __init__(self, returncode=0, output="", write=True):
        self.commands = []
        self.returncode, self.output, self.write = returncode, output, write

    def __call__(self, command, cwd=None, capture_output=False, text=False):
        self.commands.append(command)
        if command[0] == "make":
            testbench = Path(cwd) / model.TESTBENCH
            testbench.parent.mkdir(parents=True, exist_ok=True)
            testbench.touch()
            return subprocess.CompletedProcess(command, 0, "", "")
        options = dict(argument[1:].split("=", 1) for argument in command if argument.startswith("+"))
        assert Path(options["params"]).is_file()
        if "inputs" in options:
            count = len(Path(options["inputs"]).read_text().split())
        else:
            count = int(options["count"])
        if self.write:
            Path(options["codes"]).write_text("".join(f"{index % 1024} 1\n" for index in range(count)))
        return subprocess.CompletedProcess(command, self.returncode, self.output, "")


@pytest.fixture
def icarus(monkeypatch, tmp_path):
    def install(**kwargs):
        fake = FakeIcarus(**kwargs)
        monkeypatch.setattr(model.subprocess, "run", fake)
        monkeypatch.setattr(model, "ROOT", tmp_path / "root")
        monkeypatch.setattr(model, "_built", [])
        (tmp_path / "root").mkdir(exist_ok=True)
        return fake
    return install


def test_dc_run_builds_once_and_passes_the_interface_plusargs(icarus, tmp_path):
    fake = icarus()
    codes = model.dc_codes(tmp_path, "dc", params(), 15, [-0.5, 0.0, 0.5])
    assert codes == [(0, True), (1, True), (2, True)]
    model.run(tmp_path, "ramp", params(), 15, "ramp", {"start": -1, "stop": 1, "count": 4}, noise=True, seed=9)
    assert [command[0] for command in fake.commands] == ["make", "vvp", "vvp"]
    assert fake.commands[0] == ["make", "-s", "model-build"]
    vvp = fake.commands[2]
    assert vvp[:3] == ["vvp", "-n", "build/model/record_tb.vvp"]
    assert "+trim=15" in vvp and "+noise=1" in vvp and "+seed=9" in vvp and "+mode=ramp" in vvp
    assert "+noise=0" in fake.commands[1]
    assert model_params.read(tmp_path / "dc_params.txt")["dac_tau"] == pytest.approx(1e-12)


def test_a_failed_or_silent_model_run_is_an_error(icarus, tmp_path):
    icarus(returncode=1)
    with pytest.raises(model.ModelError):
        model.dc_codes(tmp_path, "dc", params(), 15, [0.0])
    icarus(output="FATAL: params.txt: no value for dac_tau\n")
    with pytest.raises(model.ModelError):
        model.dc_codes(tmp_path, "dc", params(), 15, [0.0])
    icarus(write=False)
    with pytest.raises(model.ModelError):
        model.dc_codes(tmp_path, "dc", params(), 15, [0.0])


def test_the_built_model_converts_with_nominal_timing_and_refuses_an_ack_at_rdy(tmp_path):
    nominal = model_params.read(model.ROOT / "model" / "nominal.params")
    codes = model.dc_codes(tmp_path, "nominal", nominal, 16, [0.3, -0.3, 0.0])
    assert all(in_time for _, in_time in codes)
    high, low, middle = (code for code, _ in codes)
    assert high - middle > 100 and middle - low > 100
    assert abs(high + low - 2 * middle) <= 2
    with pytest.raises(model.ModelError):
        model.dc_codes(tmp_path, "at_rdy", {**nominal, "t_ack": 0.0}, 16, [0.3])
    assert "t_ack" in (tmp_path / "at_rdy.log").read_text()

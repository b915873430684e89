import math

import pytest

from zanvik import datasheet

BOTH = {"name": "both", "min": -0.5, "max": 0.5, "unit": "LSB"}
UPPER = {"name": "upper", "max": 30, "unit": "ns"}
LOWER = {"name": "lower", "min": 55, "unit": "dB"}
NONE = {"name": "reported", "unit": "%"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_two_sided_picks_farthest_from_middle(order):
    entries = [("tt", -0.43, "LSB", "s"), ("fast_hot", -0.92, "LSB", "s"), ("slow_hot", 0.41, "LSB", "s")][::order]
    assert datasheet.worst(BOTH, entries) == (-0.92, "fast_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_one_sided_picks_the_side_of_the_limit(order):
    upper = [("tt", 16.7, "ns", "s"), ("slow_cold", 28.7, "ns", "s")][::order]
    lower = [("slow_hot", 57.0, "dB", "m"), ("tt", 60.0, "dB", "m")][::order]
    assert datasheet.worst(UPPER, upper) == (28.7, "slow_cold")
    assert datasheet.worst(LOWER, lower) == (57.0, "slow_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_with_no_limit_is_the_largest_magnitude(order):
    entries = [("tt", 4.8, "%", "s"), ("fast_hot", -5.1, "%", "s")][::order]
    assert datasheet.worst(NONE, entries) == (-5.1, "fast_hot")


def test_worst_of_nothing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(UPPER, [])


def test_status_of_rows():
    values = {"both": [("fast_hot", -0.92, "LSB", "s")], "upper": [("slow_cold", 28.7, "ns", "s")]}
    rows = [dict(BOTH, about="residue", figure="timing.residue_max_lsb"),
            dict(UPPER, about="last", figure="timing.last_decision_ns"),
            dict(LOWER, about="sndr", figure="model.sndr_db")]
    lines = datasheet.results(rows, values, pending={"both"})
    assert [line[-1] for line in lines] == ["missed, pending", "met", "not measured"]
    assert lines[2][-2] == "model"


def test_walden_figure_of_merit():
    # 62 dB is 10.01 bits, so 0.5 mW at 25 MS/s is 0.5e-3 / (1031 * 25e6) = 19.4 fJ
    assert datasheet.walden_fj(61.96, 0.5) == pytest.approx(0.5e-3 / (2 ** 10 * 25e6) * 1e15, rel=2e-3)
    assert datasheet.walden_fj(55.94, 0.5) == pytest.approx(2 * datasheet.walden_fj(61.96, 0.5), rel=1e-3)


def test_figure_lines():
    text = "trim_code = 15\nsndr_db = 57.25\nbad = x\n"
    assert datasheet.figure(text, "sndr_db") == 57.25
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure(text, "enob")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure(text, "bad")


def test_dc_lines():
    text = ("input -0.950000 V: code 1, +0.00 LSB from the endpoint line\n"
            "input +0.300000 V: code 672, -0.05 LSB from the endpoint line\n")
    assert datasheet.dc_deviation(text) == [(-0.95, 1, 0.0), (0.3, 672, -0.05)]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.dc_deviation("span_v = 1.9\n")


def cycles(last_settle="nan", count=10):
    lines = ["conversion at 60.1 ns, trim code 16: code 512, last decision 26.420 ns, DONE 27.1 ns, vdd swing 19.8 mV",
             "  decision  clock_ns  decision_ns  settle_ns  rdy_to_ack_ns  ack_to_clock_ns  started_by  delay  "
             "vcm_error_mv  residue_lsb"]
    for index in range(1, count + 1):
        settle = last_settle if index == count else "1.5"
        handshake = "nan  nan  none  short" if index == count else "0.700  0.800  ack  long"
        lines.append(f"  {index:8d}  {index * 2.5:8.3f}  1.000  {settle}  {handshake}  1.0  0.01")
    return "\n".join(lines) + "\n"


def test_timing_table():
    conversions = datasheet.timing_cycles(cycles())
    assert len(conversions) == 1
    header, table = conversions[0]
    assert table[0] == (1, 2.5, 1.0, 1.5)
    assert math.isnan(table[-1][3])


def test_timing_table_short_or_garbled_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.timing_cycles(cycles(count=9))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.timing_cycles(cycles().replace("1.000  1.5", "1.000"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.timing_cycles("")


def test_values_csv(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nresidue,tt,-0.42,LSB,schematic\n")
    assert datasheet.read_values(path) == {"residue": [("tt", -0.42, "LSB", "schematic")]}
    path.write_text("row,where,value,unit,netlist\nresidue,tt,n/a,LSB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("zanvik:spec:residue reason\nmodel not built\ncrossings:spec:residue other\n")
    assert datasheet.pending_rows(path, "zanvik") == {"residue"}

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "top2": (134, 0)}


def draw(path, shapes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 0.5, y + 0.5), (PSD, x - 0.03, y - 0.03, x + 0.53, y + 0.53),
            (CONT, x + 0.17, y + 0.17, x + 0.33, y + 0.33)]


def run(path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = int(value)
    return done.returncode, figures


def n_plus_at(reach, tmp_path, name="case"):
    """A tie at the origin and an N+ strip whose far end lies reach um from the tie's edge."""
    return draw(tmp_path / f"{name}.gds", tie(0, 0) + [(ACTIV, 1.0, 0, 0.5 + reach, 0.5)])


def test_n_plus_just_inside_the_reach_passes(tmp_path):
    assert run(n_plus_at(19.9, tmp_path)) == (0, {"lu_b": 0, "wide_space": 0})


def test_n_plus_just_past_the_reach_fails(tmp_path):
    code, figures = run(n_plus_at(20.1, tmp_path))
    assert code == 0 and figures["lu_b"] == 1


def test_n_plus_far_past_half_the_reach_fails(tmp_path):
    assert run(n_plus_at(10.1, tmp_path))[1]["lu_b"] == 0
    assert run(n_plus_at(40.5, tmp_path, "far"))[1]["lu_b"] == 1


def test_each_far_n_plus_area_counts(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 25, 0, 26, 1), (ACTIV, 0, 25, 1, 26), (ACTIV, 5, 0, 6, 1)]
    assert run(draw(tmp_path / "case.gds", shapes))[1]["lu_b"] == 2


def test_diffusion_in_a_well_or_under_psd_needs_no_tie(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 30, 0, 31, 1), (NWELL, 29.5, -0.5, 31.5, 1.5),
                          (ACTIV, 0, 30, 1, 31), (PSD, -0.1, 29.9, 1.1, 31.1)]
    assert run(draw(tmp_path / "case.gds", shapes))[1]["lu_b"] == 0


def test_a_tie_without_contact_or_inside_a_well_is_no_tie(tmp_path):
    uncontacted = [(ACTIV, 0, 0, 0.5, 0.5), (PSD, -0.03, -0.03, 0.53, 0.53), (ACTIV, 1, 0, 2, 0.5)]
    assert run(draw(tmp_path / "bare.gds", uncontacted))[1]["lu_b"] == 1
    welled = tie(0, 0) + [(NWELL, -1, -1, 1.5, 1.5), (ACTIV, 3, 0, 4, 0.5)]
    assert run(draw(tmp_path / "welled.gds", welled))[1]["lu_b"] == 1


def test_a_ring_reaches_from_its_sides_not_its_hole(tmp_path):
    ring = []
    for x1, y1, x2, y2 in ((0, 0, 60, 0.5), (0, 59.5, 60, 60), (0, 0, 0.5, 60), (59.5, 0, 60, 60)):
        ring += [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]
    ring += [(CONT, 0.17, 0.17, 0.33, 0.33)]
    near = ring + [(ACTIV, 10, 10, 11, 11)]
    middle = ring + [(ACTIV, 29.5, 29.5, 30.5, 30.5)]
    assert run(draw(tmp_path / "near.gds", near))[1]["lu_b"] == 0
    assert run(draw(tmp_path / "middle.gds", middle))[1]["lu_b"] == 1


def lines(layer, width, space, run_length, tmp_path, name="case"):
    """A wide line and a minimum neighbour beside it over run_length."""
    shapes = tie(-30, 0) + [(layer, 0, 0, width, run_length), (layer, width + space, 0, width + space + 0.2, run_length)]
    return draw(tmp_path / f"{name}.gds", shapes)


@pytest.mark.parametrize("layer, width, space", [(METAL[1], 0.31, 0.22), (METAL[2], 0.40, 0.24),
                                                 (METAL[5], 0.40, 0.24), (METAL[1], 10.1, 0.6),
                                                 (METAL[4], 10.1, 0.6)])
def test_wide_line_space_at_the_bound(layer, width, space, tmp_path):
    run_length = 10.5 if width > 10 else 1.5
    assert run(lines(layer, width, space, run_length, tmp_path, "at"))[1]["wide_space"] == 0
    assert run(lines(layer, width, space - 0.01, run_length, tmp_path, "under"))[1]["wide_space"] > 0


@pytest.mark.parametrize("layer, width, space", [(METAL[1], 0.30, 0.21), (METAL[3], 0.39, 0.23),
                                                 (METAL[1], 10.0, 0.5)])
def test_a_line_no_wider_than_the_bound_keeps_the_plain_space(layer, width, space, tmp_path):
    assert run(lines(layer, width, space, 12, tmp_path))[1]["wide_space"] == 0


def test_a_short_parallel_run_keeps_the_plain_space(tmp_path):
    assert run(lines(METAL[1], 0.5, 0.2, 0.95, tmp_path, "short"))[1]["wide_space"] == 0
    assert run(lines(METAL[1], 0.5, 0.2, 1.05, tmp_path, "long"))[1]["wide_space"] > 0
    assert run(lines(METAL[2], 12, 0.5, 9.9, tmp_path, "short_wide"))[1]["wide_space"] == 0


def test_top_metal_two_needs_five_um_beside_a_wide_long_line(tmp_path):
    assert run(lines(METAL["top2"], 5.1, 5.0, 51, tmp_path, "at"))[1]["wide_space"] == 0
    assert run(lines(METAL["top2"], 5.1, 4.9, 51, tmp_path, "under"))[1]["wide_space"] > 0
    assert run(lines(METAL["top2"], 5.1, 4.0, 49, tmp_path, "short"))[1]["wide_space"] == 0
    assert run(lines(METAL["top2"], 5.0, 4.0, 60, tmp_path, "narrow"))[1]["wide_space"] == 0


def test_two_wide_plates_side_by_side_fail(tmp_path):
    shapes = tie(-30, 0) + [(METAL[5], 0, 0, 2.34, 2.34), (METAL[5], 2.55, 0, 4.89, 2.34)]
    assert run(draw(tmp_path / "plates.gds", shapes))[1]["wide_space"] > 0


def test_a_missing_file_fails(tmp_path):
    code, figures = run(tmp_path / "absent.gds")
    assert code != 0 and not figures


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03this is no stream" * 20)
    code, figures = run(path)
    assert code != 0 and not figures


def test_an_empty_layout_fails(tmp_path):
    code, figures = run(draw(tmp_path / "empty.gds", []))
    assert code != 0 and not figures


def test_a_missing_layer_table_fails(tmp_path):
    path = n_plus_at(5, tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)], capture_output=True,
                          text=True, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert done.returncode != 0 and " = " not in done.stdout


def test_a_layer_table_without_the_layers_fails(tmp_path):
    table = tmp_path / "table.lyp"
    table.write_text("<layer-properties><properties><name>Metal1.drawing</name><source>8/0</source>"
                     "</properties></layer-properties>")
    with pytest.raises(rules.SetupError, match="lacks"):
        rules.layer_numbers(table)


def test_a_netlist_of_another_cell_fails(tmp_path):
    path = n_plus_at(5, tmp_path)
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path), str(netlist)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout
    netlist.write_text(".subckt case a b\n.ends case\n")
    assert subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path), str(netlist)],
                          capture_output=True, text=True).returncode == 0

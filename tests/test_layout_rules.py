"""Tests of layout/rules.py on small GDS files built here."""

import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

sys.path.insert(0, str(ROOT / "layout"))
from layers import ACTIV, IND, METAL1, METAL1_PIN, METAL3, NWELL, PSD, PWELL_BLOCK, TOPMETAL2  # noqa: E402


# builders


def box(layer, x0, y0, x1, y1):
    return (layer, (x0, y0, x1, y1))


def tie(x0=0.0, y0=0.0, size=1.0):
    return [box(ACTIV, x0, y0, x0 + size, y0 + size), box(PSD, x0 - 0.1, y0 - 0.1, x0 + size + 0.1, y0 + size + 0.1)]


def nplus_at(distance, y=0.0):
    """N+ square whose far edge lies the given distance right of the tie at the origin."""
    return box(ACTIV, distance, y, distance + 1.0, y + 1.0)


# a tie with its own N+ neighbour and a lone Metal1 bar, so either check can run alone
BASE = tie() + [box(ACTIV, 2.0, 0.0, 3.0, 1.0), box(METAL1, 0.0, 0.0, 1.0, 1.0)]


def write(tmp_path, shapes, name="case.gds", unit=1e-6, cell="TOP", polygons=()):
    scale = 1e-6 / unit
    library = gdstk.Library(unit=unit, precision=1e-9)
    top = library.new_cell(cell)
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        top.add(gdstk.rectangle((x0 * scale, y0 * scale), (x1 * scale, y1 * scale), layer=layer, datatype=datatype))
    for (layer, datatype), points in polygons:
        top.add(gdstk.Polygon([(x * scale, y * scale) for x, y in points], layer=layer, datatype=datatype))
    path = tmp_path / name
    library.write_gds(path)
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, figures


def violations(result, rule):
    return [line for line in result.stdout.splitlines() if line.startswith(rule + ":")]


# LU.b


def test_latchup_pass(tmp_path):
    result, figures = run(write(tmp_path, BASE + [nplus_at(15.0)]))
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx(15.0, abs=0.002)
    assert figures["lu_b_violations"] == "0"
    assert figures["lu_b_nplus_areas"] == "2"
    assert figures["lu_b_ties"] == "1"


def test_latchup_fail(tmp_path):
    result, figures = run(write(tmp_path, BASE + [nplus_at(25.0)]))
    assert result.returncode == 1
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx(25.0, abs=0.002)
    assert figures["lu_b_violations"] == "1"
    assert violations(result, "LU.b") == [
        "LU.b: N+ Activ farther than 20 um from every tie at (25.000, 0.000)-(26.000, 1.000) um"]


@pytest.mark.parametrize("reverse", [False, True])
def test_latchup_two_areas_either_order(tmp_path, reverse):
    areas = [nplus_at(15.0, y=0.0), nplus_at(25.0, y=0.0)]
    if reverse:
        areas.reverse()
    result, figures = run(write(tmp_path, BASE + areas))
    assert result.returncode == 1
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx(25.0, abs=0.002)
    assert [line.split(" at ")[1] for line in violations(result, "LU.b")] == ["(25.000, 0.000)-(26.000, 1.000) um"]


def test_latchup_measures_the_area_not_the_device(tmp_path):
    bar = box(ACTIV, 2.0, 0.0, 30.0, 1.0)
    result, figures = run(write(tmp_path, tie() + [bar, box(METAL1, 0.0, 0.0, 1.0, 1.0)]))
    assert result.returncode == 1
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx(29.0, abs=0.002)
    assert violations(result, "LU.b")[0].endswith("(21.000, 0.000)-(30.000, 1.000) um")


@pytest.mark.parametrize("distance, code", [(19.0, 0), (21.0, 1)])
def test_latchup_diagonal_is_a_true_distance(tmp_path, distance, code):
    # a square grow of 20 um would reach 21 um along the diagonal and pass this
    offset = 1.0 + round(distance / math.sqrt(2), 3)
    square = box(ACTIV, offset - 1.0, offset - 1.0, offset, offset)
    result, figures = run(write(tmp_path, BASE + [square]))
    assert result.returncode == code
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx(distance, abs=0.002)


@pytest.mark.parametrize("well", [NWELL, PWELL_BLOCK])
def test_latchup_ignores_nplus_outside_pwell(tmp_path, well):
    far = nplus_at(25.0)
    result, figures = run(write(tmp_path, BASE + [far, box(well, 24.0, -1.0, 27.0, 2.0)]))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lu_b_nplus_areas"] == "1"


def test_latchup_unit_slip(tmp_path):
    # the same layout stored in um and in nm user units must read alike
    for distance, code in [(15.0, 0), (25.0, 1)]:
        for unit in (1e-6, 1e-9):
            path = write(tmp_path, BASE + [nplus_at(distance)], name=f"unit_{distance:g}_{unit:g}.gds", unit=unit)
            result, figures = run(path)
            assert result.returncode == code, (unit, result.stdout)
            assert float(figures["lu_b_max_distance_um"]) == pytest.approx(distance, abs=0.002)
            assert "database unit 0.001 um" in result.stdout
            assert figures["lu_b_limit_um"] == "20"


def test_latchup_through_hierarchy(tmp_path):
    library = gdstk.Library()
    device = library.new_cell("DEVICE")
    device.add(gdstk.rectangle((0, 0), (1, 1), layer=ACTIV[0], datatype=ACTIV[1]))
    top = library.new_cell("TOP")
    for (layer, datatype), (x0, y0, x1, y1) in BASE:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    top.add(gdstk.Reference(device, (26.0, 0.0), rotation=math.pi / 2))
    path = tmp_path / "hierarchy.gds"
    library.write_gds(path)
    result, figures = run(path)
    assert result.returncode == 1
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx(25.0, abs=0.002)


@pytest.mark.parametrize("cover", [None, NWELL])
def test_no_tie_fails(tmp_path, cover):
    shapes = tie() + [nplus_at(5.0), box(METAL1, 0.0, 0.0, 1.0, 1.0)]
    if cover is None:
        shapes = [shape for shape in shapes if shape[0] != PSD]
    else:
        shapes.append(box(cover, -1.0, -1.0, 1.5, 2.0))
    result, figures = run(write(tmp_path, shapes))
    assert result.returncode == 2
    assert figures["lu_b_ties"] == "0"
    assert "no pSD-PWell tie" in result.stderr


def test_no_nplus_fails(tmp_path):
    result, figures = run(write(tmp_path, tie() + [box(METAL1, 0.0, 0.0, 1.0, 1.0)]))
    assert result.returncode == 2
    assert figures["lu_b_nplus_areas"] == "0"
    assert "no N+ Activ" in result.stderr


# wide-metal spacing


def pair(layer, gap, wide, narrow, run, length=5.0, x=100.0, wide_right=False):
    """Two vertical lines side by side, the narrow one running from y = 0 to run."""
    if wide_right:
        return [box(layer, x, 0.0, x + narrow, run), box(layer, x + narrow + gap, 0.0, x + narrow + gap + wide, length)]
    return [box(layer, x, 0.0, x + wide, length), box(layer, x + wide + gap, 0.0, x + wide + gap + narrow, run)]


@pytest.mark.parametrize("wide_right", [False, True])
def test_m1e_wide_line_on_either_side(tmp_path, wide_right):
    result, figures = run(write(tmp_path, BASE + pair(METAL1, 0.2, 0.5, 0.16, 2.0, wide_right=wide_right)))
    assert result.returncode == 1
    assert figures["m1_e_violations"] == "1"
    lines = violations(result, "M1.e")
    assert len(lines) == 1
    place = "(100.160, 0.000)-(100.360, 2.000) um" if wide_right else "(100.500, 0.000)-(100.700, 2.000) um"
    assert lines[0].endswith(place)


@pytest.mark.parametrize("gap, code", [(0.22, 0), (0.21, 1)])
def test_m1e_gap(tmp_path, gap, code):
    result, figures = run(write(tmp_path, BASE + pair(METAL1, gap, 0.5, 0.16, 2.0)))
    assert result.returncode == code
    assert figures["m1_e_violations"] == str(code)


@pytest.mark.parametrize("run_length, code", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_m1e_parallel_run(tmp_path, run_length, code):
    result, figures = run(write(tmp_path, BASE + pair(METAL1, 0.2, 0.5, 0.16, run_length)))
    assert result.returncode == code
    assert figures["m1_e_violations"] == str(code)


def test_m1e_needs_a_wide_line(tmp_path):
    result, figures = run(write(tmp_path, BASE + pair(METAL1, 0.2, 0.3, 0.3, 5.0)))
    assert result.returncode == 0
    assert figures["m1_e_violations"] == "0"


def test_m1e_two_wide_lines_count_once(tmp_path):
    result, figures = run(write(tmp_path, BASE + pair(METAL1, 0.2, 0.5, 0.5, 5.0)))
    assert result.returncode == 1
    assert figures["m1_e_violations"] == "1"


def test_m1e_notch_inside_one_piece(tmp_path):
    # the kit's M1.e statement does not flag a slot inside one merged shape either
    wire = [box(METAL1, 100.0, 0.0, 100.86, 0.5), box(METAL1, 100.0, 0.5, 100.5, 3.5),
            box(METAL1, 100.7, 0.5, 100.86, 3.5)]
    result, figures = run(write(tmp_path, BASE + wire))
    assert result.returncode == 0
    assert figures["metal1_pieces"] == "2"


def test_m1e_narrow_tail_of_wide_wire(tmp_path):
    wire = [box(METAL1, 100.0, 0.0, 105.0, 1.0), box(METAL1, 100.0, 1.0, 100.2, 6.0)]
    beside_tail = box(METAL1, 100.4, 1.5, 100.56, 6.0)
    result, figures = run(write(tmp_path, BASE + wire + [beside_tail]))
    assert result.returncode == 0
    assert figures["m1_e_violations"] == "0"

    below_wide = box(METAL1, 100.0, -0.36, 105.0, -0.2)
    result, figures = run(write(tmp_path, BASE + wire + [below_wide], name="wide.gds"))
    assert result.returncode == 1
    assert violations(result, "M1.e")[0].endswith("(100.000, -0.200)-(105.000, 0.000) um")


def test_touching_shapes_are_merged(tmp_path):
    shapes = [box(METAL1, 100.0, 0.0, 100.5, 5.0), box(METAL1, 100.4, 0.0, 100.56, 5.0)]
    result, figures = run(write(tmp_path, BASE + shapes))
    assert result.returncode == 0
    assert figures["metal1_pieces"] == "2"


def test_pin_shapes_are_not_metal(tmp_path):
    shapes = [box(METAL1_PIN, 100.0, 0.0, 100.5, 5.0), box(METAL1, 100.7, 0.0, 100.86, 5.0)]
    result, figures = run(write(tmp_path, BASE + shapes))
    assert result.returncode == 0
    assert figures["m1_e_violations"] == "0"


@pytest.mark.parametrize("gap, run_length, code", [(0.6, 11.0, 0), (0.5, 9.0, 0), (0.5, 11.0, 1)])
def test_m1f(tmp_path, gap, run_length, code):
    result, figures = run(write(tmp_path, BASE + pair(METAL1, gap, 10.5, 0.16, run_length, length=20.0)))
    assert result.returncode == code
    assert figures["m1_f_violations"] == str(code)
    assert figures["m1_e_violations"] == "0"


@pytest.mark.parametrize("gap, code", [(0.24, 0), (0.23, 1)])
def test_mn_e(tmp_path, gap, code):
    result, figures = run(write(tmp_path, BASE + pair(METAL3, gap, 0.4, 0.2, 2.0)))
    assert result.returncode == code
    assert figures["mn_e_violations"] == str(code)
    assert len(violations(result, "M3.e")) == code


@pytest.mark.parametrize("gap, run_length, code", [(5.0, 60.0, 0), (4.0, 40.0, 0), (4.0, 60.0, 1)])
def test_tm2_br(tmp_path, gap, run_length, code):
    result, figures = run(write(tmp_path, BASE + pair(TOPMETAL2, gap, 6.0, 2.0, run_length, length=80.0)))
    assert result.returncode == code
    assert figures["tm2_br_violations"] == str(code)


def test_tm2_br_not_checked_inside_ind(tmp_path):
    shapes = pair(TOPMETAL2, 4.0, 6.0, 2.0, 60.0, length=80.0) + [box(IND, 99.0, -1.0, 107.0, 81.0)]
    result, figures = run(write(tmp_path, BASE + shapes))
    assert result.returncode == 0
    assert figures["tm2_br_violations"] == "0"


def test_absent_layer_is_not_an_error(tmp_path):
    result, figures = run(write(tmp_path, BASE))
    assert result.returncode == 0
    assert "TopMetal2 not present" in result.stdout
    assert "TM2.bR not checked" in result.stdout
    assert figures["metal1_pieces"] == "1"


def test_no_metal_fails(tmp_path):
    result, figures = run(write(tmp_path, tie() + [nplus_at(5.0)]))
    assert result.returncode == 2
    assert "no Metal1 to Metal5 or TopMetal2" in result.stderr
    assert figures["lu_b_violations"] == "0"


def test_non_manhattan_shape_fails(tmp_path):
    slanted = (METAL1, [(100.0, 0.0), (101.0, 0.0), (102.0, 1.0), (100.0, 1.0)])
    result, _ = run(write(tmp_path, BASE, polygons=[slanted]))
    assert result.returncode == 2
    assert "non-Manhattan shape on Metal1" in result.stderr


# reading


def test_missing_file_fails(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert figures == {}
    assert "cannot read" in result.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a stream file")
    result, _ = run(path)
    assert result.returncode == 2


def test_missing_cell_fails(tmp_path):
    path = write(tmp_path, BASE)
    result, figures = run(path, "--cell", "ABSENT")
    assert result.returncode == 2
    assert "no cell ABSENT" in result.stderr
    result, figures = run(path, "--cell", "TOP")
    assert result.returncode == 0


def test_missing_subcell_fails(tmp_path):
    library = gdstk.Library()
    top = library.new_cell("TOP")
    for (layer, datatype), (x0, y0, x1, y1) in BASE:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    top.add(gdstk.Reference("GHOST", (10.0, 0.0)))
    path = tmp_path / "ghost.gds"
    library.write_gds(path)
    result, _ = run(path)
    assert result.returncode == 2
    assert "GHOST" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    library = gdstk.Library()
    for name in ("ONE", "TWO"):
        cell = library.new_cell(name)
        for (layer, datatype), (x0, y0, x1, y1) in BASE:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = tmp_path / "two.gds"
    library.write_gds(path)
    result, _ = run(path)
    assert result.returncode == 2
    assert "--cell" in result.stderr
    result, _ = run(path, "--cell", "TWO")
    assert result.returncode == 0

import pathlib
import subprocess
import sys

import gdstk
import pytest

from ampsar import layout_rules

ROOT = pathlib.Path(__file__).resolve().parent.parent

# kit layer numbers, written out here so that a swapped layer in the script shows
ACTIV, GATPOLY, CONT, PSD, NWELL = 1, 5, 6, 14, 31
METALS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67}
TOPMETAL1, TOPMETAL2 = 126, 134


def box(layer, x0, y0, x1, y1, datatype=0):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype)


def tie(x0, y0, x1, y1, contact=True):
    """p+ Activ in pSD, with one contact at its centre."""
    shapes = [box(ACTIV, x0, y0, x1, y1), box(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]
    if contact:
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        shapes.append(box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    return shapes


def nmos(x0, y0, x1, y1):
    """N+ Activ with a gate across it and a contact on each side."""
    middle, y = (x0 + x1) / 2, (y0 + y1) / 2
    return [box(ACTIV, x0, y0, x1, y1),
            box(GATPOLY, middle - 0.2, y0 - 0.3, middle + 0.2, y1 + 0.3),
            box(CONT, x0 + 0.1, y - 0.08, x0 + 0.26, y + 0.08),
            box(CONT, x1 - 0.26, y - 0.08, x1 - 0.1, y + 0.08)]


def write(folder, shapes, name="case"):
    library = gdstk.Library()
    library.new_cell(name).add(*shapes)
    path = pathlib.Path(folder) / f"{name}.gds"
    library.write_gds(str(path))
    return path


def measure(folder, shapes):
    """Figures of the report as a dict, the whole report, and whether it failed."""
    lines, failed = layout_rules.check(write(folder, shapes))
    figures = {}
    for line in lines:
        cell, text = line.split(": ", 1)
        assert cell == "case"
        if " = " in text:
            name, value = text.split(" = ")
            figures[name] = float(value)
    return figures, "\n".join(lines), failed


def run(*paths, home):
    return subprocess.run([sys.executable, "-m", "ampsar.layout_rules", *map(str, paths)],
                          cwd=ROOT, env={"HOME": str(home), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, timeout=120)


# LU.b

# a tie 1 um wide from x = 0 to 1, y = 0 to 10, so an N+ box reaching x = 1 + d
# over y = 3 to 7 lies d from the tie at its far edge
LEFT_TIE = tie(0, 0, 1, 10)


@pytest.mark.parametrize("distance, violations", [(19.5, 0), (20.5, 1)])
def test_nmos_on_both_sides_of_20um(tmp_path, distance, violations):
    figures, _, failed = measure(tmp_path, LEFT_TIE + nmos(15, 3, 1 + distance, 7))
    assert figures["lub_farthest_um"] == pytest.approx(distance, abs=0.02)
    assert figures["lub_violations"] == violations
    assert figures["lub_nplus_pieces"] == 1
    assert figures["lub_ties"] == 1
    assert failed == bool(violations)


@pytest.mark.parametrize("in_nwell, farthest", [(True, 10.0), (False, 40.0)])
def test_nplus_inside_nwell_is_not_counted(tmp_path, in_nwell, farthest):
    shapes = LEFT_TIE + nmos(5, 3, 11, 7) + [box(ACTIV, 35, 3, 41, 7)]
    if in_nwell:
        shapes.append(box(NWELL, 33, 1, 43, 9))
    figures, _, _ = measure(tmp_path, shapes)
    assert figures["lub_farthest_um"] == pytest.approx(farthest, abs=0.02)
    assert figures["lub_nplus_pieces"] == (1 if in_nwell else 2)


@pytest.mark.parametrize("contact, farthest, violations", [(False, 25.0, 1), (True, 12.0, 0)])
def test_tie_without_contact_does_not_count(tmp_path, contact, farthest, violations):
    shapes = LEFT_TIE + nmos(15, 3, 26, 7) + tie(27, 0, 28, 10, contact=contact)
    figures, _, _ = measure(tmp_path, shapes)
    assert figures["lub_ties"] == (2 if contact else 1)
    assert figures["lub_farthest_um"] == pytest.approx(farthest, abs=0.02)
    assert figures["lub_violations"] == violations


def test_pplus_inside_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0, 1, 10) + [box(NWELL, -1, -1, 2, 11)] + nmos(5, 3, 8, 7)
    figures, text, failed = measure(tmp_path, shapes)
    assert figures["lub_ties"] == 0
    assert figures["lub_violations"] == 1
    assert "no substrate tie" in text
    assert failed


def test_tie_counts_only_within_6um_of_its_contact(tmp_path):
    # The strip runs 40 um with its contact at the left end, so it reaches
    # x = 6.58 and the far corner of the N+ box is 25.75 um from the top
    # corner of that reach.
    strip = [box(ACTIV, 0, 0, 40, 1), box(PSD, -0.2, -0.2, 40.2, 1.2),
             box(CONT, 0.42, 0.42, 0.58, 0.58)]
    figures, _, failed = measure(tmp_path, strip + nmos(30, 3, 32, 5))
    assert figures["lub_farthest_um"] == pytest.approx(25.75, abs=0.03)
    assert figures["lub_violations"] == 1
    assert failed

    strip[2] = box(CONT, 39.42, 0.42, 39.58, 0.58)
    figures, _, failed = measure(tmp_path, strip + nmos(30, 3, 32, 5))
    assert figures["lub_farthest_um"] == pytest.approx(5.27, abs=0.03)
    assert not failed


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("far_edge, farthest, violations", [(19, 18.0, 0), (23, 22.0, 1)])
def test_worst_nplus_is_picked_in_either_order(tmp_path, order, far_edge, farthest, violations):
    pieces = [nmos(5, 1, 13, 3), nmos(5, 6, far_edge, 8)][::order]
    figures, _, _ = measure(tmp_path, LEFT_TIE + pieces[0] + pieces[1])
    assert figures["lub_nplus_pieces"] == 2
    assert figures["lub_farthest_um"] == pytest.approx(farthest, abs=0.02)
    assert figures["lub_violations"] == violations


def test_no_nplus_is_said_and_passes(tmp_path):
    figures, text, failed = measure(tmp_path, LEFT_TIE + [box(METALS["metal1"], 0, 0, 1, 1)])
    assert "no N+ active outside NWell" in text
    assert figures["lub_violations"] == 0
    assert "lub_farthest_um" not in figures
    assert not failed


def test_nplus_without_any_tie_fails(tmp_path):
    figures, text, failed = measure(tmp_path, nmos(0, 0, 3, 3) + nmos(10, 0, 13, 3))
    assert figures["lub_violations"] == 2
    assert "no substrate tie" in text
    assert failed


def test_shapes_of_referenced_cells_are_placed(tmp_path):
    library = gdstk.Library()
    child = library.new_cell("tap")
    child.add(*tie(0, 0, 1, 10))
    top = library.new_cell("case")
    top.add(*nmos(8, 3, 15, 7), gdstk.Reference(child, (20, 0)))
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    lines, failed = layout_rules.check(path)
    assert "case: lub_farthest_um = 12.0" in lines
    assert not failed


# wide metal

def pair(layer, width, gap, run, other_width=None, shift=0.0):
    """A line `width` wide and `run` long with a neighbour `gap` to its right, `shift` up."""
    other = width if other_width is None else other_width
    return [box(layer, 0, 0, width, run),
            box(layer, width + gap, shift, width + gap + other, run + shift)]


@pytest.mark.parametrize("gap, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_lines_at_both_sides_of_the_limit(tmp_path, gap, violations):
    figures, text, failed = measure(tmp_path, pair(METALS["metal1"], 0.5, gap, 2.0))
    assert figures["metal1_wide_space_violations"] == violations
    assert figures["metal1_wide_least_space_um"] == pytest.approx(gap, abs=1e-3)
    assert failed == bool(violations)
    assert ("metal1_wide violation, space 0.210 um" in text) == bool(violations)


def test_metal1_run_below_1um_does_not_count(tmp_path):
    shapes = pair(METALS["metal1"], 0.5, 0.21, 2.0, shift=1.2)
    figures, text, failed = measure(tmp_path, shapes)
    assert figures["metal1_wide_space_violations"] == 0
    assert "metal1_wide_least_space_um" not in figures
    assert "metal1_wide: no line wider than 0.3 um" in text
    assert not failed


def test_metal1_line_of_0p28_is_not_wide(tmp_path):
    figures, _, failed = measure(tmp_path, pair(METALS["metal1"], 0.28, 0.19, 2.0))
    assert figures["metal1_wide_space_violations"] == 0
    assert "metal1_wide_least_space_um" not in figures
    assert not failed


def test_one_wide_line_is_enough(tmp_path):
    shapes = pair(METALS["metal1"], 0.5, 0.21, 2.0, other_width=0.16)
    figures, _, _ = measure(tmp_path, shapes)
    assert figures["metal1_wide_space_violations"] == 1


@pytest.mark.parametrize("gap, violations", [(0.23, 1), (0.25, 0)])
def test_metal2_beside_a_0p45_line(tmp_path, gap, violations):
    figures, _, failed = measure(tmp_path, pair(METALS["metal2"], 0.45, gap, 2.0, other_width=0.2))
    assert figures["metal2_wide_space_violations"] == violations
    assert figures["metal2_wide_least_space_um"] == pytest.approx(gap, abs=1e-3)
    assert figures["metal1_wide_space_violations"] == 0
    assert failed == bool(violations)


def test_metal1_and_metal2_limits_are_their_own(tmp_path):
    # 0.23 um beside a 0.35 um line passes on Metal1 (0.22) and on Metal2,
    # where a 0.35 um line is not wide
    shapes = (pair(METALS["metal1"], 0.35, 0.23, 2.0)
              + pair(METALS["metal2"], 0.35, 0.23, 2.0))
    figures, _, failed = measure(tmp_path, shapes)
    assert figures["metal1_wide_least_space_um"] == pytest.approx(0.23, abs=1e-3)
    assert "metal2_wide_least_space_um" not in figures
    assert not failed


@pytest.mark.parametrize("metal", sorted(METALS))
@pytest.mark.parametrize("gap, violations", [(0.55, 1), (0.65, 0)])
def test_lines_wider_than_10um(tmp_path, metal, gap, violations):
    figures, _, failed = measure(tmp_path, pair(METALS[metal], 12.0, gap, 12.0))
    assert figures[f"{metal}_wide10_space_violations"] == violations
    assert figures[f"{metal}_wide10_least_space_um"] == pytest.approx(gap, abs=1e-3)
    assert figures[f"{metal}_wide_space_violations"] == 0
    assert failed == bool(violations)


def test_run_below_10um_beside_a_12um_line(tmp_path):
    figures, _, _ = measure(tmp_path, pair(METALS["metal3"], 12.0, 0.55, 12.0, shift=2.5))
    assert figures["metal3_wide10_space_violations"] == 0
    assert figures["metal3_wide_least_space_um"] == pytest.approx(0.55, abs=1e-3)


@pytest.mark.parametrize("gap, run, violations", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 40, 0)])
def test_topmetal2_beside_a_6um_line(tmp_path, gap, run, violations):
    figures, _, failed = measure(tmp_path, pair(TOPMETAL2, 6.0, gap, run, other_width=3.0))
    assert figures["topmetal2_wide_space_violations"] == violations
    assert ("topmetal2_wide_least_space_um" in figures) == (run > 50)
    assert failed == bool(violations)


def test_topmetal1_is_not_topmetal2(tmp_path):
    figures, text, failed = measure(tmp_path, pair(TOPMETAL1, 6.0, 4.9, 60, other_width=3.0))
    assert figures["topmetal2_wide_space_violations"] == 0
    assert "topmetal2: no shapes" in text
    assert not failed


@pytest.mark.parametrize("order", [1, -1])
def test_least_space_is_picked_in_either_order(tmp_path, order):
    layer = METALS["metal1"]
    neighbours = [box(layer, -0.45, 0, -0.2, 2), box(layer, 0.75, 0, 1.0, 2)][::order]
    figures, _, _ = measure(tmp_path, [box(layer, 0, 0, 0.5, 2)] + neighbours)
    assert figures["metal1_wide_least_space_um"] == pytest.approx(0.2, abs=1e-3)
    assert figures["metal1_wide_space_violations"] == 1


def test_ring_around_a_wide_line(tmp_path):
    # the hole of a merged ring is joined to its outline by a cut line, which
    # must not count as an edge
    layer = METALS["metal1"]
    ring = gdstk.boolean(box(layer, -1.21, -1.21, 1.71, 3.21), box(layer, -0.21, -0.21, 0.71, 2.21),
                         "not", layer=layer)
    edges, _ = layout_rules.edge_table(ring, [0])
    assert (edges[:, 4] - edges[:, 3]).sum() == pytest.approx(2 * (2.92 + 4.42 + 0.92 + 2.42))
    figures, _, _ = measure(tmp_path, ring + [box(layer, 0, 0, 0.5, 2)])
    assert figures["metal1_wide_space_violations"] == 2
    assert figures["metal1_wide_least_space_um"] == pytest.approx(0.21, abs=1e-3)


def test_notch_within_one_shape_is_not_checked(tmp_path):
    layer = METALS["metal1"]
    fork = pair(layer, 0.5, 0.21, 2.0) + [box(layer, 0, -0.5, 1.21, 0)]
    figures, _, _ = measure(tmp_path, fork)
    assert figures["metal1_wide_space_violations"] == 0


def test_pins_and_labels_are_not_geometry(tmp_path):
    layer = METALS["metal1"]
    shapes = pair(layer, 0.5, 0.21, 2.0) + [box(layer, 0, 0.5, 1.21, 1.5, datatype=2),
                                            box(layer, 0, 0.5, 1.21, 1.5, datatype=25)]
    figures, _, _ = measure(tmp_path, shapes)
    assert figures["metal1_wide_space_violations"] == 1


def test_skew_edges_fail_because_they_are_not_measured(tmp_path):
    slanted = gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=METALS["metal2"])
    figures, _, failed = measure(tmp_path, [slanted])
    assert figures["metal2_non_manhattan_edges"] == 1
    assert failed


# command

def test_command_exit_status(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    clean = write(tmp_path, LEFT_TIE + nmos(5, 3, 8, 7), name="clean")
    broken = write(tmp_path, LEFT_TIE + nmos(15, 3, 22, 7), name="broken")

    result = run(clean, home=home)
    assert result.returncode == 0, result.stderr
    assert "clean: lub_farthest_um = 7.0" in result.stdout.splitlines()
    result = run(clean, broken, home=home)
    assert result.returncode == 1
    assert "broken: lub_violations = 1" in result.stdout.splitlines()


def test_missing_and_garbled_files_exit_2(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    clean = write(tmp_path, LEFT_TIE + nmos(5, 3, 8, 7), name="clean")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(clean.read_bytes()[:100])

    for path in (tmp_path / "missing.gds", garbled, truncated):
        result = run(path, home=home)
        assert result.returncode == 2, path
        assert str(path) in result.stderr
    result = run(clean, tmp_path / "missing.gds", home=home)
    assert result.returncode == 2
    assert "clean: lub_violations = 0" in result.stdout.splitlines()


@pytest.mark.parametrize("cells", [0, 2])
def test_exactly_one_top_cell(tmp_path, cells):
    library = gdstk.Library()
    for index in range(cells):
        library.new_cell(f"top{index}").add(box(ACTIV, 0, 0, 1, 1))
    path = tmp_path / "tops.gds"
    library.write_gds(str(path))
    home = tmp_path / "home"
    home.mkdir()
    result = run(path, home=home)
    assert result.returncode == 2
    assert f"{cells} top cells" in result.stderr

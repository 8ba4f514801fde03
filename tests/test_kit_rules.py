import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "kit_rules.py")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


# HELPERS
def write_gds(path, boxes, tops=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in tops:
        cell = layout.create_cell(name)
        for layer, (left, bottom, right, top) in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return str(path)


def run(*paths, top=None):
    words = [sys.executable, SCRIPT, *map(str, paths)]
    if top:
        words += ["--top", top]
    return subprocess.run(words, capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def metal_layout(tmp_path, layer, boxes):
    # every layout carries a tie, an N+ area and a short Metal1 line, so only the rule under test is at stake
    shapes = tie(0, -20, 1, -19) + nplus(2, -20, 3, -19) + [(METAL1, (0, -20, 0.2, -19))]
    shapes += [(layer, box) for box in boxes]
    return write_gds(tmp_path / "metal.gds", shapes)


# LU.b
def test_lub_known_distance(tmp_path):
    # tie edge at x = 1, far edge of the N+ area at x = 13.5
    path = write_gds(tmp_path / "lub.gds", tie(0, 0, 1, 10) + nplus(5, 2, 13.5, 4) + [(METAL1, (0, 0, 1, 1))])
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lub_worst_um"] == pytest.approx(12.5, abs=0.002)
    assert values["lub_violations"] == 0
    assert values["violations"] == 0


@pytest.mark.parametrize("far_edge, violations", [(20.99, 0), (21.01, 1)])
def test_lub_limit(tmp_path, far_edge, violations):
    path = write_gds(tmp_path / "lub.gds", tie(0, 0, 1, 10) + nplus(18, 2, far_edge, 4) + [(METAL1, (0, 0, 1, 1))])
    values = figures(run(path).stdout)
    assert values["lub_worst_um"] == pytest.approx(far_edge - 1, abs=0.002)
    assert values["lub_violations"] == violations
    assert values["violations"] == violations


@pytest.mark.parametrize("left, right", [(8, 14), (14, 8)])
def test_lub_worst_either_side(tmp_path, left, right):
    shapes = tie(0, 0, 1, 10) + nplus(-left, 2, -1, 4) + nplus(2, 2, 1 + right, 4) + [(METAL1, (0, 0, 1, 1))]
    values = figures(run(write_gds(tmp_path / "lub.gds", shapes)).stdout)
    assert values["lub_worst_um"] == pytest.approx(14, abs=0.002)


def test_lub_diagonal_distance(tmp_path):
    # farthest corner of the N+ area lies 3 um right and 4 um above the tie corner
    path = write_gds(tmp_path / "lub.gds", tie(0, 0, 1, 1) + nplus(2, 2, 4, 5) + [(METAL1, (0, 0, 1, 1))])
    assert figures(run(path).stdout)["lub_worst_um"] == pytest.approx(5, abs=0.005)


def test_lub_well_tap_not_judged(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(30, 0, 31, 1) + [(NWELL, (29, -1, 40, 2)), (METAL1, (0, 0, 1, 1))]
    result = run(write_gds(tmp_path / "lub.gds", shapes))
    assert result.returncode == 0
    assert "nothing to judge" in result.stdout
    assert "lub_worst_um" not in figures(result.stdout)
    assert figures(result.stdout)["lub_violations"] == 0


def test_lub_well_pplus_no_tie(tmp_path):
    # P+ at x = 36 sits in the NWell, so the N+ area at x = 45 counts from the tie at x = 1
    shapes = tie(0, 0, 1, 1) + tie(35, 0, 36, 1) + nplus(44, 0, 45, 1)
    shapes += [(NWELL, (29, -1, 40, 2)), (METAL1, (0, 0, 1, 1))]
    values = figures(run(write_gds(tmp_path / "lub.gds", shapes)).stdout)
    assert values["lub_worst_um"] == pytest.approx(44, abs=0.002)
    assert values["lub_violations"] == 1


def test_lub_no_tie(tmp_path):
    shapes = nplus(0, 0, 1, 1) + nplus(5, 0, 6, 1) + [(PSD, (20, 20, 21, 21)), (METAL1, (0, 0, 1, 1))]
    result = run(write_gds(tmp_path / "lub.gds", shapes))
    assert "no substrate tie" in result.stdout
    assert figures(result.stdout)["lub_violations"] == 2


# WIDE METAL
def test_metal1_known_space(tmp_path):
    path = metal_layout(tmp_path, METAL1, [(0, 0, 0.5, 5), (0.75, 0, 0.95, 5)])
    values = figures(run(path).stdout)
    assert values["widemetal_worst_um"] == pytest.approx(0.25, abs=1e-4)
    assert values["widemetal_violations"] == 0


@pytest.mark.parametrize("space, violations", [(0.219, 1), (0.221, 0)])
def test_metal1_limit(tmp_path, space, violations):
    path = metal_layout(tmp_path, METAL1, [(0, 0, 0.5, 5), (0.5 + space, 0, 0.7 + space, 5)])
    values = figures(run(path).stdout)
    assert values["widemetal_worst_um"] == pytest.approx(space, abs=1e-4)
    assert values["widemetal_violations"] == violations
    assert values["violations"] == violations


@pytest.mark.parametrize("first, second", [(0.30, 0.26), (0.26, 0.30)])
def test_metal1_worst_either_side(tmp_path, first, second):
    boxes = [(-first - 0.2, 0, -first, 5), (0, 0, 0.5, 5), (0.5 + second, 0, 0.7 + second, 5)]
    values = figures(run(metal_layout(tmp_path, METAL1, boxes)).stdout)
    assert values["widemetal_worst_um"] == pytest.approx(0.26, abs=1e-4)


def test_metal1_short_run_and_narrow_line(tmp_path):
    # a 0.9 um run and a line of exactly 0.3 um are both outside M1.e
    boxes = [(0, 0, 0.5, 5), (0.7, 0, 0.9, 0.9), (10, 0, 10.3, 5), (10.5, 0, 10.7, 5)]
    result = run(metal_layout(tmp_path, METAL1, boxes))
    values = figures(result.stdout)
    assert values["widemetal_violations"] == 0
    assert "no neighbour" in result.stdout


def test_metal2_rules(tmp_path):
    # 0.23 um beside a 0.4 um line breaks M2.e, 0.5 um beside a 12 um line over 12 um breaks M2.f
    boxes = [(0, 0, 0.4, 5), (0.63, 0, 0.83, 5), (20, 0, 32, 12), (32.5, 0, 33, 12)]
    values = figures(run(metal_layout(tmp_path, METAL2, boxes)).stdout)
    assert values["widemetal_violations"] == 2
    assert values["widemetal_worst_um"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("space, violations", [(4.9, 1), (5.1, 0)])
def test_topmetal2_limit(tmp_path, space, violations):
    boxes = [(0, 0, 6, 60), (6 + space, 0, 10 + space, 60)]
    values = figures(run(metal_layout(tmp_path, TOPMETAL2, boxes)).stdout)
    assert values["widemetal_worst_um"] == pytest.approx(space, abs=1e-4)
    assert values["widemetal_violations"] == violations


def test_no_wide_line(tmp_path):
    result = run(metal_layout(tmp_path, METAL1, [(0, 0, 0.2, 5), (0.4, 0, 0.6, 5)]))
    assert result.returncode == 0
    assert "nothing to judge" in result.stdout
    assert "widemetal_worst_um" not in figures(result.stdout)
    assert figures(result.stdout)["widemetal_violations"] == 0


# BAD INPUT
def test_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout


@pytest.mark.parametrize("content", [b"", b"not a stream file\n" * 20, bytes(range(256)) * 4])
def test_garbled_gds(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_truncated_gds(tmp_path):
    path = write_gds(tmp_path / "whole.gds", tie(0, 0, 1, 1) + [(METAL1, (0, 0, 1, 1))])
    data = open(path, "rb").read()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    assert run(cut).returncode != 0


def test_missing_layer(tmp_path):
    # no pSD, so no tie can be told from an N+ area
    path = write_gds(tmp_path / "nopsd.gds", nplus(0, 0, 1, 1) + [(METAL1, (0, 0, 1, 1))])
    result = run(path)
    assert result.returncode != 0
    assert "pSD" in result.stderr


def test_top_cell(tmp_path):
    path = write_gds(tmp_path / "two.gds", tie(0, 0, 1, 1) + [(METAL1, (0, 0, 1, 1))], tops=("A", "B"))
    assert run(path).returncode != 0
    assert run(path, top="B").returncode == 0
    assert run(path, top="C").returncode != 0


# NETLIST
def test_netlist_names_top_cell(tmp_path):
    path = write_gds(tmp_path / "top.gds", tie(0, 0, 1, 1) + [(METAL1, (0, 0, 1, 1))])
    good = tmp_path / "good.spice"
    good.write_text("* extracted\n.SUBCKT top A B\nM1 A B 0 0 sg13_lv_nmos\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt topper A B\n.ends\n")
    assert run("--netlist", good, path).returncode == 0
    assert run("--netlist", other, path).returncode != 0
    assert run("--netlist", tmp_path / "absent.spice", path).returncode != 0


# GROWTH
def test_growth_matches_minkowski_sum():
    sys.path.insert(0, os.path.dirname(SCRIPT))
    try:
        import kit_rules
    finally:
        sys.path.pop(0)
    shapes = db.Region(db.Polygon([db.Point(0, 0), db.Point(4000, 0), db.Point(4000, 1000), db.Point(1000, 1000),
                                   db.Point(1000, 3000), db.Point(0, 3000)]))
    shapes.insert(db.Polygon([db.Point(6000, 0), db.Point(9000, 500), db.Point(7000, 2500)]))
    shapes.insert(db.Box(0, 5000, 2000, 5600))
    for distance in (3, 480, 1500):
        own = kit_rules.grown(shapes, distance)
        reference = shapes.minkowski_sum(kit_rules.disk(distance)).merged()
        assert (own ^ reference).area() <= 1e-4 * reference.area()
        assert own.area() > shapes.area()


# LU.a
def well_layout(tmp_path, wells, ties, pplus_areas):
    shapes = [(NWELL, box) for box in wells]
    for box in ties:
        shapes += nplus(*box)
    for box in pplus_areas:
        shapes += tie(*box)
    # a substrate tie and a Metal1 line far below keep the other rules quiet
    shapes += tie(0, -30, 1, -29) + [(METAL1, (0, -30, 0.2, -29))]
    return write_gds(tmp_path / "lua.gds", shapes)


def test_lua_known_distance(tmp_path):
    # well tie edge at x = 2, far edge of the P+ area at x = 14.5
    path = well_layout(tmp_path, [(0, 0, 30, 5)], [(1, 1, 2, 4)], [(6, 2, 14.5, 3)])
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lua_worst_um"] == pytest.approx(12.5, abs=0.002)
    assert values["lua_violations"] == 0
    assert values["violations"] == 0


@pytest.mark.parametrize("far_edge, violations", [(21.99, 0), (22.01, 1)])
def test_lua_limit(tmp_path, far_edge, violations):
    path = well_layout(tmp_path, [(0, 0, 30, 5)], [(1, 1, 2, 4)], [(19, 2, far_edge, 3)])
    values = figures(run(path).stdout)
    assert values["lua_worst_um"] == pytest.approx(far_edge - 2, abs=0.002)
    assert values["lua_violations"] == violations
    assert values["violations"] == violations


@pytest.mark.parametrize("left, right", [(8, 14), (14, 8)])
def test_lua_worst_either_side(tmp_path, left, right):
    path = well_layout(tmp_path, [(-20, 0, 20, 5)], [(0, 1, 1, 4)], [(-left, 2, -1, 3), (2, 2, 1 + right, 3)])
    assert figures(run(path).stdout)["lua_worst_um"] == pytest.approx(14, abs=0.002)


def test_lua_path_inside_well(tmp_path):
    # U-shaped well: 10 um straight from the tie, 41.07 um along the well round both inner corners
    wells = [(0, 0, 2, 20), (0, 0, 12, 2), (10, 0, 12, 20)]
    path = well_layout(tmp_path, wells, [(0.5, 18, 1.5, 19)], [(10.5, 18, 11.5, 19)])
    values = figures(run(path).stdout)
    along = math.hypot(0.5, 16) + 8 + math.hypot(1.5, 17)
    assert values["lua_worst_um"] == pytest.approx(along, abs=0.05)
    assert values["lua_violations"] == 1


def test_lua_tie_in_other_well(tmp_path):
    # the tie at x = 4 lies in its own well, so the P+ area 2 um away has none
    path = well_layout(tmp_path, [(0, 0, 3, 5), (3.7, 0, 10, 5)], [(4, 1, 5, 4)], [(1, 2, 2, 3)])
    result = run(path)
    assert "without a tie" in result.stdout
    values = figures(result.stdout)
    assert "lua_worst_um" not in values
    assert values["lua_violations"] == 1
    assert values["violations"] == 1


def test_lua_no_well_tie(tmp_path):
    path = well_layout(tmp_path, [(0, 0, 10, 5)], [], [(1, 2, 2, 3), (5, 2, 6, 3)])
    result = run(path)
    assert "no well tie" in result.stdout
    assert figures(result.stdout)["lua_violations"] == 2


def test_lua_substrate_pplus_not_judged(tmp_path):
    # P+ outside every well is a substrate tie, which LU.a leaves alone
    path = well_layout(tmp_path, [(0, 0, 5, 5)], [(1, 1, 2, 4)], [(40, 2, 41, 3)])
    result = run(path)
    assert "LU.a: no P+ active in an N-well" in result.stdout
    assert figures(result.stdout)["lua_violations"] == 0

# Layout rule measurement tests

import os
import subprocess
import sys

import pytest

import klayout.db as klayout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import rules  # noqa: E402



def draw(path, shapes):
    """Write a GDS with one top cell holding (layer, x0, y0, x1, y1) boxes in um."""
    layout = klayout.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("test")
    for name, x0, y0, x1, y1 in shapes:
        index = layout.layer(*rules.LAYERS[name])
        top.shapes(index).insert(klayout.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def tie(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1), ("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def measure(path):
    layout, top = rules.read(path)
    return layout, top


# Latch-up distance

def test_tie_distance_of_a_known_layout(tmp_path):
    print("N+ square whose far edge lies 9 um from a tie")
    path = draw(tmp_path / "near.gds", [("Activ", 0, 0, 1, 1)] + tie(9, 0, 10, 1))
    worst, count = rules.tie_distance(*measure(path))
    assert count == 1
    assert worst == pytest.approx(9.0, abs=0.02)
    assert rules.check(path) == []


def test_tie_distance_counts_the_far_corner(tmp_path):
    print("far corner of N+ lies on the diagonal from the tie")
    path = draw(tmp_path / "corner.gds", [("Activ", 0, 0, 1, 1)] + tie(13, 9, 14, 10))
    worst, _ = rules.tie_distance(*measure(path))
    assert worst == pytest.approx((13 ** 2 + 9 ** 2) ** 0.5, abs=0.03)


def test_far_tie_breaks_lu_b(tmp_path):
    print("N+ square 25 um from the only tie")
    path = draw(tmp_path / "far.gds", [("Activ", 0, 0, 1, 1)] + tie(25, 0, 26, 1))
    worst, _ = rules.tie_distance(*measure(path))
    assert worst == pytest.approx(25.0, abs=0.02)
    assert rules.check(path) == ["LU.b"]


def test_long_n_area_is_judged_by_its_far_end(tmp_path):
    print("N+ strip 30 um long that starts beside a tie")
    path = draw(tmp_path / "strip.gds", [("Activ", 0, 0, 30, 1)] + tie(-2, 0, -1, 1))
    worst, _ = rules.tie_distance(*measure(path))
    assert worst == pytest.approx(31.0, abs=0.02)
    assert rules.check(path) == ["LU.b"]


def test_n_area_in_nwell_needs_no_tie(tmp_path):
    print("N+ inside NWell, 50 um from the tie, is an NWell tie itself")
    shapes = [("Activ", 0, 0, 1, 1), ("Activ", 50, 0, 51, 1), ("NWell", 49, -1, 52, 2)] + tie(2, 0, 3, 1)
    worst, count = rules.tie_distance(*measure(draw(tmp_path / "well.gds", shapes)))
    assert count == 1
    assert worst == pytest.approx(2.0, abs=0.02)


def test_no_tie_at_all_breaks_lu_b(tmp_path):
    path = draw(tmp_path / "untied.gds", [("Activ", 0, 0, 1, 1), ("Metal1", 0, 0, 1, 1)])
    assert rules.check(path) == ["LU.b"]


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_worst_of_two_areas_in_either_order(tmp_path, order):
    print(f"two N+ areas, {order}")
    near = [("Activ", 5, 0, 6, 1)]
    far = [("Activ", -12, 0, -11, 1)]
    shapes = (near + far if order == "near first" else far + near) + tie(9, 0, 10, 1)
    worst, count = rules.tie_distance(*measure(draw(tmp_path / "two.gds", shapes)))
    assert count == 2
    assert worst == pytest.approx(21.0, abs=0.02)


# Space beside wide lines

def wide_pair(layer, width, space, run, thin=0.2):
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + thin)]


def test_metal1_wide_line_at_known_space(tmp_path):
    print("Metal1 0.4 um wide, neighbour 0.25 um away over 3 um")
    path = draw(tmp_path / "m1.gds", wide_pair("Metal1", 0.4, 0.25, 3.0))
    least, count = rules.wide_spacing(*measure(path), "Metal1", 0.3, 1.0, 2.0)
    assert count == 1
    assert least == pytest.approx(0.25, abs=1e-6)
    assert rules.check(path) == []


def test_metal1_too_close_breaks_m1_e(tmp_path):
    path = draw(tmp_path / "m1_close.gds", wide_pair("Metal1", 0.4, 0.2, 3.0))
    least, _ = rules.wide_spacing(*measure(path), "Metal1", 0.3, 1.0, 2.0)
    assert least == pytest.approx(0.2, abs=1e-6)
    assert rules.check(path) == ["M1.e"]


def test_short_run_is_not_judged(tmp_path):
    print("Metal1 0.4 um wide with a 0.8 um neighbour at 0.2 um")
    path = draw(tmp_path / "m1_short.gds", [("Metal1", 0, 0, 5, 0.4), ("Metal1", 1, 0.6, 1.8, 0.8)])
    assert rules.check(path) == []


def test_line_of_exactly_the_width_is_not_wide(tmp_path):
    path = draw(tmp_path / "m1_narrow.gds", wide_pair("Metal1", 0.3, 0.2, 3.0))
    least, count = rules.wide_spacing(*measure(path), "Metal1", 0.3, 1.0, 2.0)
    assert count == 0
    assert rules.check(path) == []


@pytest.mark.parametrize("metal", [2, 3, 4, 5])
def test_upper_metals_need_0_24(tmp_path, metal):
    layer = f"Metal{metal}"
    print(f"{layer} 0.5 um wide, neighbours at 0.22 and 0.26 um")
    assert rules.check(draw(tmp_path / "close.gds", wide_pair(layer, 0.5, 0.22, 2.0))) == [f"M{metal}.e"]
    assert rules.check(draw(tmp_path / "apart.gds", wide_pair(layer, 0.5, 0.26, 2.0))) == []


def test_very_wide_line_needs_0_6(tmp_path):
    print("Metal2 12 um wide over 12 um, neighbour at 0.5 um")
    path = draw(tmp_path / "m2_plate.gds", wide_pair("Metal2", 12.0, 0.5, 12.0, thin=0.3))
    assert rules.check(path) == ["M2.f"]
    path = draw(tmp_path / "m2_plate_ok.gds", wide_pair("Metal2", 12.0, 0.65, 12.0, thin=0.3))
    assert rules.check(path) == []


def test_topmetal2_wide_long_line_needs_5_um(tmp_path):
    print("TopMetal2 6 um wide over 60 um, neighbour at 4 um, then at 5.5 um")
    path = draw(tmp_path / "tm2.gds", wide_pair("TopMetal2", 6.0, 4.0, 60.0, thin=2.0))
    least, _ = rules.wide_spacing(*measure(path), "TopMetal2", 5.0, 50.0, 11.0)
    assert least == pytest.approx(4.0, abs=1e-6)
    assert rules.check(path) == ["TM2.bR"]
    assert rules.check(draw(tmp_path / "tm2_ok.gds", wide_pair("TopMetal2", 6.0, 5.5, 60.0, thin=2.0))) == []


@pytest.mark.parametrize("order", ["close first", "closer first"])
def test_least_space_of_two_neighbours_in_either_order(tmp_path, order):
    print(f"two neighbours of a wide Metal3 line, {order}")
    close = [("Metal3", 0, 0.73, 3, 0.93)]
    closer = [("Metal3", 0, -0.41, 3, -0.21)]
    shapes = [("Metal3", 0, 0, 3, 0.5)] + (close + closer if order == "close first" else closer + close)
    least, _ = rules.wide_spacing(*measure(draw(tmp_path / "two.gds", shapes)), "Metal3", 0.39, 1.0, 2.0)
    assert least == pytest.approx(0.21, abs=1e-6)


# Inputs that can't be measured

def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "layout", "rules.py"),
                             str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "missing" in result.stderr


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("GDS? no: this file is text, written to stand for a damaged layout\n")
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "layout", "rules.py"),
                             str(garbled)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "not readable" in result.stderr


def test_empty_cell_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no shapes"):
        rules.read(draw(tmp_path / "empty.gds", []))


def test_broken_rule_fails_the_command(tmp_path):
    path = draw(tmp_path / "far.gds", [("Activ", 0, 0, 1, 1)] + tie(25, 0, 26, 1))
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "layout", "rules.py"), path],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "LU.b" in result.stdout

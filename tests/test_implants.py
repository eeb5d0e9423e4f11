# ==============================================================================
# test_implants.py  implant enclosure of diffusion and tap in a drawn layout
# ==============================================================================

import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import implants  # noqa: E402

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "met1": (68, 20)}


def write(path, boxes):
    """A one-cell GDS of (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, *corners in boxes:
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(db.DBox(*corners))
    layout.write(str(path))
    return str(path)


def tap_with(path, left, bottom, right, top):
    """A 0.3 um by 2 um p-tap whose psdm lies the given distances past its edges."""
    return write(path, [("tap", 0, 0, 0.3, 2), ("psdm", -left, -bottom, 0.3 + right, 2 + top)])


def test_implant_past_every_edge_is_clean(tmp_path):
    assert implants.misses(tap_with(tmp_path / "a.gds", 0.125, 0.125, 0.125, 0.125)) == []


def test_implant_on_the_bottom_edge_is_found_below_the_tap(tmp_path):
    found = implants.misses(tap_with(tmp_path / "a.gds", 0.125, 0, 0.125, 0.125))
    assert len(found) == 1
    name, implant, box = found[0]
    assert (name, implant) == ("tap", "psdm")
    assert box == pytest.approx((-0.125, -0.125, 0.425, 0.0))


def test_implant_on_the_top_edge_is_found_above_the_tap(tmp_path):
    found = implants.misses(tap_with(tmp_path / "a.gds", 0.125, 0.125, 0.125, 0))
    assert [box for *_, box in found] == [pytest.approx((-0.125, 2.0, 0.425, 2.125))]


def test_enclosure_of_half_the_rule_is_short(tmp_path):
    found = implants.misses(tap_with(tmp_path / "a.gds", 0.07, 0.125, 0.125, 0.125))
    assert [box for *_, box in found] == [pytest.approx((-0.125, -0.125, -0.07, 2.125))]


def test_short_nsdm_on_diffusion_is_named(tmp_path):
    gds = write(tmp_path / "a.gds", [("diff", 0, 0, 1, 1), ("nsdm", -0.125, -0.125, 1.125, 1.06)])
    assert [found[:2] for found in implants.misses(gds)] == [("diff", "nsdm")]


def test_diffusion_under_no_implant_is_a_miss(tmp_path):
    gds = write(tmp_path / "a.gds", [("diff", 0, 0, 1, 1), ("tap", 2, 0, 2.3, 1),
                                     ("psdm", 1.875, -0.125, 2.425, 1.125)])
    assert implants.misses(gds) == [("diff", "none", pytest.approx((0.0, 0.0, 1.0, 1.0)))]


def test_butting_edge_needs_no_enclosure(tmp_path):
    # n+ diffusion butting a p+ tap, each implant ending on the shared edge
    gds = write(tmp_path / "a.gds", [("diff", 0, 0, 1, 1), ("nsdm", -0.125, -0.125, 1, 1.125),
                                     ("tap", 1, 0, 1.3, 1), ("psdm", 1, -0.125, 1.425, 1.125)])
    assert implants.misses(gds) == []


def test_missing_garbled_or_empty_layout_fails(tmp_path):
    with pytest.raises(implants.LayoutError):
        implants.misses(str(tmp_path / "absent.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(implants.LayoutError):
        implants.misses(str(garbled))
    with pytest.raises(implants.LayoutError):
        implants.misses(write(tmp_path / "metal.gds", [("met1", 0, 0, 1, 1)]))


def test_command_exits_nonzero_on_a_miss_and_on_a_bad_file(tmp_path):
    script = os.path.join(ROOT, "layout", "implants.py")
    short = subprocess.run([sys.executable, script, tap_with(tmp_path / "a.gds", 0.125, 0, 0.125, 0.125)],
                           capture_output=True, text=True)
    assert short.returncode == 1
    assert "implants: 1 miss in" in short.stdout
    absent = subprocess.run([sys.executable, script, str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert absent.returncode == 2


def test_drawn_integrator_has_its_implants_past_every_edge(tmp_path):
    gds = tmp_path / "integrator1.gds"
    python = os.environ.get("KLAYOUT") or os.environ.get("PYTHON_EXE") or sys.executable
    subprocess.run([python, os.path.join(ROOT, "layout", "integrator1.py"), str(gds)], check=True,
                   capture_output=True)
    assert implants.misses(str(gds)) == []

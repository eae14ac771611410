# Own LU.b and wide-spacing scripts

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))
from layers import layer  # noqa: E402


def draw(path, shapes):
    """A one-cell GDS of (layer name, x0, y0, x1, y1) boxes."""
    library = gdstk.Library()
    cell = library.new_cell("probe")
    for name, *box in shapes:
        number, datatype = layer(name)
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def run(script, gds, *options):
    done = subprocess.run([sys.executable, str(LAYOUT / script), str(gds), *options], capture_output=True, text=True)
    print(done.stdout)
    return done.returncode, done.stdout


def nmos_and_tie(distance):
    """An N+ active with a contacted P+ tie distance um to its right."""
    return [("Activ.drawing", 0, 0, 2, 1), ("Activ.drawing", 2 + distance, 0, 3 + distance, 1),
            ("pSD.drawing", 1.9 + distance, -0.1, 3.1 + distance, 1.1),
            ("Cont.drawing", 2.4 + distance, 0.4, 2.56 + distance, 0.56)]


def test_latchup_finds_a_far_tie(tmp_path):
    print("LU.b: N+ active 25 um from its tie")
    code, out = run("check_latchup.py", draw(tmp_path / "far.gds", nmos_and_tie(25)))
    assert code == 1 and "FAIL" in out


def test_latchup_passes_a_near_tie(tmp_path):
    print("LU.b: N+ active 15 um from its tie")
    code, out = run("check_latchup.py", draw(tmp_path / "near.gds", nmos_and_tie(15)))
    assert code == 0 and "PASS" in out


def test_latchup_ignores_active_in_a_well(tmp_path):
    print("LU.b: far P+ and N+ inside an N-well count for nothing")
    shapes = nmos_and_tie(15) + [("Activ.drawing", 60, 0, 61, 1), ("NWell.drawing", 59, -1, 62, 2)]
    code, _ = run("check_latchup.py", draw(tmp_path / "well.gds", shapes))
    assert code == 0


def test_latchup_cannot_run_without_a_drawing(tmp_path):
    print("LU.b: a missing GDS and a GDS without active")
    assert run("check_latchup.py", tmp_path / "missing.gds")[0] == 2
    assert run("check_latchup.py", draw(tmp_path / "bare.gds", [("Metal1.drawing", 0, 0, 1, 1)]))[0] == 2


@pytest.mark.parametrize("metal,width,space,run_,expect", [
    ("Metal1.drawing", 0.4, 0.20, 2.0, 1),     # M1.e: 0.20 beside a 0.4 line over 2 um
    ("Metal1.drawing", 0.4, 0.22, 2.0, 0),
    ("Metal1.drawing", 0.28, 0.20, 2.0, 0),    # narrow line: only M1.b applies
    ("Metal1.drawing", 0.4, 0.20, 0.9, 0),     # run too short
    ("Metal3.drawing", 0.5, 0.23, 3.0, 1),     # M3.e
    ("Metal3.drawing", 0.5, 0.24, 3.0, 0),
    ("Metal5.drawing", 12.0, 0.5, 12.0, 1),    # M5.f
    ("Metal5.drawing", 12.0, 0.6, 12.0, 0),
    ("TopMetal2.drawing", 6.0, 4.0, 60.0, 1),  # TM2.bR
    ("TopMetal2.drawing", 6.0, 4.0, 40.0, 0),
])
def test_wide_spacing(tmp_path, metal, width, space, run_, expect):
    print(f"wide spacing: {metal} line {width} um wide, neighbour {space} um away over {run_} um")
    shapes = [(metal, 0, 0, width, run_ + 2), (metal, width + space, 1, width + space + 0.3, 1 + run_)]
    code, _ = run("check_wide_spacing.py", draw(tmp_path / "lines.gds", shapes), "--metal", metal.split(".")[0])
    assert code == expect


def test_wide_spacing_measures_runs_along_x(tmp_path):
    print("wide spacing: horizontal lines, one above the other")
    shapes = [("Metal2.drawing", 0, 0, 5, 0.5), ("Metal2.drawing", 1, 0.7, 4, 0.9)]
    assert run("check_wide_spacing.py", draw(tmp_path / "rows.gds", shapes), "--metal", "Metal2")[0] == 1


def test_wide_spacing_cannot_run_without_its_layers(tmp_path):
    print("wide spacing: a GDS without Metal2")
    code, out = run("check_wide_spacing.py", draw(tmp_path / "m1.gds", [("Metal1.drawing", 0, 0, 1, 1)]), "--metal", "Metal2")
    assert code == 2 and "CANNOT RUN" in out
    assert run("check_wide_spacing.py", tmp_path / "missing.gds")[0] == 2

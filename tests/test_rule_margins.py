import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rule_margins.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


# LAYOUT HELPERS

def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left, bottom, right, top))]


def n_plus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


# Metal-only layouts still need something for LU.b, or the script refuses to run.
FAR_TIE = tie(-200, -200, -199, -199) + n_plus(-197, -200, -196, -199)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, top="top"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), top],
                          capture_output=True, text=True, timeout=60)


def margins(tmp_path, shapes):
    result = run(write_gds(tmp_path / "test.gds", shapes))
    assert result.returncode == 0, result.stderr

    table = {}
    for line in result.stdout.splitlines()[2:]:
        check, layer, measured, limit, margin, *note = line.split()
        table[check] = {
            "measured": None if measured == "-" else float(measured),
            "limit": float(limit),
            "margin": None if margin == "-" else float(margin),
            "note": " ".join(note),
        }
    return table


def location(note):
    x, y = note.removeprefix("at (").removesuffix(")").split(",")
    return float(x), float(y)


# LU.B

def test_tie_distance_to_corner(tmp_path):
    lu_b = margins(tmp_path, tie(0, 0, 1, 1) + n_plus(4, 0, 13, 6))["LU.b"]
    assert lu_b["measured"] == pytest.approx(13.0, abs=0.01)
    assert lu_b["margin"] == pytest.approx(7.0, abs=0.01)
    assert location(lu_b["note"]) == pytest.approx((13.0, 6.0), abs=0.05)


def test_tie_distance_between_vertices(tmp_path):
    shapes = tie(0, 0, 1, 1) + tie(39, 0, 40, 1) + n_plus(2, 0, 38, 1)
    lu_b = margins(tmp_path, shapes)["LU.b"]
    assert lu_b["measured"] == pytest.approx(19.0, abs=0.01)
    assert location(lu_b["note"])[0] == pytest.approx(20.0, abs=0.05)


def test_tie_distance_violation(tmp_path):
    lu_b = margins(tmp_path, tie(0, 0, 1, 1) + n_plus(2, 0, 26, 1))["LU.b"]
    assert lu_b["measured"] == pytest.approx(25.0, abs=0.01)
    assert lu_b["margin"] == pytest.approx(-5.0, abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_region_any_order(tmp_path, reverse):
    regions = [n_plus(4, 0, 13, 6), n_plus(-15, -8, -10, -4)]
    if reverse:
        regions.reverse()
    lu_b = margins(tmp_path, tie(0, 0, 1, 1) + regions[0] + regions[1])["LU.b"]
    assert lu_b["measured"] == pytest.approx(17.0, abs=0.01)
    assert location(lu_b["note"]) == pytest.approx((-15.0, -8.0), abs=0.05)


def test_nwell_shapes_ignored(tmp_path):
    shapes = tie(0, 0, 1, 1) + n_plus(4, 0, 13, 6)
    shapes += [(NWELL, (50, 0, 60, 10))] + n_plus(55, 5, 56, 6)
    shapes += [(NWELL, (12, 8, 16, 12))] + tie(13, 9, 14, 10)
    lu_b = margins(tmp_path, shapes)["LU.b"]
    assert lu_b["measured"] == pytest.approx(13.0, abs=0.01)


@pytest.mark.parametrize("shapes", [n_plus(4, 0, 13, 6), [(METAL2, (0, 0, 1, 5))]],
                         ids=["no tie", "no activ"])
def test_nothing_to_measure_fails(tmp_path, shapes):
    result = run(write_gds(tmp_path / "test.gds", shapes))
    assert result.returncode != 0
    assert "LU.b" not in result.stdout


def test_no_n_plus_outside_a_well_is_said(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(NWELL, (10, 0, 20, 10))] + n_plus(12, 2, 14, 4)
    lu_b = margins(tmp_path, shapes)["LU.b"]
    assert lu_b["measured"] is None
    assert lu_b["note"] == "no N+ Activ outside NWell"


# WIDE-METAL SPACING

def test_wide_spacing(tmp_path):
    shapes = FAR_TIE + [(METAL2, (0, 0, 1, 5)), (METAL2, (1.3, 0, 2.3, 5))]
    table = margins(tmp_path, shapes)
    assert table["M2.e"]["measured"] == pytest.approx(0.3, abs=0.01)
    assert table["M2.e"]["margin"] == pytest.approx(0.06, abs=0.01)
    assert table["M2.f"]["note"] == "no wide line"
    assert table["M3.e"]["note"] == "no wide line"


def test_wide_run_spacing(tmp_path):
    shapes = FAR_TIE + [(METAL2, (0, 0, 12, 12)), (METAL2, (12.7, 0, 24.7, 12))]
    table = margins(tmp_path, shapes)
    assert table["M2.f"]["measured"] == pytest.approx(0.7, abs=0.01)
    assert table["M2.f"]["margin"] == pytest.approx(0.1, abs=0.01)
    assert table["M2.e"]["margin"] == pytest.approx(0.46, abs=0.01)


def test_wide_spacing_violation(tmp_path):
    shapes = FAR_TIE + [(METAL2, (0, 0, 1, 5)), (METAL2, (1.2, 0, 2.2, 5))]
    assert margins(tmp_path, shapes)["M2.e"]["margin"] == pytest.approx(-0.04, abs=0.01)


@pytest.mark.parametrize("check, layer, width, run_length, space, margin", [
    ("M1.e", METAL1, 0.4, 2, 0.25, 0.03),
    ("M5.e", METAL5, 1, 5, 0.3, 0.06),
    ("TM2.bR", TOPMETAL2, 6, 60, 6, 1.0),
])
def test_other_layers(tmp_path, check, layer, width, run_length, space, margin):
    shapes = FAR_TIE + [(layer, (0, 0, width, run_length)),
                        (layer, (width + space, 0, 2 * width + space, run_length))]
    assert margins(tmp_path, shapes)[check]["margin"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_smallest_spacing_any_order(tmp_path, reverse):
    pairs = [[(METAL2, (0, 0, 1, 5)), (METAL2, (1.5, 0, 2.5, 5))],
             [(METAL2, (10, 0, 11, 5)), (METAL2, (11.3, 0, 12.3, 5))]]
    if reverse:
        pairs.reverse()
    table = margins(tmp_path, FAR_TIE + pairs[0] + pairs[1])
    assert table["M2.e"]["measured"] == pytest.approx(0.3, abs=0.01)


def test_narrow_lines_not_wide(tmp_path):
    shapes = FAR_TIE + [(METAL2, (0, 0, 0.39, 5)), (METAL2, (0.6, 0, 0.99, 5))]
    assert margins(tmp_path, shapes)["M2.e"]["note"] == "no wide line"


def test_short_run_not_counted(tmp_path):
    shapes = FAR_TIE + [(METAL2, (0, 0, 1, 5)),
                        (METAL2, (1.1, 2, 1.4, 2.8)),
                        (METAL2, (-0.8, 0, -0.5, 5))]
    assert margins(tmp_path, shapes)["M2.e"]["measured"] == pytest.approx(0.5, abs=0.01)


# BAD INPUT

def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n" * 20)
    result = run(path)
    assert result.returncode != 0
    assert "LU.b" not in result.stdout


def test_missing_top_cell(tmp_path):
    path = write_gds(tmp_path / "test.gds", tie(0, 0, 1, 1) + n_plus(4, 0, 13, 6))
    result = run(path, top="bias_core")
    assert result.returncode != 0
    assert "LU.b" not in result.stdout

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)

# a tie and a small N+ area far from every metal test
SUBSTRATE = {ACTIV: [(-50, -50, -49, -49), (-48, -50, -46, -49)], PSD: [(-50, -50, -49, -49)]}


def draw(path, shapes, top="top", child=None):
    """Boxes in um, {layer: [(x1, y1, x2, y2)]}; child = (shapes, dx, dy) goes in a placed subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        inner, dx, dy = child
        sub = layout.create_cell("sub")
        for layer, boxes in inner.items():
            for box in boxes:
                sub.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(dx, dy))))
    layout.write(str(path))
    return path


def with_substrate(shapes):
    merged = {layer: list(boxes) for layer, boxes in SUBSTRATE.items()}
    for layer, boxes in shapes.items():
        merged.setdefault(layer, []).extend(boxes)
    return merged


def measure(capsys, path, top="top"):
    code = rules.main([str(path), top])
    out = capsys.readouterr()
    assert code == 0, out.err
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^(\w+) = (\S+)$", out.out)}
    return figures, out.out


def place(text, label):
    found = re.search(label + r".*?x (-?[\d.]+) um, y (-?[\d.]+) um", text)
    return float(found[1]), float(found[2])


def fails(capsys, *argv):
    code = rules.main([str(arg) for arg in argv])
    assert code != 0
    message = capsys.readouterr().err
    assert "cannot measure" in message
    return message


# LU.b

def test_clean_layout(tmp_path, capsys):
    shapes = {ACTIV: [(0, 0, 1, 1), (2, 0, 10, 4)], PSD: [(0, 0, 1, 1)],
              M1: [(0, 10, 2, 14), (2.3, 10, 2.5, 14)]}
    figures, _ = measure(capsys, draw(tmp_path / "clean.gds", shapes))
    assert figures["lub_max_um"] == pytest.approx((81 + 9) ** 0.5, abs=0.006)
    assert figures["wide_space_m1e_um"] == pytest.approx(0.3, abs=1e-6)
    assert figures["wide_space_margin_um"] == pytest.approx(0.08, abs=1e-6)


def test_far_corner_25um_from_tie_in_subcell(tmp_path, capsys):
    tie = {ACTIV: [(0, 0, 1, 1)], PSD: [(0, 0, 1, 1)]}
    path = draw(tmp_path / "corner.gds", {ACTIV: [(8, 4, 21, 24)]}, child=(tie, 5, 3))
    figures, text = measure(capsys, path)
    assert figures["lub_max_um"] == pytest.approx(25.0, abs=0.006)
    assert place(text, "lub_max_at") == pytest.approx((21, 24), abs=0.01)


def test_far_point_between_corners(tmp_path, capsys):
    shapes = {ACTIV: [(0, 0, 1, 1), (45, 0, 50, 1), (2, 0, 40, 1)],
              PSD: [(0, 0, 1, 1), (45, 0, 50, 1)]}
    figures, text = measure(capsys, draw(tmp_path / "ridge.gds", shapes))
    assert figures["lub_max_um"] == pytest.approx(22.0, abs=0.006)
    assert place(text, "lub_max_at")[0] == pytest.approx(23.0, abs=0.01)


@pytest.mark.parametrize("right, left, expected_x", [(13, -17, -17), (18, -12, 18)])
def test_two_nplus_areas_pick_the_farther(tmp_path, capsys, right, left, expected_x):
    shapes = {ACTIV: [(0, 0, 1, 1), (3, 0, right, 1), (left, 0, -2, 1)], PSD: [(0, 0, 1, 1)]}
    figures, text = measure(capsys, draw(tmp_path / "two.gds", shapes))
    assert figures["lub_max_um"] == pytest.approx(17.0, abs=0.006)
    assert place(text, "lub_max_at")[0] == pytest.approx(expected_x, abs=0.01)


def test_pplus_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = {ACTIV: [(0, 0, 1, 1), (3, 0, 5, 1)], PSD: [(0, 0, 1, 1)], NWELL: [(-1, -1, 2, 2)]}
    assert "no substrate tie" in fails(capsys, draw(tmp_path / "notie.gds", shapes), "top")


def test_no_nplus_fails(tmp_path, capsys):
    shapes = {ACTIV: [(0, 0, 1, 1)], PSD: [(0, 0, 1, 1)], M1: [(0, 0, 1, 1)]}
    assert "no N+" in fails(capsys, draw(tmp_path / "nonplus.gds", shapes), "top")


# wide-metal spacing

def test_metal1_space_under_rule(tmp_path, capsys):
    shapes = with_substrate({M1: [(0, 0, 1, 2), (1.2, 0, 1.36, 2)]})
    figures, text = measure(capsys, draw(tmp_path / "m1.gds", shapes))
    assert figures["wide_space_m1e_um"] == pytest.approx(0.2, abs=1e-6)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert "Metal1 (M1.e)" in text
    assert place(text, "wide_space_worst") == pytest.approx((1.1, 1.0), abs=0.01)


@pytest.mark.parametrize("run, counted", [(0.5, False), (1.0, False), (1.002, True)])
def test_metal1_run_must_exceed_1um(tmp_path, capsys, run, counted):
    shapes = with_substrate({M1: [(0, 0, 1, 2), (1.2, 0, 1.36, run)]})
    figures, text = measure(capsys, draw(tmp_path / "run.gds", shapes))
    assert ("wide_space_m1e_um" in figures) == counted
    if counted:
        assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    else:
        assert "no neighbour within 10 um" in text
        assert figures["wide_space_margin_um"] == pytest.approx(10 - 0.22, abs=1e-6)


def test_metal2_wide_pair(tmp_path, capsys):
    shapes = with_substrate({M2: [(0, 0, 12, 12), (12.5, 0, 24.5, 12)]})
    figures, text = measure(capsys, draw(tmp_path / "m2.gds", shapes))
    assert figures["wide_space_m2e_um"] == pytest.approx(0.5, abs=1e-6)
    assert figures["wide_space_m2f_um"] == pytest.approx(0.5, abs=1e-6)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.1, abs=1e-6)
    assert "Metal2 (M2.f)" in text


def test_topmetal2_wide_pair(tmp_path, capsys):
    shapes = with_substrate({TM2: [(0, 0, 6, 60), (10, 0, 16, 60)]})
    figures, text = measure(capsys, draw(tmp_path / "tm2.gds", shapes))
    assert figures["wide_space_tm2br_um"] == pytest.approx(4.0, abs=1e-6)
    assert figures["wide_space_margin_um"] == pytest.approx(-1.0, abs=1e-6)
    assert "TopMetal2 (TM2.bR)" in text


def test_topmetal2_under_ind_has_no_wide_line(tmp_path, capsys):
    shapes = with_substrate({TM2: [(0, 0, 6, 60), (10, 0, 16, 60)], IND: [(-1, -1, 17, 61)]})
    figures, text = measure(capsys, draw(tmp_path / "ind.gds", shapes))
    assert "lub_max_um" in figures
    assert "wide_space_margin_um" not in figures
    assert "no wide line found" in text


@pytest.mark.parametrize("m1_space, m3_space, margin, worst", [
    (0.20, 0.20, -0.04, "Metal3 (M3.e)"),
    (0.17, 0.22, -0.05, "Metal1 (M1.e)"),
])
def test_worse_violation_wins(tmp_path, capsys, m1_space, m3_space, margin, worst):
    shapes = with_substrate({M1: [(0, 0, 1, 2), (1 + m1_space, 0, 1.5 + m1_space, 2)],
                             M3: [(0, 5, 1, 7), (1 + m3_space, 5, 1.5 + m3_space, 7)]})
    figures, text = measure(capsys, draw(tmp_path / "both.gds", shapes))
    assert figures["wide_space_m1e_um"] == pytest.approx(m1_space, abs=1e-6)
    assert figures["wide_space_m3e_um"] == pytest.approx(m3_space, abs=1e-6)
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert worst in text


# inputs that cannot be measured

def test_missing_file_fails(tmp_path, capsys):
    assert "no such file" in fails(capsys, tmp_path / "none.gds", "top")


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 20)
    assert "not a GDS" in fails(capsys, path, "top")


def test_truncated_gds_fails(tmp_path, capsys):
    whole = draw(tmp_path / "whole.gds", with_substrate({})).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert "unreadable GDS" in fails(capsys, path, "top")


def test_missing_top_cell_fails(tmp_path, capsys):
    path = draw(tmp_path / "named.gds", with_substrate({}))
    assert "no cell named nosuchcell" in fails(capsys, path, "nosuchcell")


def test_command_line_exit_codes(tmp_path):
    good = draw(tmp_path / "good.gds", with_substrate({}))
    done = subprocess.run([sys.executable, SCRIPT, good, "top"], capture_output=True, text=True)
    assert done.returncode == 0 and "lub_max_um = " in done.stdout
    done = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.gds"], capture_output=True, text=True)
    assert done.returncode != 0 and "no such file" in done.stderr

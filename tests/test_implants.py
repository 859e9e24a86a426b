import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import implants  # noqa: E402

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)


def write(path, boxes, tops=1):
    """A GDS of boxes (layer, x0, y0, x1, y1) in nm, in one top cell (or more)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    for k in range(1, tops):
        layout.create_cell(f"other{k}")
    layout.write(str(path))
    return path


def judge(path):
    layout, top = implants.read(path)
    return implants.violations(layout, top)


def framed(tmp_path, layer, implant, margin):
    """A 1 um diffusion or tap inside its implant by margin nm on every side."""
    return write(tmp_path / "case.gds", [(implant, 0, 0, 1000 + 2 * margin, 1000 + 2 * margin),
                                         (layer, margin, margin, margin + 1000, margin + 1000)])


@pytest.mark.parametrize("margin", [125, 130, 250])
def test_enclosure_at_or_over_the_rule_passes(tmp_path, margin):
    assert judge(framed(tmp_path, DIFF, PSDM, margin)) == {}


@pytest.mark.parametrize("margin", [0, 62, 120])
def test_enclosure_under_the_rule_fails_on_all_four_sides(tmp_path, margin):
    found = judge(framed(tmp_path, DIFF, PSDM, margin))
    assert list(found) == ["psd.5a"]
    assert len(found["psd.5a"]) == 4


def test_the_rule_is_named_by_its_implant(tmp_path):
    assert list(judge(framed(tmp_path, DIFF, NSDM, 100))) == ["nsd.5a"]
    assert list(judge(framed(tmp_path, TAP, NSDM, 100))) == ["nsd.5a"]
    assert list(judge(framed(tmp_path, TAP, PSDM, 100))) == ["psd.5a"]


def test_a_tap_flush_with_the_side_is_found_where_it_is(tmp_path):
    # a tap rail whose left end meets the implant's edge, as the cells were drawn before
    path = write(tmp_path / "case.gds", [(PSDM, 0, 0, 4000, 660), (TAP, 0, 125, 3800, 535)])
    assert judge(path) == {"psd.5a": [(0.0, 0.33)]}


def test_a_butted_edge_is_excepted_and_the_others_are_not(tmp_path):
    # n tap and p diffusion butted at x = 1125, each with its own implant
    boxes = [(NSDM, 0, 0, 1125, 1250), (PSDM, 1125, 0, 2250, 1250),
             (TAP, 125, 125, 1125, 1125), (DIFF, 1125, 125, 2125, 1125)]
    assert judge(write(tmp_path / "butted.gds", boxes)) == {}
    boxes[3] = (DIFF, 1125, 125, 2200, 1125)  # the far side of the p diffusion now 50 nm from psdm's edge
    assert judge(write(tmp_path / "near.gds", boxes)) == {"psd.5a": [(2.2, 0.625)]}


def test_main_exits_1_on_a_violation_and_0_on_a_pass(tmp_path, capsys):
    bad = write(tmp_path / "bad.gds", [(NSDM, 0, 0, 1100, 1100), (DIFF, 50, 50, 1050, 1050)])
    good = framed(tmp_path, DIFF, NSDM, 125)
    assert implants.main([str(good)]) == 0
    assert implants.main([str(good), str(bad)]) == 1
    out = capsys.readouterr().out
    assert "fail case/nsd.5a: 4 edges" in out


def test_missing_garbled_or_ambiguous_files_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    two = write(tmp_path / "two.gds", [(DIFF, 0, 0, 100, 100)], tops=2)
    good = framed(tmp_path, DIFF, NSDM, 125)
    for path in (tmp_path / "missing.gds", garbled, two):
        assert implants.main([str(good), str(path)]) == 2
    assert implants.main([]) == 2
    assert capsys.readouterr().out.count("error ") == 3

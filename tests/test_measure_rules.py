import json
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import measure_rules  # noqa: E402

ACTIV, PSD, METAL3, METAL4 = (1, 0), (14, 0), (30, 0), (50, 0)


def write_layout(path, boxes):
    """A one-cell GDS of (layer, (x1, y1, x2, y2) in um) boxes, in the given order."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for number, (x1, y1, x2, y2) in boxes:
        cell.shapes(layout.layer(*number)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def report(path):
    return {line.split()[0]: line for line in measure_rules.measure(path, "top")}


def worst(line):
    return float(line.split("worst ")[1].split()[0])


# WIDE-LINE SPACING

NEAR = (METAL3, (2.3, 0.0, 2.5, 5.0))      # 0.30 um right of the wide line, 5 um run
FAR = (METAL3, (-0.65, 0.0, -0.45, 5.0))   # 0.45 um left of it
SHORT = (METAL3, (-0.35, 0.0, -0.15, 0.5))  # 0.15 um left but only a 0.5 um run
WIDE = (METAL3, (0.0, 0.0, 2.0, 20.0))


@pytest.mark.parametrize("order", [[WIDE, NEAR, FAR, SHORT], [SHORT, FAR, NEAR, WIDE]])
def test_space_beside_wide_line_known_answer_in_either_order(tmp_path, order):
    lines = report(write_layout(tmp_path / "a.gds", order))
    assert worst(lines["M3.e"]) == pytest.approx(0.30, abs=0.002)
    assert "none (no line wider than 10 um)" in lines["M3.f"]
    assert "none (no line wider than 0.39 um)" in lines["M4.e"]


def test_space_beside_very_wide_line(tmp_path):
    boxes = [(METAL4, (0.0, 0.0, 12.0, 30.0)), (METAL4, (12.5, 5.0, 12.7, 20.0))]
    lines = report(write_layout(tmp_path / "a.gds", boxes))
    assert worst(lines["M4.f"]) == pytest.approx(0.5, abs=0.002)
    assert worst(lines["M4.e"]) == pytest.approx(0.5, abs=0.002)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_space_between_two_wide_lines(tmp_path, order):
    lines = [(METAL3, (0.0, 0.0, 2.0, 20.0)), (METAL3, (2.3, 0.0, 4.3, 20.0))]
    report_lines = report(write_layout(tmp_path / "a.gds", [lines[index] for index in order]))
    assert worst(report_lines["M3.e"]) == pytest.approx(0.30, abs=0.002)


def test_narrow_lines_alone_give_no_figure(tmp_path):
    boxes = [(METAL3, (0.0, 0.0, 0.3, 20.0)), (METAL3, (0.5, 0.0, 0.8, 20.0))]
    assert "none (no line wider" in report(write_layout(tmp_path / "a.gds", boxes))["M3.e"]


def test_far_neighbour_reported_as_none_within_search(tmp_path):
    boxes = [WIDE, (METAL3, (5.0, 0.0, 5.2, 5.0))]
    assert "none within 0.96 um" in report(write_layout(tmp_path / "a.gds", boxes))["M3.e"]


# LATCH-UP

NPLUS_FAR = (ACTIV, (0.0, 0.0, 2.0, 1.0))     # 15 um from the tie at its far end
NPLUS_NEAR = (ACTIV, (9.0, 0.0, 10.0, 1.0))   # 6 um from the tie
TIE = [(ACTIV, (15.0, 0.0, 16.0, 1.0)), (PSD, (14.9, -0.1, 16.1, 1.1))]


@pytest.mark.parametrize("order", [[NPLUS_FAR, NPLUS_NEAR, *TIE], [*TIE, NPLUS_NEAR, NPLUS_FAR]])
def test_tie_distance_known_answer_in_either_order(tmp_path, order):
    line = report(write_layout(tmp_path / "a.gds", order))["LU.b"]
    assert "2 N+ areas" in line
    assert worst(line) == pytest.approx(15.0, abs=0.02)


def test_tie_distance_is_euclidean(tmp_path):
    # the far corner of the N+ area lies 3 um across and 4 um below the tie's nearest corner
    boxes = [(ACTIV, (0.0, 0.0, 1.0, 1.0)), (ACTIV, (3.0, 4.0, 4.0, 5.0)), (PSD, (3.0, 4.0, 4.0, 5.0))]
    assert worst(report(write_layout(tmp_path / "a.gds", boxes))["LU.b"]) == pytest.approx(5.0, abs=0.02)


def test_no_nplus_area(tmp_path):
    line = report(write_layout(tmp_path / "a.gds", [WIDE]))["LU.b"]
    assert "0 N+ areas" in line and "none (no N+ area)" in line


def test_nplus_without_any_tie(tmp_path):
    line = report(write_layout(tmp_path / "a.gds", [NPLUS_FAR]))["LU.b"]
    assert "no substrate tie at all" in line


# INPUTS

def test_missing_layout_fails(tmp_path):
    with pytest.raises(measure_rules.RuleError):
        measure_rules.measure(tmp_path / "none.gds", "top")
    assert measure_rules.main([str(tmp_path / "none.gds"), "top"]) == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 20)
    with pytest.raises(measure_rules.RuleError):
        measure_rules.measure(path, "top")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(measure_rules.RuleError):
        measure_rules.measure(write_layout(tmp_path / "a.gds", [WIDE]), "sar_cdac")


def rules_copy(tmp_path):
    folder = tmp_path / "rules"
    folder.mkdir()
    for name in ("sg13g2_tech_default.json", "layers_def.drc"):
        shutil.copy(measure_rules.deck_folder() / name, folder / name)
    return folder


def test_missing_rule_value_fails(tmp_path):
    folder = rules_copy(tmp_path)
    table = json.loads((folder / "sg13g2_tech_default.json").read_text())
    del table["drc_rules"]["Mn_e_cr"]
    (folder / "sg13g2_tech_default.json").write_text(json.dumps(table))
    with pytest.raises(measure_rules.RuleError, match="Mn_e_cr"):
        measure_rules.measure(write_layout(tmp_path / "a.gds", [WIDE]), "top", folder)


def test_garbled_rule_table_fails(tmp_path):
    folder = rules_copy(tmp_path)
    (folder / "sg13g2_tech_default.json").write_text("{drc_rules: ")
    with pytest.raises(measure_rules.RuleError):
        measure_rules.measure(write_layout(tmp_path / "a.gds", [WIDE]), "top", folder)


def test_missing_layer_fails(tmp_path):
    folder = rules_copy(tmp_path)
    deck = folder / "layers_def.drc"
    deck.write_text(deck.read_text().replace("metal4_drw = get_polygons", "metal4_x = get_polygons"))
    with pytest.raises(measure_rules.RuleError, match="metal4_drw"):
        measure_rules.measure(write_layout(tmp_path / "a.gds", [WIDE]), "top", folder)


def test_command_prints_every_rule(tmp_path, capsys):
    assert measure_rules.main([str(write_layout(tmp_path / "a.gds", [WIDE, NEAR])), "top"]) == 0
    names = [line.split()[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["LU.b", "M1.e", "M1.f"] + [f"M{n}.{k}" for n in range(2, 6) for k in "ef"] + ["TM2.bR"]

import pytest

from giebel import cases
from giebel.measure import MeasurementError


def template(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


def test_case_deck_sets_parameters_and_table(tmp_path):
    path = template(tmp_path, "title line\n.param wake_code = 8\n.control\nrun\nwrdata wake.txt v(a)\n.endc\n")
    deck = cases.case_deck(path, "row_1015", {"wake_code": 1015}, "/h.spice", "/n.spice")
    lines = deck.splitlines()
    assert lines[:3] == ["title line (row_1015)", ".include /h.spice", ".include /n.spice"]
    assert ".param wake_code = 1015" in lines
    assert ".param wake_code = 8" not in lines
    assert "wrdata row_1015.txt v(a)" in lines


def test_case_deck_refuses_an_absent_parameter(tmp_path):
    path = template(tmp_path, "title\n.param other = 1\nwrdata t.txt v(a)\n")
    with pytest.raises(MeasurementError):
        cases.case_deck(path, "x", {"wake_code": 8}, "h", "n")


def test_case_deck_needs_one_table(tmp_path):
    path = template(tmp_path, "title\n.param wake_code = 8\n")
    with pytest.raises(MeasurementError):
        cases.case_deck(path, "x", {"wake_code": 8}, "h", "n")


def test_expand_inlines_root_includes():
    text = cases.expand(cases.ROOT / "benches" / "wake.sp")
    assert "$ROOT" not in text
    assert ".subckt giebel_sar " in text
    assert ".subckt sar_ctrl_cosim " in text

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


GATES = cases.VIEWS["gates"]
COSIM = cases.VIEWS["cosim"]


def test_view_swapped_in_place():
    text = "\n".join(["title", *GATES, ".include $ROOT/benches/fixture_chip.spice", ".end"])
    lines = cases.with_view(text, "cosim").splitlines()
    assert lines == ["title", *COSIM, ".include $ROOT/benches/fixture_chip.spice", ".end"]
    back = cases.with_view("\n".join(lines), "gates").splitlines()
    assert back == ["title", *GATES, ".include $ROOT/benches/fixture_chip.spice", ".end"]


def test_view_needs_exactly_one_in_the_deck():
    with pytest.raises(MeasurementError):
        cases.with_view("title\n.end\n", "cosim")
    with pytest.raises(MeasurementError):
        cases.with_view("\n".join(["title", *GATES, *COSIM]), "cosim")
    with pytest.raises(MeasurementError):
        cases.with_view("\n".join(["title", GATES[1]]), "cosim")
    with pytest.raises(MeasurementError):
        cases.with_view("\n".join(["title", *GATES]), "nokit")


def test_case_deck_with_another_view(tmp_path, monkeypatch):
    monkeypatch.setattr(cases, "ROOT", tmp_path)
    monkeypatch.setenv("PDK_ROOT", "/kit")
    (tmp_path / "build" / "logic").mkdir(parents=True)
    (tmp_path / "build" / "logic" / "sar_ctrl.spice").write_text(".subckt sar_ctrl a vddl vss\n.ends\n")
    path = template(tmp_path, "\n".join(["title", *COSIM, ".control", "wrdata p.txt v(a)", ".endc"]))
    lines = cases.case_deck(path, "gates", {}, "h", "n", view="gates").splitlines()
    assert lines[:6] == ["title (gates)", ".include h", ".include n",
                         ".include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                         ".subckt sar_ctrl a vddl vss", ".ends"]
    assert "wrdata gates.txt v(a)" in lines


def test_kit_root_written_out(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert cases.expand_text(GATES[0]) == ".include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MeasurementError, match="PDK_ROOT"):
        cases.expand_text(GATES[0])


def test_missing_built_netlist_names_its_target(tmp_path, monkeypatch):
    monkeypatch.setattr(cases, "ROOT", tmp_path)
    with pytest.raises(MeasurementError, match="make logic"):
        cases.expand_text(".include $ROOT/build/logic/sar_ctrl.spice")


def test_views_for_unknown_cases(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    with pytest.raises(MeasurementError, match="no case"):
        cases.run_cases(template(tmp_path, "title\nwrdata t.txt v(a)\n"), {"a": {}}, views={"b": "cosim"})

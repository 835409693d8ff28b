import pytest

from giebel import measure


def supply_table(path, ivdd, ivref, iibias, stop=6e-6, points=601, step_at=None):
    rows = []
    for index in range(points):
        time = stop * index / (points - 1)
        scale = 3.0 if step_at is not None and time >= step_at else 1.0
        values = [ivdd * scale, ivref, iibias]
        rows.append(" ".join(f"{time:.9e} {value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_average_of_a_step():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.0, 1.0, 3.0, 3.0, 3.0]
    assert measure.average(time, values, 0.0, 4.0) == pytest.approx(2.25)
    assert measure.average(time, values, 2.0, 4.0) == pytest.approx(3.0)
    assert measure.average(time, values, 0.5, 1.0) == pytest.approx(1.0)


def test_average_outside_waveform():
    with pytest.raises(measure.MeasurementError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_standby_known_answer_worst_case_in_either_order(tmp_path):
    # the macro draws 200 nA from VDD and 50 nA from VREF in one case, 120 nA and 10 nA in the other
    high = supply_table(tmp_path / "high.txt", -200e-9, -50e-9, 1e-9)
    low = supply_table(tmp_path / "low.txt", -120e-9, -10e-9, 4e-9)
    for tables in ({"a": high, "b": low}, {"b": low, "a": high}):
        lines = measure.standby_figures(tables, 2e-6, 6e-6)
        assert "analog_na = 250" in lines
        assert "ibias_na = 4" in lines
        assert "analog_a_na = 250" in lines
        assert "analog_b_na = 130" in lines


def test_standby_sign_of_source_current(tmp_path):
    # a source current of +200 nA means the macro returns current to VDD
    table = supply_table(tmp_path / "t.txt", 200e-9, 0.0, 0.0)
    assert "analog_na = -200" in measure.standby_figures({"a": table}, 2e-6, 6e-6)


def test_standby_needs_a_case():
    with pytest.raises(measure.MeasurementError):
        measure.standby_figures({}, 2e-6, 6e-6)


def test_standby_window_only(tmp_path):
    table = supply_table(tmp_path / "t.txt", -100e-9, 0.0, 0.0, step_at=1e-6)
    assert "analog_na = 300" in measure.standby_figures({"a": table}, 2e-6, 6e-6)


def test_power_known_answer(tmp_path):
    table = supply_table(tmp_path / "power.txt", -10e-6, -2e-6, -1e-6)
    lines = measure.power_figures(table, 1.2, 0.9, 1e-6, 5e-6)
    assert lines == ["analog_vdd_uw = 12", "analog_vref_uw = 1.8", "analog_uw = 13.8"]


def test_power_missing_table(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.power_figures(tmp_path / "none.txt", 1.2, 0.9, 1e-6, 5e-6)


def test_power_command_needs_one_window(tmp_path, monkeypatch):
    supply_table(tmp_path / "power.txt", -10e-6, -2e-6, -1e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["power", "--vdd", "1.2"]) == 1
    assert measure.main(["power", "--vdd", "1.2", "--window", "1e-6", "5e-6"]) == 0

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
        assert "current_na = 250" in lines
        assert "ibias_na = 4" in lines
        assert "current_a_na = 250" in lines
        assert "current_b_na = 130" in lines


def test_standby_sign_of_source_current(tmp_path):
    # a source current of +200 nA means the macro returns current to VDD
    table = supply_table(tmp_path / "t.txt", 200e-9, 0.0, 0.0)
    assert "current_na = -200" in measure.standby_figures({"a": table}, 2e-6, 6e-6)


def test_standby_needs_a_case():
    with pytest.raises(measure.MeasurementError):
        measure.standby_figures({}, 2e-6, 6e-6)


def test_standby_window_only(tmp_path):
    table = supply_table(tmp_path / "t.txt", -100e-9, 0.0, 0.0, step_at=1e-6)
    assert "current_na = 300" in measure.standby_figures({"a": table}, 2e-6, 6e-6)


PERIOD = 1 / 2.8e6
FRAME = 14 * PERIOD


def power_table(path, ivdd, ivref, codes, vdd=1.2, frame=FRAME, step=5e-9, doubled_after=None, dips=()):
    """A frame starts every frame seconds with tps high for 2.5 periods; VALID rises 13.5 periods in
    and DOUT holds the frame's code from then on. The first frame starts at 1.25 us. VDDL sits at VDD
    but at each (time, level) of dips, for one step."""
    rows, first = [], 1.25e-6
    stop = first + len(codes) * frame + 0.2e-6
    for index in range(int(stop / step) + 1):
        time = index * step
        number = int((time - first) // frame) if time >= first else -1
        inside = time - first - number * frame
        tps = vdd if 0 <= number and inside < 2.5 * PERIOD else 0.0
        valid = vdd if 0 <= number < len(codes) and 13.5 * PERIOD <= inside < 14 * PERIOD else 0.0
        done = number if inside >= 13.5 * PERIOD else number - 1
        code = codes[done] if 0 <= done < len(codes) else 0
        scale = 2.0 if doubled_after is not None and time >= doubled_after else 1.0
        vddl = next((level for moment, level in dips if abs(time - moment) < step / 2), vdd)
        values = [ivdd * scale, ivref, 0.0, valid, tps, *[vdd * (code >> bit & 1) for bit in range(10)], vddl]
        rows.append(" ".join(f"{time:.9e} {value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_power_known_answer(tmp_path):
    table = power_table(tmp_path / "gates.txt", -10e-6, -2e-6, [722, 137, 886, 301, 5])
    case = measure.power_case(table, 1.2, 0.9, PERIOD, 3)
    assert case.supply == pytest.approx(12e-6, rel=1e-3)
    assert case.reference == pytest.approx(1.8e-6, rel=1e-3)
    assert case.codes == [722, 137, 886, 301, 5]
    # the window skips the first frame: it runs from the second frame's start over three frames
    first, last = case.window
    assert first == pytest.approx(1.25e-6 + FRAME, abs=5e-9)
    assert last == pytest.approx(1.25e-6 + 4 * FRAME, abs=5e-9)


def test_power_averages_whole_frames_after_the_first(tmp_path):
    # the supply current doubles from the fifth frame on, which lies outside frames two to four
    codes = [1, 2, 3, 4, 5, 6]
    table = power_table(tmp_path / "t.txt", -10e-6, 0.0, codes, doubled_after=1.25e-6 + 4 * FRAME)
    assert measure.power_case(table, 1.2, 0.9, PERIOD, 3).supply == pytest.approx(12e-6, rel=1e-3)
    table = power_table(tmp_path / "u.txt", -10e-6, 0.0, codes, doubled_after=1.25e-6 + 3 * FRAME)
    assert measure.power_case(table, 1.2, 0.9, PERIOD, 3).supply == pytest.approx(16e-6, rel=1e-3)


def test_power_window_follows_the_frame_count(tmp_path):
    table = power_table(tmp_path / "t.txt", -10e-6, 0.0, [1, 2, 3, 4], doubled_after=1.25e-6 + 2 * FRAME)
    assert measure.power_case(table, 1.2, 0.9, PERIOD, 1).supply == pytest.approx(12e-6, rel=1e-3)
    assert measure.power_case(table, 1.2, 0.9, PERIOD, 2).supply == pytest.approx(18e-6, rel=1e-3)


def test_power_refuses_frames_of_another_length(tmp_path):
    table = power_table(tmp_path / "t.txt", -10e-6, 0.0, [1, 2, 3, 4, 5], frame=13 * PERIOD)
    with pytest.raises(measure.MeasurementError, match="periods"):
        measure.power_case(table, 1.2, 0.9, PERIOD, 3)


def test_power_needs_enough_frames(tmp_path):
    table = power_table(tmp_path / "t.txt", -10e-6, 0.0, [1, 2, 3])
    with pytest.raises(measure.MeasurementError, match="frame starts"):
        measure.power_case(table, 1.2, 0.9, PERIOD, 3)


def test_power_figures_when_codes_agree():
    gates = measure.Power(12e-6, 1.8e-6, [722, 137], vddl_low=1.14)
    cosim = measure.Power(9e-6, 1.8e-6, [722, 137], vddl_low=1.2)
    assert measure.power_figures(gates, cosim, 1.2) == [
        "code_0 = 722", "code_1 = 137", "cosim_code_0 = 722", "cosim_code_1 = 137", "code_mismatches = 0",
        "vddl_low_v = 1.1400", "vddl_droop_pct = 5.00", "vdd_uw = 12", "vref_uw = 1.8", "total_uw = 13.8",
        "analog_uw = 10.8"]


@pytest.mark.parametrize("gates, cosim, mismatches", [
    ([722, 137], [722, 136], 1), ([721, 136], [722, 137], 2), ([722], [722, 137], 1), ([722, 137, 5], [722], 2)])
def test_power_counts_codes_that_differ_in_either_view(gates, cosim, mismatches):
    lines = measure.power_figures(measure.Power(1e-6, 0.0, gates, vddl_low=1.2),
                                  measure.Power(1e-6, 0.0, cosim, vddl_low=1.2), 1.2)
    assert f"code_mismatches = {mismatches}" in lines


def test_joined_runs_average_their_frames_and_keep_every_code():
    runs = [measure.Power(10e-6, 2e-6, [722, 137], vddl_low=1.15), measure.Power(14e-6, 1e-6, [137, 886], vddl_low=1.17)]
    joined = measure.joined(runs)
    assert joined.supply == pytest.approx(12e-6)
    assert joined.reference == pytest.approx(1.5e-6)
    assert joined.codes == [722, 137, 137, 886]
    assert joined.vddl_low == pytest.approx(1.15)
    with pytest.raises(measure.MeasurementError):
        measure.joined([])


def test_power_runs_cover_the_frames_of_one_long_run():
    from giebel import power
    assert [codes for codes in power.RUNS.values()] == [(722, 137), (137, 886)]
    assert list(power.cases()) == ["gates_a", "gates_b", "cosim_a", "cosim_b"]
    assert power.cases()["gates_b"] == {"vd0": "{(137-511.5)*lsb}", "vd1": "{(886-511.5)*lsb}"}


def test_power_fails_without_conversions():
    for gates, cosim in (([], []), ([722], []), ([], [722])):
        with pytest.raises(measure.MeasurementError):
            measure.power_figures(measure.Power(1e-6, 0.0, gates, vddl_low=1.2),
                                  measure.Power(1e-6, 0.0, cosim, vddl_low=1.2), 1.2)


def test_power_vddl_low_from_the_first_frame_on(tmp_path):
    # a dip before the first frame (the release) does not count; the deepest one after it does
    table = power_table(tmp_path / "t.txt", -10e-6, 0.0, [1, 2, 3, 4, 5],
                        dips=[(0.5e-6, 0.3), (2e-6, 1.15), (9e-6, 1.1), (16e-6, 1.13)])
    assert measure.power_case(table, 1.2, 0.9, PERIOD, 3).vddl_low == pytest.approx(1.1)


def test_power_missing_table(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.power_case(tmp_path / "none.txt", 1.2, 0.9, PERIOD, 3)


def test_power_garbled_table(tmp_path):
    table = power_table(tmp_path / "t.txt", -10e-6, 0.0, [1, 2, 3, 4, 5])
    table.write_text(table.read_text().replace("e-06", "x-06", 1))
    with pytest.raises(measure.MeasurementError):
        measure.power_case(table, 1.2, 0.9, PERIOD, 3)

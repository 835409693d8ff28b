import json
from pathlib import Path

import pytest

from giebel import datasheet, offset
from giebel.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "datasheet"


# MIN, TYP AND MAX OVER CORNERS
@pytest.mark.parametrize("values", [
    {"typ": 2.0, "slow": 1.0, "fast": 3.0},
    {"fast": 1.0, "typ": 2.0, "slow": 3.0},
])
def test_spread_in_both_orders(values):
    (least, low), typical, (greatest, high) = datasheet.spread(values)
    assert (least, typical, greatest) == (1.0, 2.0, 3.0)
    assert values[low] == 1.0 and values[high] == 3.0
    assert low != high


def test_spread_of_negative_values_keeps_the_sign():
    (least, low), _, (greatest, high) = datasheet.spread({"typ": -1.0, "slow": -4.0, "fast": 2.0})
    assert (least, low, greatest, high) == (-4.0, "slow", 2.0, "fast")


def test_spread_with_an_absent_corner_is_missing():
    (least, _), typical, (greatest, _) = datasheet.spread({"typ": 1.0, "slow": datasheet.Absent("no log")})
    assert all(isinstance(value, datasheet.Absent) for value in (least, greatest))
    assert datasheet.number(least, 2) == "missing"


def test_corner_named_only_where_corners_differ():
    values = {"typ": 0.9, "slow": 0.9, "fast": 0.9}
    assert datasheet.at((0.9, "typ"), 2, values) == "0.90"
    values["fast"] = 1.0
    assert datasheet.at((1.0, "fast"), 2, values) == "1.00 (fast)"


def test_number_never_prints_a_missing_figure_as_blank_or_zero():
    assert datasheet.number(None, 1) == "not run"
    assert datasheet.number(datasheet.Absent("x"), 1) == "missing"
    assert datasheet.number(-0.0004, 2) == "0.00"
    assert datasheet.number(-0.4, 2) == "-0.40"


# READING FIGURES
def test_figure_read_and_missing_ones_listed():
    reader = datasheet.Reader()
    log = CASES / "figures.log"
    assert reader.figure(log, "total_uw") == 16.58
    assert isinstance(reader.figure(log, "analog_uw"), datasheet.Absent)
    assert isinstance(reader.figure(CASES / "nothing.log", "total_uw"), datasheet.Absent)
    assert len(reader.missing) == 2
    assert any("analog_uw" in reason for reason in reader.missing)
    assert any("nothing.log" in reason for reason in reader.missing)


def test_garbled_values_table_fails():
    with pytest.raises(MeasurementError):
        datasheet.row_values(CASES / "values_garbled.csv", datasheet.Reader())


def test_missing_values_table_is_listed():
    reader = datasheet.Reader()
    assert datasheet.row_values(CASES / "nothing.csv", reader) == {}
    values = {"codes_corners": {"typ": 0.0}}
    assert datasheet.row_at(values, "codes_corners", "typ", reader) == 0.0
    assert isinstance(datasheet.row_at(values, "codes_corners", "slow", reader), datasheet.Absent)
    assert len(reader.missing) == 2


def test_run_without_a_sign_off_report_says_what_to_do(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "SIGNOFF", tmp_path / "giebel_sar")
    with pytest.raises(MeasurementError, match="make signoff"):
        datasheet.build(datasheet.Reader(), draw=False)


def test_stale_inputs_are_found(tmp_path):
    report = {"inputs": {"README.md": "0" * 64, "build/layout/sar_cdac.gds": "0" * 64}}
    assert datasheet.stale_inputs(report) == ["README.md"]
    assert datasheet.stale_inputs(json.loads('{"inputs": {}}')) == []


# AREA
def test_device_area_known_answer():
    found = datasheet.subcircuits((CASES / "area_small.spice").read_text())
    devices, plates = datasheet.device_area(found, "block")
    # legs: w l + as + ad, 0.5 + 0.5 + 0.5 and 1.5 + 1.5 + 0.5 um2; resistor 10 um2; MIM 50 um2
    assert devices * 1e12 == pytest.approx(15.0)
    assert plates * 1e12 == pytest.approx(50.0)


def test_device_area_of_an_unknown_cell_fails():
    found = datasheet.subcircuits((CASES / "area_small.spice").read_text())
    with pytest.raises(MeasurementError):
        datasheet.device_area(found, "nocell")


def test_logic_cell_area_known_answer():
    lef = (CASES / "cells.lef").read_text()
    assert datasheet.logic_cell_area((CASES / "logic_small.spice").read_text(), lef) == pytest.approx(20.0)
    with pytest.raises(MeasurementError):
        datasheet.logic_cell_area("x1 a b vdd vss cell_c\n", lef)


# COMPARATOR OFFSET FROM MISMATCH
OFFSET_RUNS = CASES / "offset_runs"


def test_offset_samples_read_with_each_failure_named():
    folder = OFFSET_RUNS / "typ" / "spec" / "comparator"
    seed, figures, status = offset.read_sample(folder / "typ_sample_1")
    assert (seed, figures["offset_mv"], status) == (1, -0.731204, "ok")
    assert offset.read_sample(folder / "typ_sample_2") == (2, {}, "failed: threshold outside the search span")
    assert offset.read_sample(folder / "typ_sample_3") == (3, {}, "failed: no run log")
    assert offset.read_sample(folder / "typ_sample_4")[2] == "decision errors"
    assert offset.read_sample(folder / "typ_sample_9") == (None, {}, "failed: no run log")


def test_offset_table_keeps_failures_and_the_run_fails(tmp_path):
    table = tmp_path / "offset.csv"
    assert offset.main([str(OFFSET_RUNS), "--corners", "typ", "--samples", "4", "--table", str(table)]) == 1
    assert table.read_text().startswith("# Generated by giebel/offset.py (make offset)")
    rows = offset.read_table(table)
    assert [row["status"] for row in rows] == ["ok", "failed: threshold outside the search span",
                                               "failed: no run log", "decision errors"]
    assert [row["offset_mv"] for row in rows] == [-0.7312, "", "", 1.402]
    assert [row["seed"] for row in rows] == ["1", "2", "3", "4"]


def test_offset_rows_known_answer():
    reader = datasheet.Reader()
    rows, found = datasheet.offset_rows(CASES / "offset_small.csv", ["typ", "slow", "fast"], reader)
    assert found and not reader.missing
    mean, sigma = rows
    assert mean[:5] == ["comparator offset from mismatch, mean", "0.00 (slow)", "2.00", "2.00 (typ)", "mV"]
    assert sigma[:5] == ["the same, sigma", "0.00 (fast)", "1.00", "1.41 (slow)", "mV"]
    assert "3 samples at typ, 3 samples at slow, 2 samples at fast" in mean[6]
    assert "failed samples left out: 1 at slow" in mean[6]


def test_offset_rows_without_the_table_read_not_run(tmp_path):
    reader = datasheet.Reader()
    rows, found = datasheet.offset_rows(tmp_path / "comparator_offset.csv", ["typ", "slow", "fast"], reader)
    assert not found and not reader.missing
    assert all(row[1:4] == ["not run"] * 3 for row in rows)
    assert all("make offset" in row[6] for row in rows)


def test_offset_rows_of_a_missing_corner_are_listed_as_missing():
    reader = datasheet.Reader()
    rows, _ = datasheet.offset_rows(CASES / "offset_small.csv", ["typ", "slow", "fast", "nocorner"], reader)
    assert rows[0][1] == "missing" and rows[0][3] == "missing"
    assert any("nocorner" in reason for reason in reader.missing)


def electrical_lines(monkeypatch, table):
    monkeypatch.setattr(datasheet, "OFFSET_TABLE", table)
    corners, rows = datasheet.load_limits()
    names = list(corners)
    by_corner = {corner: 1.0 for corner in names}
    eight = {f"typ sample {index}": 1.0 for index in range(1, 9)}
    model = {key: dict(by_corner) for key in ("dnl_lsb", "inl_lsb", "sndr_db", "noise_uv", "offset_mv", "attenuation")}
    sheet = datasheet.Sheet(datasheet.Reader())
    datasheet.electrical(sheet, corners, rows, "schematic", by_corner, eight,
                         {key: dict(by_corner) for key in ("error_lsb", "code_error_lsb", "delay_us", "early_delay_us")},
                         {"fast": 1.0}, 1.0, {"total_uw": 1.0}, {key: dict(by_corner) for key in
                                                                  ("vddl_droop_pct", "code_mismatches")},
                         model, by_corner, by_corner, by_corner, eight, [0.5, -0.5] * 4, by_corner)
    return "\n".join(sheet.lines)


def test_electrical_table_with_and_without_the_offset_table(monkeypatch, tmp_path):
    text = electrical_lines(monkeypatch, CASES / "offset_small.csv")
    assert "| model against transistors, six inputs 0.1 to 0.2 LSB beside transitions |" in text
    assert "at most 0 |" in text
    assert "| comparator offset from mismatch, mean | 0.00 (slow) | 2.00 | 2.00 (typ) | mV |" in text
    assert "mismatch samples of `make offset`, which runs the comparator" in text
    assert "| preamplifier input offset from mismatch, mean | not run | 0.00 | not run | mV |" in text
    assert "| the same, largest magnitude | not run | 0.50 | not run | mV | at most 3.6 |" in text
    assert "| latch resolve time, 0.1 mV input | 1.0 | 1.0 | 1.0 | ns | at most 50 |" in text
    assert "| every conversion after release, against the ideal code | 1 | 1 | 1 | LSB | at most 3 |" in text
    assert "has no figure of its own" not in text
    text = electrical_lines(monkeypatch, tmp_path / "comparator_offset.csv")
    assert "| the same, sigma | not run | not run | not run | mV |" in text
    assert "has no figure here, because `make offset` was not run" in text


def test_garbled_offset_table_fails():
    with pytest.raises(MeasurementError):
        datasheet.offset_rows(CASES / "offset_garbled.csv", ["typ"], datasheet.Reader())


# WRITING
class Stub:
    def __init__(self, reader):
        self.reader = reader
        self.lines = ["# sheet"]


@pytest.mark.parametrize("partial", [False, True])
def test_a_missing_figure_fails_and_writes_only_when_asked(tmp_path, monkeypatch, partial):
    def build(reader, draw=True):
        reader.lack("a figure")
        return Stub(reader)

    monkeypatch.setattr(datasheet, "build", build)
    monkeypatch.setattr(datasheet, "BLOCKS", datasheet.BLOCKS)    # main sets it from --blocks
    output = tmp_path / "datasheet.md"
    arguments = ["--output", str(output), "--blocks", str(tmp_path)] + (["--partial"] if partial else [])
    assert datasheet.main(arguments) == 1
    assert output.is_file() == partial
    if partial:
        assert output.read_text().startswith("<!-- Generated by giebel/datasheet.py (make datasheet)")

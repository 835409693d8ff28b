import math

import pytest

from giebel import measure

VDD = 1.2
VREF = 0.9
PERIOD = 1 / 2.8e6
LSB = 2 * VREF / 1024


def test_lsb_and_ideal_code():
    assert measure.lsb(VREF) == pytest.approx(1.7578125e-3)
    for code in measure.FIXED_CODES:
        assert measure.ideal_code((code - 511.5) * LSB, VREF) == code
    assert measure.ideal_code(0.0, VREF) == 512
    assert measure.ideal_code(-1e-6, VREF) == 511
    assert measure.ideal_code(2.0, VREF) == 1023
    assert measure.ideal_code(-2.0, VREF) == 0


@pytest.mark.parametrize("pairs, worst", [
    ([(8, 10), (137, 136)], 2),
    ([(137, 136), (8, 10)], 2),
    ([(8, 8), (1015, 1012)], 3),
    ([(1015, 1012), (8, 8)], 3),
    ([(511, 510)], 1),
])
def test_worst_error_takes_magnitude_in_any_order(pairs, worst):
    assert measure.worst_error(pairs) == worst


def test_worst_error_needs_a_conversion():
    with pytest.raises(measure.MeasurementError):
        measure.worst_error([])


def synthetic_table(path, codes, vdiffs, wrong_until=0.0):
    """A wrdata table of frames: tps high 0 to 2.5T, VALID at 13.5T for one period."""
    frame = 14 * PERIOD
    step = PERIOD / 20
    rows = []
    count = len(codes)
    steps = int(count * frame / step) + 40
    for index in range(steps):
        time = index * step
        number = min(int(time // frame), count - 1)
        phase = time - number * frame
        tps = VDD if phase < 2.5 * PERIOD else 0.0
        valid = VDD if 13.5 * PERIOD <= phase < 14.5 * PERIOD else 0.0
        if phase < 13.5 * PERIOD and number > 0:
            shown = codes[number - 1]
        else:
            shown = codes[number] if phase >= 13.5 * PERIOD else 0
        vdiff = vdiffs[number]
        if phase < wrong_until:
            vdiff = 0.0
        vinp, vinn = 0.45 + vdiff / 2, 0.45 - vdiff / 2
        bits = [VDD if shown >> bit & 1 else 0.0 for bit in range(10)]
        values = [valid, tps, vinp, vinn, *bits]
        rows.append(" ".join(f"{time:.9e} {value:.6e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def fixed_inputs():
    return [(code - 511.5) * LSB for code in measure.FIXED_CODES]


def test_codes_known_answer(tmp_path):
    shown = {8: 8, 137: 139, 301: 301, 511: 510, 512: 512, 722: 722, 886: 883, 1015: 1015}
    codes = [shown[code] for code in measure.FIXED_CODES]
    table = synthetic_table(tmp_path / "codes.txt", codes, fixed_inputs())
    lines = measure.codes_figures(table, VDD, VREF, PERIOD)
    assert lines[-1] == "error_lsb = 3"
    assert "code_137 = 139" in lines
    assert "code_886 = 883" in lines
    assert len(lines) == 9


def test_codes_exact(tmp_path):
    codes = list(measure.FIXED_CODES)
    table = synthetic_table(tmp_path / "codes.txt", codes, fixed_inputs())
    assert measure.codes_figures(table, VDD, VREF, PERIOD)[-1] == "error_lsb = 0"


def test_codes_read_at_falling_sampling_edge(tmp_path):
    # the input is wrong around the rising edge of tps and right at its fall
    codes = list(measure.FIXED_CODES)
    table = synthetic_table(tmp_path / "codes.txt", codes, fixed_inputs(), wrong_until=1.0 * PERIOD)
    assert measure.codes_figures(table, VDD, VREF, PERIOD)[-1] == "error_lsb = 0"


def test_codes_input_wrong_at_sampling(tmp_path):
    codes = list(measure.FIXED_CODES)
    table = synthetic_table(tmp_path / "codes.txt", codes, fixed_inputs(), wrong_until=3.0 * PERIOD)
    with pytest.raises(measure.MeasurementError):
        measure.codes_figures(table, VDD, VREF, PERIOD)


def test_codes_swapped_inputs_fail(tmp_path):
    codes = list(measure.FIXED_CODES)
    table = synthetic_table(tmp_path / "codes.txt", codes, [-v for v in fixed_inputs()])
    with pytest.raises(measure.MeasurementError):
        measure.codes_figures(table, VDD, VREF, PERIOD)


def test_missing_table(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.codes_figures(tmp_path / "none.txt", VDD, VREF, PERIOD)


def test_garbled_line(tmp_path):
    table = synthetic_table(tmp_path / "codes.txt", list(measure.FIXED_CODES), fixed_inputs())
    lines = table.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.codes_figures(table, VDD, VREF, PERIOD)


def test_missing_column(tmp_path):
    table = synthetic_table(tmp_path / "codes.txt", list(measure.FIXED_CODES), fixed_inputs())
    lines = [" ".join(line.split()[:-2]) for line in table.read_text().splitlines()]
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.codes_figures(table, VDD, VREF, PERIOD)


def test_undecided_output_level(tmp_path):
    table = synthetic_table(tmp_path / "codes.txt", list(measure.FIXED_CODES), fixed_inputs())
    rows = []
    for line in table.read_text().splitlines():
        fields = line.split()
        fields[-1] = f"{VDD / 2:.6e}"
        rows.append(" ".join(fields))
    table.write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.codes_figures(table, VDD, VREF, PERIOD)


def test_too_few_conversions(tmp_path):
    table = synthetic_table(tmp_path / "codes.txt", list(measure.FIXED_CODES)[:5], fixed_inputs()[:5])
    with pytest.raises(measure.MeasurementError):
        measure.codes_figures(table, VDD, VREF, PERIOD)


def test_command_fails_on_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["codes", "--vdd", "1.2"]) == 1
    assert "no such table" in capsys.readouterr().err

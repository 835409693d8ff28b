import pytest

from giebel import dnl

UNIT = 0.002  # share of a top plate that one ideal unit gives


def shares_table(errors=()):
    """Ideal shares of every bit line, with (side, label, error in units) added to some."""
    shares = {}
    for side in dnl.SIDES:
        for label in dnl.LABELS:
            units = 1 if label == "t" else 2 ** int(label)
            own = units * UNIT
            shares[f"b{side}{label}"] = [own, 0.0] if side == "p" else [0.0, own]
    for side, label, units in errors:
        shares[f"b{side}{label}"][0 if side == "p" else 1] += units * UNIT
    return shares


def write_tables(folder, shares):
    for line, (topp, topn) in shares.items():
        (folder / f"dac_v{line}.txt").write_text(f" 1.00000000e+06  {topp:.12e}  1.00000000e+06  {topn:.12e}\n")
    return folder


def worst_of(folder):
    shares = dnl.read_shares(folder)
    bit_weights, _ = dnl.weights(shares)
    return dnl.worst(dnl.dnl(bit_weights))


def carry_dnl(units):
    """DNL of code 511 with the MSB weight off by units on one side.

    Differential weights count two units a step, so code 511 is 2 + units wide against an
    end-point LSB of 2 + units / 1022.
    """
    return (2 + units) / (2 + units / 1022) - 1


# KNOWN ANSWERS

def test_ideal_weights_give_zero(tmp_path):
    code, value = worst_of(write_tables(tmp_path, shares_table()))
    assert value == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("units", [0.4, -0.4])
def test_major_carry_error_gives_its_dnl(tmp_path, units):
    code, value = worst_of(write_tables(tmp_path, shares_table([("p", "9", units)])))
    assert code == 511
    assert value == pytest.approx(carry_dnl(units), abs=1e-6)
    assert abs(value) == pytest.approx(0.2, abs=0.002)


def test_termination_moves_no_transition(tmp_path):
    code, value = worst_of(write_tables(tmp_path, shares_table([("p", "t", 0.3), ("n", "t", -0.2)])))
    assert value == pytest.approx(0.0, abs=1e-9)


def test_missing_code_is_minus_one(tmp_path):
    code, value = worst_of(write_tables(tmp_path, shares_table([("p", "9", -1.0), ("n", "9", -1.0)])))
    assert code == 511
    assert value == pytest.approx(-1.0, abs=1e-9)


def test_cross_coupling_counts_against_its_bit(tmp_path):
    shares = shares_table()
    shares["bp9"][1] += 0.4 * UNIT  # the P line also lifts TOPN, which the comparator sees as less weight
    code, value = worst_of(write_tables(tmp_path, shares))
    assert code == 511
    assert value == pytest.approx(carry_dnl(-0.4), abs=1e-6)


# WORST OF UNEQUAL ERRORS, IN BOTH ORDERS

@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.6, 0.5], (2, -0.6)),
    ([0.5, -0.6, 0.1], (2, -0.6)),
    ([0.6, -0.5, 0.1], (1, 0.6)),
    ([0.1, -0.5, 0.6], (3, 0.6)),
])
def test_worst_takes_the_largest_magnitude(values, expected):
    assert dnl.worst(values) == expected


# Code 511 is 2 + a - b wide and codes 255 and 767 are 2 + b wide, with a on bit 9 and b on bit 8.
@pytest.mark.parametrize("errors", [
    [("p", "9", 0.2), ("n", "8", 0.6)],
    [("n", "8", 0.6), ("p", "9", 0.2)],
    [("n", "9", 0.2), ("p", "8", 0.6)],
])
def test_positive_peak_wins_over_smaller_negative(tmp_path, errors):
    code, value = worst_of(write_tables(tmp_path, shares_table(errors)))
    assert code == 255
    assert value == pytest.approx(2.6 / (2044.8 / 1022) - 1, abs=1e-6)


@pytest.mark.parametrize("errors", [
    [("p", "9", -0.8), ("n", "8", 0.2)],
    [("n", "8", 0.2), ("p", "9", -0.8)],
    [("n", "9", -0.8), ("p", "8", 0.2)],
])
def test_negative_peak_wins_over_smaller_positive(tmp_path, errors):
    code, value = worst_of(write_tables(tmp_path, shares_table(errors)))
    assert code == 511
    assert value == pytest.approx(1.0 / (2043.4 / 1022) - 1, abs=1e-6)


def test_main_prints_figures(tmp_path, capsys):
    write_tables(tmp_path, shares_table([("p", "9", 0.4)]))
    assert dnl.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0.2, abs=0.002)
    assert float(printed["weight_9"]) == pytest.approx(512.1, abs=0.01)
    assert float(printed["weight_0"]) == pytest.approx(1.0, abs=0.001)


# BROKEN INPUT

def test_missing_table_fails(tmp_path):
    shares = shares_table()
    del shares["bn3"]
    write_tables(tmp_path, shares)
    with pytest.raises(dnl.DnlError, match="no such table"):
        dnl.read_shares(tmp_path)
    assert dnl.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("text", [
    "",
    " 1.0e+06  nan  1.0e+06  0.0\n",
    " 1.0e+06  0.002  1.0e+06\n",
    " 1.0e+06  x  1.0e+06  0.0\n",
    " 1.0e+06  0.002  1.0e+06  0.0\n 1.0e+06  0.002  1.0e+06  0.0\n",
])
def test_garbled_table_fails(tmp_path, text):
    write_tables(tmp_path, shares_table())
    (tmp_path / "dac_vbp2.txt").write_text(text)
    with pytest.raises(dnl.DnlError):
        dnl.read_shares(tmp_path)
    assert dnl.main([str(tmp_path)]) == 1


def test_bit_that_lowers_its_plate_fails(tmp_path):
    shares = shares_table()
    shares["bn4"][1] = -shares["bn4"][1]
    write_tables(tmp_path, shares)
    with pytest.raises(dnl.DnlError, match="bit 4"):
        dnl.read_shares(tmp_path)

import numpy as np
import pytest

from model import measures
from model.converter import Converter, Parameters, ideal_code, ideal_coupling
from model.fit import (FitError, coupling, hold_conductance, kit_mismatch, read_array, read_columns, read_figures,
                       unit_counts)


def ideal_edges():
    return np.arange(1, 1024) - 512.0


# CODE EDGES, DNL AND INL
def test_ideal_converter_gives_ideal_codes_and_edges():
    converter = Converter.ideal()
    x = np.arange(-530, 530) + 0.5
    vinp, vinn = converter.inputs(x)
    assert np.array_equal(converter.convert(vinp, vinn), ideal_code(x))
    assert np.array_equal(converter.convert_static(x), ideal_code(x))

    edges = measures.transitions(lambda values: converter.convert(*converter.inputs(values)))
    assert np.allclose(edges, ideal_edges(), atol=1e-6)


def test_one_wide_code_in_either_place():
    for wide in (100, 900):
        edges = ideal_edges()
        edges[wide:] += 0.5
        dnl, inl = measures.linearity(edges)
        assert np.argmax(np.abs(dnl)) == wide - 1
        step = (edges[-1] - edges[0]) / 1022
        assert dnl[wide - 1] == pytest.approx(1.5 / step - 1)
        assert np.max(np.abs(inl)) == pytest.approx(max(0.5 * wide / 1022, 0.5 * (1022 - wide + 1) / 1022), abs=2e-3)


def test_msb_one_unit_short_costs_one_lsb_at_mid_scale():
    weights = {line: (2 ** int(line) if line != "t" else 1) for line in "9876543210t"}
    weights["9"] = 511
    converter = Converter(Parameters(coupling=ideal_coupling(weights=weights)))
    dnl, _ = measures.linearity(measures.transitions(lambda x: converter.convert(*converter.inputs(x))))
    assert np.max(np.abs(dnl)) == pytest.approx(1.0, abs=0.02)
    assert np.argmax(np.abs(dnl)) in (510, 511)


def test_garbled_edges_fail():
    with pytest.raises(measures.FigureError):
        measures.linearity([1.0, 2.0])
    with pytest.raises(measures.FigureError):
        measures.linearity([3.0, 2.0, 1.0])
    with pytest.raises(measures.FigureError):
        measures.linearity([0.0, np.nan, 2.0])


def test_search_range_must_hold_every_edge():
    with pytest.raises(measures.FigureError):
        measures.transitions(lambda x: np.zeros_like(x, dtype=int))


# SNDR
def test_quantised_tone_reads_the_textbook_figure():
    samples, tone = 4096, 2007
    n = np.arange(samples)
    amplitude = 10 ** (-1 / 20) * 512
    codes = np.floor(amplitude * np.sin(2 * np.pi * tone * n / samples + 0.3)) + 512
    assert measures.sndr(codes, tone) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.4)

    # half the amplitude: 6 dB less against the same quantisation
    codes = np.floor(amplitude / 2 * np.sin(2 * np.pi * tone * n / samples + 0.3)) + 512
    assert measures.sndr(codes, tone) == pytest.approx(6.02 * 10 + 1.76 - 7, abs=0.5)


def test_sndr_sees_added_noise_and_wrong_bins():
    samples, tone = 4096, 2007
    n = np.arange(samples)
    clean = 400 * np.sin(2 * np.pi * tone * n / samples)
    noisy = clean + np.random.default_rng(1).standard_normal(samples)
    # 400^2/2 over 1 LSB2
    assert measures.sndr(noisy, tone) == pytest.approx(10 * np.log10(400 ** 2 / 2), abs=0.3)
    assert measures.sndr(noisy, tone + 2) < 0
    with pytest.raises(measures.FigureError):
        measures.sndr(noisy, samples // 2)
    with pytest.raises(measures.FigureError):
        measures.sndr(noisy[:8], 1)


def test_coherent_bin_is_odd_and_near():
    assert measures.coherent_bin(4096, 0.49 * 200e3, 200e3) == 2007
    with pytest.raises(measures.FigureError):
        measures.coherent_bin(4000, 0.49, 1.0)


# ERROR TERMS
def test_memory_pulls_toward_the_previous_conversion():
    converter = Converter.ideal(memory=0.01)
    x = np.array([8 - 511.5])
    vinp, vinn = converter.inputs(x)
    after_high = converter.convert(vinp, vinn, previous=np.array([1015]))[0]
    after_low = converter.convert(vinp, vinn, previous=np.array([0]))[0]
    assert 17 <= after_high <= 19
    assert after_low == 8


def test_offset_moves_codes_down_by_its_size():
    lsb = 2 * 0.9 / 1024
    converter = Converter.ideal(offset=3 * lsb)
    x = np.array([10.5])
    assert converter.convert(*converter.inputs(x))[0] == 522 - 3


def test_leak_pulls_each_plate_towards_vcm():
    converter = Converter.ideal(leak_conductance=2e-9)
    assert converter.leak_current(np.array([-0.42]))[0] == pytest.approx(0.84e-9)
    assert converter.leak_current(np.array([0.21]))[0] == pytest.approx(-0.42e-9)
    assert converter.leak_current(np.array([0.0]))[0] == 0

    # a large leak over the hold pulls a low input's trials towards mid-scale
    quiet = Converter.ideal()
    leaky = Converter.ideal(leak_conductance=5e-4)
    x = np.array([-300.5])
    assert leaky.convert(*leaky.inputs(x))[0] > quiet.convert(*quiet.inputs(x))[0]


def test_hold_drift_is_linear_in_the_leak_and_odd_in_the_code():
    lsb = 2 * 0.9 / 1024
    drifts = {}
    for code in (1015, 8):
        half = (code - 511.5) * lsb / 2
        drifts[code] = [float(Converter.ideal(leak_conductance=g).hold_drift(0.45 + half, 0.45 - half, code))
                        for g in (1e-9, 2e-9)]
    assert drifts[1015][0] > 0
    assert drifts[1015][1] == pytest.approx(2 * drifts[1015][0])
    assert drifts[8][0] == pytest.approx(-drifts[1015][0], rel=0.05)


def test_hold_conductance_gives_back_the_bench_drift():
    lsb = 2 * 0.9 / 1024
    truth = Converter.ideal(leak_conductance=3e-9)
    attenuation = 0.95
    drifts = []
    for code in (1015, 8):
        half = (code - 511.5) * lsb / 2
        drifts.append(float(truth.hold_drift(0.45 + half, 0.45 - half, code)) / (attenuation * lsb))
    assert hold_conductance(Converter.ideal().p, attenuation, drifts, lsb) == pytest.approx(3e-9)


def test_track_delay_counts_the_top_plate_switch():
    without = Converter.ideal(ron_side=np.array([200.0, 200.0]))
    with_switch = Converter.ideal(ron_side=np.array([200.0, 200.0]), ron_top=10e3)
    capacitance = without.p.side_capacitance("p")
    assert without.track_delay(0.45) == pytest.approx(1.2e3 * capacitance)
    assert with_switch.track_delay(0.45) == pytest.approx(11.2e3 * capacitance)


# EXTRACTED ARRAY
PORTS = "topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt vss"


def array_text(extra=""):
    lines = [f".subckt sar_cdac {PORTS}"]
    for side in "pn":
        lines.append(f"X{side}1 top{side} b{side}9 cap_cmim l=1.8u w=1.8u")
        lines.append(f"X{side}2 top{side} b{side}9 cap_cmim l=1.8u w=1.8u")
        lines.append(f"X{side}3 top{side} b{side}t cap_cmim l=1.8u\n+ w=1.8u")
    lines += ["Xd vss vss cap_cmim l=1.8u w=1.8u", "C1 topp bp9 2f", "C2 topn topp 0.5f", "C3 topp vss 1e-15",
              "C4 bp9 bp8 3f", extra, ".ends sar_cdac"]
    return "* extracted\n.subckt other a b\n.ends other\n" + "\n".join(line for line in lines if line) + "\n"


def test_array_units_and_wiring():
    array = read_array(array_text())
    counts = unit_counts(array)
    assert counts[("p", "9")] == 2 and counts[("n", "t")] == 1
    matrix, mutual = coupling(array, 5e-15)
    assert mutual == pytest.approx(0.5e-15)
    assert matrix[0, 0] == pytest.approx(12e-15)   # bp9: two units and 2 fF of wiring
    assert matrix[1, 11] == pytest.approx(0)       # no wiring from topn to bp9's column of the N row


@pytest.mark.parametrize("extra", ["C9 topp inner 1f", "Xbig topp bp8 cap_cmim l=3.6u w=1.8u",
                                   "Xin topp inner cap_cmim l=1.8u w=1.8u", "R1 topp bp9 1k"])
def test_array_with_unknown_parts_fails(extra):
    with pytest.raises(FitError):
        coupling(read_array(array_text(extra)), 5e-15)


def test_missing_array_fails():
    with pytest.raises(FitError):
        read_array(".subckt other a b\n.ends other\n")


# BENCH OUTPUT
def test_figures_from_echo_and_measure_lines():
    log = "offset_mv = -0.25\nleak_topp           =  3.221142e-14 from=  5.0e-09 to=  1.8e-08\nnoise = nan\n"
    figures = read_figures(log)
    assert figures == {"offset_mv": -0.25, "leak_topp": 3.221142e-14}


def test_table_columns(tmp_path):
    path = tmp_path / "ron.txt"
    path.write_text(" v-sweep ronp ronn\n 0 0.1 0.2\n 0.05 0.3 0.4\n")
    levels, first, second = read_columns(path, ["ronp", "ronn"])
    assert list(levels) == [0, 0.05] and list(second) == [0.2, 0.4]
    with pytest.raises(FitError):
        read_columns(path, ["ronn", "ronp"])
    path.write_text(" v-sweep ronp ronn\n 0 0.1\n")
    with pytest.raises(FitError):
        read_columns(path, ["ronp", "ronn"])
    with pytest.raises(FitError):
        read_columns(tmp_path / "none.txt", ["ronp", "ronn"])


def test_kit_mismatch_read_and_missing(tmp_path):
    folder = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    folder.mkdir(parents=True)
    (folder / "capacitors_mod_mismatch.lib").write_text(
        ".subckt cap_cmim PLUS MINUS\n.param cap_carea_mm='agauss(1, 0.02, (mm_ok != 1 ? 0 : 1))'\n.ends\n")
    sigma, source = kit_mismatch(tmp_path)
    assert sigma == 0.02 and source.endswith("line 2")
    with pytest.raises(FitError):
        kit_mismatch(tmp_path / "nokit")

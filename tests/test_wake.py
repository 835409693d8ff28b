import pytest

from giebel import measure

VDD = 1.2
PERIOD = 1 / 2.8e6


def clock(time, edge):
    """A logic clock that rises at edge + kT and stays high for T/2."""
    return VDD if (time - edge) % PERIOD < PERIOD / 2 else 0.0


def wake_table(path, release=2e-6, delay=1e-6, codes=(9, 8), faults=(), reset_delay=80e-9, step=PERIOD / 10,
               edge=PERIOD / 2, plates=None):
    """PD released at release; frames from release + delay, VALID at 13.5T of each; the clock runs once powered."""
    track = release + delay
    plates = plates or {}
    rows = []
    count = int((track + len(codes) * 14 * PERIOD + PERIOD) / step)
    for index in range(count):
        time = index * step
        powered = time >= release
        frame = int((time - track) // (14 * PERIOD)) if time >= track else -1
        phase = time - track - frame * 14 * PERIOD
        levels = dict.fromkeys(measure.WAKE_COLUMNS, 0.0)
        for name in measure.WAKE_HIGH:
            levels[name] = VDD
        levels["pd"] = 0.0 if powered else VDD
        levels.update({name: slope * time for name, slope in plates.items()})
        if powered:
            levels["tps"] = 0.0
        levels["rst"] = 0.0 if time >= release + reset_delay else VDD
        levels["clkg"] = clock(time, edge) if powered else 0.0
        if frame >= 0:
            levels["trk"] = VDD if phase < 3 * PERIOD else 0.0
            levels["trkb"] = VDD - levels["trk"]
            levels["tps"] = VDD if phase < 2.5 * PERIOD else 0.0
            levels["ready"] = VDD
            levels["valid"] = VDD if 13.5 * PERIOD <= phase < 14 * PERIOD else 0.0
            shown = codes[frame] if phase >= 13.5 * PERIOD else codes[frame - 1] if frame > 0 else 0
            for bit in range(10):
                levels[f"dout{bit}"] = VDD if shown >> bit & 1 else 0.0
        if not powered:
            for name in faults:
                levels[name] = VDD - levels[name]
        rows.append(" ".join(f"{time:.9e} {levels[name]:.6e}" for name in measure.WAKE_COLUMNS))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_wake_known_answer(tmp_path):
    wake = measure.wake_case(wake_table(tmp_path / "w.txt", codes=(12, 9, 8)), VDD, PERIOD)
    assert wake.delay == pytest.approx(1e-6, abs=PERIOD / 10)
    assert wake.reset_delay == pytest.approx(80e-9, abs=PERIOD / 10)
    assert (wake.first, wake.settled) == (12, 8)
    assert wake.violations == []


def test_wake_keeps_every_code(tmp_path):
    wake = measure.wake_case(wake_table(tmp_path / "w.txt", codes=(12, 9, 8)), VDD, PERIOD)
    assert wake.codes == [12, 9, 8]


def test_wake_plates_at_release(tmp_path):
    # plates that ramp at known slopes, read where PD crosses half of VDD, not where the reset comes free 80 ns later
    slopes = {"topp": 1e5, "topn": 3e5, "vcm": 2e4}
    wake = measure.wake_case(wake_table(tmp_path / "w.txt", release=2e-6, plates=slopes, step=0.5e-9), VDD, PERIOD)
    assert wake.release.moment == pytest.approx(2e-6, abs=1e-9)
    for name, slope in slopes.items():
        assert wake.plates[name] == pytest.approx(slope * wake.release.moment, rel=1e-6)
    assert wake.plates["topn"] == pytest.approx(0.6, abs=1e-3)


def test_wake_delays_follow_release(tmp_path):
    wake = measure.wake_case(wake_table(tmp_path / "w.txt", delay=0.8e-6, reset_delay=150e-9), VDD, PERIOD)
    assert wake.delay == pytest.approx(0.8e-6, abs=PERIOD / 10)
    assert wake.reset_delay == pytest.approx(150e-9, abs=PERIOD / 10)


def test_wake_reset_phase_against_the_clock(tmp_path):
    # the reset comes free 3 ns before the clock edge at 8.5T, and the track two edges later
    release = 8.5 * PERIOD - 80e-9 - 3e-9
    wake = measure.wake_case(wake_table(tmp_path / "w.txt", release=release, delay=80e-9 + 3e-9 + PERIOD + 1e-9,
                                        step=0.5e-9), VDD, PERIOD)
    assert wake.release.lead() == pytest.approx(3e-9, abs=1e-9)
    assert wake.release.edge_after == pytest.approx(8.5 * PERIOD, abs=1e-9)
    # the edge before came while PD was still high, so the clock gate blocked it
    assert wake.release.lag() is None
    assert wake.track_edge == 2


def test_wake_reset_just_after_an_edge(tmp_path):
    release = 8.5 * PERIOD - 80e-9 + 3e-9
    wake = measure.wake_case(wake_table(tmp_path / "w.txt", release=release, delay=80e-9 - 3e-9 + 2 * PERIOD + 1e-9,
                                        step=0.5e-9), VDD, PERIOD)
    assert wake.release.lag() == pytest.approx(3e-9, abs=1e-9)
    assert wake.release.edge_before == pytest.approx(8.5 * PERIOD, abs=1e-9)
    assert wake.track_edge == 2


def test_wake_probe_needs_no_conversion(tmp_path):
    release = measure.wake_release(wake_table(tmp_path / "w.txt", codes=()), VDD)
    assert release.reset_delay == pytest.approx(80e-9, abs=PERIOD / 10)
    assert all(edge > release.moment for edge in release.edges)
    assert len(release.edges) >= 2


def test_wake_needs_a_clock_after_the_reset(tmp_path):
    table = wake_table(tmp_path / "w.txt")
    names = ["time", *measure.WAKE_COLUMNS]
    column = 2 * names.index("clkg") - 1
    rows = []
    for line in table.read_text().splitlines():
        fields = line.split()
        fields[column] = f"{0.0:.6e}"
        rows.append(" ".join(fields))
    table.write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasurementError, match="clock"):
        measure.wake_case(table, VDD, PERIOD)


@pytest.mark.parametrize("name", ["ready", "valid", "dout9", "trk", "clkc", "fast", "trkb", "enb", "tps", "clkg"])
def test_wake_flags_a_control_off_its_reset_level(tmp_path, name):
    violations = measure.wake_case(wake_table(tmp_path / "w.txt", faults=(name,)), VDD, PERIOD).violations
    assert len(violations) == 1 and violations[0].startswith(name)


def test_wake_needs_one_release(tmp_path):
    table = wake_table(tmp_path / "w.txt")
    rows = []
    for line in table.read_text().splitlines():
        fields = line.split()
        if 3e-6 <= float(fields[0]) < 3.2e-6:
            fields[1] = f"{VDD:.6e}"
        rows.append(" ".join(fields))
    table.write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.wake_case(table, VDD, PERIOD)


def test_wake_needs_two_conversions(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.wake_case(wake_table(tmp_path / "w.txt", codes=(9,)), VDD, PERIOD)


def test_wake_missing_table(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.wake_case(tmp_path / "none.txt", VDD, PERIOD)


def test_wake_needs_a_reset_release(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.wake_case(wake_table(tmp_path / "w.txt", reset_delay=1.0), VDD, PERIOD)

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import vectors
from model.converter import CODES, Converter

ROOT = Path(__file__).resolve().parent.parent



@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("vectors") / "vectors.txt"
    assert vectors.main([str(path)]) == 0
    return vectors.read(path)


def test_every_carry_and_both_ends_are_converted(written):
    _, _, x, codes = written
    seen = set(codes.tolist())
    for code in (2, 64, 128, 256, 512, 768, 1022):
        assert code in vectors.transitions()
    for code in vectors.transitions():
        assert {code - 1, code} <= seen, code
    assert {0, 1, CODES - 2, CODES - 1} <= seen
    assert x.min() < -512 and x.max() > 511
    assert codes[x.argmin()] == 0 and codes[x.argmax()] == CODES - 1


def test_transitions_are_the_carries():
    assert vectors.transitions() == [1] + list(range(2, CODES, 2)) + [CODES - 1]


def test_expected_codes_are_the_model_codes(written):
    base, weights, x, codes = written
    converter = vectors.mismatch_converter()
    assert np.array_equal(codes, converter.convert_static(x))
    model_base, model_weights = converter.linear_thresholds()
    assert base == model_base and weights == model_weights


def test_mismatch_is_drawn_and_fixed(written):
    _, weights, _, _ = written
    ideal = Converter.ideal().linear_thresholds()[1]
    assert max(abs(a - b) for a, b in zip(weights, ideal)) > 0.01
    assert vectors.mismatch_converter().linear_thresholds() == vectors.mismatch_converter().linear_thresholds()
    assert vectors.mismatch_converter(seed=1).linear_thresholds() != vectors.mismatch_converter().linear_thresholds()


def test_edge_inputs_sit_either_side_of_their_threshold(written):
    base, weights, x, _ = written
    for index, code in enumerate(vectors.transitions()):
        level = vectors.threshold(base, weights, code)
        below, above = x[len(vectors.OVERRANGE) + 2 * index: len(vectors.OVERRANGE) + 2 * index + 2]
        assert below < level < above


def test_a_threshold_hit_is_refused():
    converter = vectors.mismatch_converter()
    base, weights = converter.linear_thresholds()
    assert vectors.trial_margin(base, weights, vectors.threshold(base, weights, 512)) == 0
    assert vectors.trial_margin(base, weights, vectors.threshold(base, weights, 512) + 0.1) == pytest.approx(0.1)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "model.vectors", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_missing_argument_fails():
    assert command().returncode != 0


def test_extra_argument_fails(tmp_path):
    assert command(str(tmp_path / "a.txt"), str(tmp_path / "b.txt")).returncode != 0


def test_unwritable_path_fails(tmp_path):
    result = command(str(tmp_path / "missing" / "vectors.txt"))
    assert result.returncode != 0 and "vectors:" in result.stderr


@pytest.mark.parametrize("change", [
    lambda lines: lines[:10],
    lambda lines: [lines[1], lines[0]] + lines[2:],
    lambda lines: lines[:1] + [lines[1].rsplit(" ", 1)[0]] + lines[2:],
    lambda lines: lines[:5] + ["12.5 x"] + lines[6:],
    lambda lines: lines + ["1.0 5"],
])
def test_garbled_file_is_refused(tmp_path, change):
    path = tmp_path / "vectors.txt"
    vectors.write(path)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(vectors.VectorError):
        vectors.read(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(vectors.VectorError):
        vectors.read(tmp_path / "none.txt")

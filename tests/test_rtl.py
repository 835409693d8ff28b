import pytest

from giebel.rtl import BenchError, figure, run


def test_one_count_is_read():
    assert figure("conversions = 1080\nfailures = 0\n", "failures") == 0
    assert figure("failures = 12\nconversions = 3\n", "failures") == 12


@pytest.mark.parametrize("text", ["", "failures = 1\nfailures = 2\n", "failures = x\n", "failures = -1\n",
                                  "failures = 1.5\n", " failures = 3\n"])
def test_missing_repeated_or_garbled_count_fails(text):
    with pytest.raises(BenchError):
        figure(text, "failures")


def test_missing_tool_and_failing_tool_fail(tmp_path):
    with pytest.raises(BenchError):
        run(["no-such-simulator"], tmp_path / "log", tmp_path)
    with pytest.raises(BenchError):
        run(["false"], tmp_path / "log", tmp_path)

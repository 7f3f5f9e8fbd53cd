import pytest

from taubuck.waveform import WaveformError, load


def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    waves = load(write(tmp_path, "time v(out) il\n0 0.5 0\n1e-9 0.51 1e-3\n"), ("v(out)", "il"))
    assert list(waves["v(out)"]) == [0.5, 0.51]
    assert waves["il"][1] == 1e-3


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0 1\n1 2\n", "first line"),
    ("time out\n0 0.5\n", "fewer than two"),
    ("time out\n0 0.5\n1 0.5 7\n", "fields"),
    ("time out\n0 0.5\n1 abc\n", "not a number"),
    ("time out\n0 0.5\n1 nan\n", "not finite"),
    ("time out\n0 0.5\n0 0.6\n", "does not increase"),
    ("time out out\n0 1 1\n1 1 1\n", "named twice"),
])
def test_malformed_tables_fail(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        load(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        load(tmp_path / "absent.txt")


def test_missing_vector_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing vectors il"):
        load(write(tmp_path, "time out\n0 1\n1 1\n"), ("out", "il"))

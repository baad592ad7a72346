import pytest

from hodsar.plots import read_staircase
from hodsar.waves import MeasureError


def write(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    return path


def test_staircase_log_is_read_in_its_order(tmp_path):
    path = write(tmp_path, "codes: 60 967 187\ninputs_mv: 0.10 495.50 71.25\nmax_err_lsb = 0.4\n")
    inputs, codes = read_staircase(path)
    assert list(codes) == [60, 967, 187]
    assert inputs == pytest.approx([0.10, 495.50, 71.25])


@pytest.mark.parametrize("text", [
    "codes: 60 967\n",                                   # no inputs
    "codes: 60 967\ninputs_mv: 0.1 x\n",                 # a word that is no number
    "codes: 60 967 12\ninputs_mv: 0.1 2.0\n",            # unequal lengths
    "codes: 1 2\ncodes: 1 2\ninputs_mv: 0.1 0.2\n",      # two code lines
])
def test_garbled_staircase_log_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_staircase(write(tmp_path, text))


def test_missing_staircase_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_staircase(tmp_path / "none.log")

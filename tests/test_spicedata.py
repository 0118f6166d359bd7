import pytest

from measure.spicedata import read_values, read_wrdata, require


def test_wrdata_pairs(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1.0e+00  2.0e+00  1.0e+00 -3.0e-01\n 1.0e+01  1.5e+00  1.0e+01 -4.0e-01\n")
    assert read_wrdata(path) == [[1.0, 10.0], [2.0, 1.5], [-0.3, -0.4]]


@pytest.mark.parametrize("text", [
    "",
    "1.0 2.0\n",
    "1.0 2.0 3.0\n2.0 3.0 4.0\n",
    "1.0 2.0\n2.0 abc\n",
    "1.0 2.0 1.0 3.0\n2.0 3.0 2.5 4.0\n",
    "1.0 2.0 1.0 3.0\n2.0 3.0\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "none.txt")
    with pytest.raises(ValueError):
        read_values(tmp_path / "none.txt")


def test_values(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("v(out) = 1.2\ncf_f = 1.0e-14\nnote: done\ncf_f = 1.1e-14\n")
    values = read_values(path)
    assert values == {"cf_f": 1.1e-14}
    assert require(values, "cf_f") == [1.1e-14]
    with pytest.raises(ValueError):
        require(values, "cs_f")
    path.write_text("cf_f = nan\n")
    with pytest.raises(ValueError):
        read_values(path)

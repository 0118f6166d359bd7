import pytest

from tb.loop import BenchError
from tb.noise import device_totals, read_spectra


def test_device_totals_keep_whole_devices():
    names = ["onoise_spectrum", "onoise_xm1", "onoise_xm1_id", "onoise_xm1_fn", "onoise_xm2_rd", "inoise_spectrum"]
    assert device_totals(names) == ["onoise_xm1", "onoise_xm2_rd"]


def test_spectra_with_spaced_names(tmp_path):
    path = tmp_path / "noise_spectra.txt"
    path.write_text(
        " frequency frequency frequency onoise_spectrum frequency onoise_m.x1 thermal noise\n"
        " 1.0e+00 1.0e+00 1.0e+00 2.0e-08 1.0e+00 1.0e-08\n"
        " 1.0e+01 1.0e+01 1.0e+01 1.5e-08 1.0e+01 0.5e-08\n")
    freq, spectra = read_spectra(path)
    assert freq == [1.0, 10.0]
    assert spectra["onoise_spectrum"] == [2e-08, 1.5e-08]
    assert spectra["onoise_m.x1 thermal noise"] == [1e-08, 0.5e-08]


@pytest.mark.parametrize("text", [
    "",
    " frequency frequency onoise_spectrum\n",
    " time time onoise_spectrum\n 1 1 2e-8\n 2 2 2e-8\n",
    " frequency frequency onoise_spectrum frequency onoise_a\n 1 1 2e-8\n 2 2 2e-8\n",
    " frequency frequency frequency onoise_spectrum\n 1 1 1 2e-8\n 2 2 2 abc\n",
    " frequency frequency frequency onoise_spectrum\n 1 1 1 2e-8\n 2 2 3 2e-8\n",
])
def test_garbled_spectra_fail(tmp_path, text):
    path = tmp_path / "noise_spectra.txt"
    path.write_text(text)
    with pytest.raises((BenchError, ValueError)):
        read_spectra(path)

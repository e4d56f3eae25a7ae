import numpy as np
import pytest

import make_cases
from ensora import waveform

CASES = make_cases.HERE


@pytest.fixture(scope="module", autouse=True)
def cases():
    make_cases.main()


def test_reads_columns_by_name():
    data = waveform.read(CASES / "relaxation.dat", ["v(osc)"])
    assert set(data) == {"time", "v(node)", "v(osc)", "i(vsupply)"}
    assert data["v(node)"][0] == pytest.approx(0.93)


def test_complex_columns_are_joined():
    data = waveform.read(CASES / "loop.dat")
    assert np.iscomplexobj(data["loop"])
    assert data["loop"][0] == pytest.approx(1000 / (1 + 1j), rel=1e-3)


@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat", "backwards.dat", "empty.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / name)


def test_absent_column_fails():
    with pytest.raises(waveform.WaveformError, match="v\\(missing\\)"):
        waveform.read(CASES / "relaxation.dat", ["v(missing)"])

import numpy as np
import pytest

import make_cases
from ensora import measure, post, waveform

VOLTS = 1.8


def square(time, edges, width):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = VOLTS
    return value


def write_conversion(folder, code, period=1.0e-6):
    time = np.linspace(0, 10e-6, 20001)
    en = VOLTS * ((time > 0.3e-6) & (time < 8.6e-6))
    edges = [1.5e-6 + 0.6e-6] + [1.5e-6 + 0.6e-6 + period * k for k in range(1, 7)]
    osc = square(time, edges, period / 2) * (time < 8.6e-6)
    valid = VOLTS * (time > 8.7e-6)
    columns = [time, osc, en, valid, np.zeros_like(time)]
    columns += [VOLTS * ((code >> bit) & 1) * np.ones_like(time) for bit in range(20)]
    header = ["time", "v(osc)", "v(en)", "v(valid)", "v(fault)"] + [f"v(code{bit})" for bit in range(20)]
    rows = np.column_stack(columns)
    (folder / "conversion.dat").write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows))


def test_conversion_code_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_conversion(tmp_path, 129)
    post.conversion()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["period_us"]) == pytest.approx(1.0, rel=1e-3)
    assert float(printed["code_error_counts"]) == pytest.approx(1.0, abs=0.01)
    assert int(printed["code"]) == 129


def test_conversion_without_valid_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_conversion(tmp_path, 129)
    text = (tmp_path / "conversion.dat").read_text().replace("v(valid)", "v(other)")
    (tmp_path / "conversion.dat").write_text(text)
    with pytest.raises(waveform.WaveformError):
        post.conversion()


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        post.wake()


def test_printed_figure_must_be_a_number(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("comparator_noise_mv = nan-ish\n")
    with pytest.raises(measure.MeasureError):
        post.printed("comparator_noise_mv")
    (tmp_path / "run.log").write_text("comparator_noise_mv = 2.5e-01\n")
    assert post.printed("comparator_noise_mv") == pytest.approx(0.25)

import numpy as np
import pytest

from ensora import records


def test_codes_of_whole_clock_periods_are_exact():
    period = 32 * records.CLOCK_SECONDS
    rises = np.arange(records.SKIP_EDGES + 8 * 5 + 1) * period
    counted, spans = records.codes(rises, 8, 5, np.random.default_rng(1))
    assert np.array_equal(counted, np.full(5, 8 * 32.0))
    assert np.allclose(spans, 8 * 32.0)


def test_codes_average_to_the_span_with_random_phase():
    period = 31.37 * records.CLOCK_SECONDS
    rises = np.arange(records.SKIP_EDGES + 4000 + 1) * period
    counted, _ = records.codes(rises, 1, 4000, np.random.default_rng(2))
    assert set(np.unique(counted)) == {31.0, 32.0}
    assert counted.mean() == pytest.approx(31.37, abs=0.03)


def test_codes_refuse_a_short_record():
    with pytest.raises(records.RecordError):
        records.codes(np.arange(10) * 1e-6, 4, 4, np.random.default_rng(3))

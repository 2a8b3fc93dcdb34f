import numpy as np
import pytest

from test_measure import UI, line, prbs7
from tutla import lane, measure

GUESS = 10e-9


def far_end(bits, delay):
    """The known line from delay on, held at its first level from time zero as a simulation starts."""
    times, volts = line(bits, 0.1, 0.03, delay)
    return np.concatenate([[0.0], times]), np.concatenate([[volts[0]], volts])

# the line of test_measure: main 100 mV, post 30 mV and a 0.6 UI ramp give an eye 140 mV high and 0.91 UI wide,
# open from 0.39 to 1.30 UI after each bit's start


@pytest.mark.parametrize("fraction", [0.0, 0.3, 0.55, 0.9])
def test_known_line_at_any_delay(fraction):
    bits = prbs7(420)
    delay = GUESS + (7 + fraction) * UI
    times, volts = far_end(bits, delay)
    found, eye, centre = lane.measure_lane(times, volts, list(bits), GUESS)
    assert found.errors == 0
    assert found.bits >= 300
    assert eye.height == pytest.approx(0.14, abs=1e-3)
    assert eye.width == pytest.approx(0.91, abs=0.01)
    offset = (centre - delay) / UI % 1
    assert 0.39 < offset + (offset < 0.3) < 1.30


def test_inverted_line_counts_every_bit_as_an_error():
    bits = prbs7(420)
    times, volts = far_end(bits, GUESS + 5.5 * UI)
    found, _, _ = lane.measure_lane(times, -volts, list(bits), GUESS)
    assert found.errors == found.bits


def test_line_outside_the_lag_range_fails():
    bits = prbs7(420)
    times, volts = far_end(bits, GUESS + 60 * UI)
    with pytest.raises(measure.MeasureError):
        lane.measure_lane(times, volts, list(bits), GUESS)


def test_garbled_waveform_fails():
    bits = prbs7(420)
    times, volts = far_end(bits, GUESS)
    volts[500] = np.nan
    with pytest.raises(measure.MeasureError):
        lane.measure_lane(times, volts, list(bits), GUESS)

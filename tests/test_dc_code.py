import numpy as np
import pytest

from tutla import calibration, trimcode


def sweep(by_code):
    """A DC sweep whose mean slope follows by_code at each code's fingers; every other finger value reads exactly
    50 ohm, so a pick that reads the wrong fingers lands on one of them."""
    slope = np.full(128, 50.0)
    for code, fingers in enumerate(trimcode.table()):
        slope[fingers] = by_code[code]
    return {"slope": slope, "ratio": slope, "up": slope, "down": slope, "legs": np.array([slope] * 4)}


# the leg falls 0.8 ohm a code; with 62.3 ohm at code 0, code 15 reads 50.3 and code 16 49.5
FALLING = 62.3 - 0.8 * np.arange(32)


@pytest.mark.parametrize("values, expected", [
    (FALLING, 15),
    (FALLING[::-1], 16),
    (FALLING + 0.4, 16),
    ((FALLING + 0.4)[::-1], 15),
])
def test_code_nearest_50_ohm_in_both_orders(values, expected):
    assert calibration.dc_code(sweep(values)) == expected


def test_code_at_either_end_of_the_range():
    assert calibration.dc_code(sweep(70.0 - 0.5 * np.arange(32))) == 31
    assert calibration.dc_code(sweep(49.0 - 0.5 * np.arange(32))) == 0


def test_garbled_sweep_fails():
    values = FALLING.copy()
    values[3] = np.nan
    with pytest.raises(calibration.CalibrationError):
        calibration.dc_code(sweep(values))


def test_missing_sweep_fails():
    with pytest.raises(Exception):
        calibration.dc_code({})

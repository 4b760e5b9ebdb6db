import math

import pytest


import trim


def untrimmed_for(code):
    """Untrimmed output of a part whose best code is known."""
    table = trim.nominal_outputs()
    return trim.TARGET_V * table[trim.DEFAULT_CODE] / table[code]


@pytest.mark.parametrize("code", range(16))
def test_known_codes(code):
    assert trim.pick_code(untrimmed_for(code)) == code


def test_high_output_picks_lower_code():
    assert trim.pick_code(3.0048 + 0.030) < trim.DEFAULT_CODE


def test_low_output_picks_higher_code():
    assert trim.pick_code(3.0048 - 0.030) > trim.DEFAULT_CODE


def test_clips_at_both_ends():
    assert trim.pick_code(3.3) == 0
    assert trim.pick_code(2.7) == 15


def test_nominal_table_is_centred():
    table = trim.nominal_outputs()
    assert math.isclose((table[7] + table[8]) / 2, 3.0)
    assert math.isclose(table[15] - 3.0, 3.0 - table[0])


@pytest.mark.parametrize("bad", [None, "3.0", float("nan"), float("inf"), -3.0, 0.0, 30.0, True])
def test_garbled_measurement_fails(bad):
    with pytest.raises(ValueError):
        trim.pick_code(bad)


def test_bad_table_fails():
    with pytest.raises(ValueError):
        trim.pick_code(3.0, table=[3.0] * 16)

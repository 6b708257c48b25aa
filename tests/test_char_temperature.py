# ----------------------------------------------------------------------------
# test_char_temperature.py    leakage ratio crossing over temperature
# ----------------------------------------------------------------------------

import math

import pytest

from char import temperature


# --------------------------------------------------------------- crossing ---

def test_rising_sweep_crosses_at_the_hand_value():
    # log ratio -0.2 at 55 C and +0.3 at 105 C, so 1 is crossed two fifths
    # of the way, at 75 C
    found = temperature.crossing([25, 55, 105, 125],
                                 [0.5, math.exp(-0.2), math.exp(0.3), 2.0])
    assert found == pytest.approx(75.0, abs=1e-9)


def test_falling_sweep_crosses_at_the_hand_value():
    # log ratio +0.1 at -40 C and -0.3 at 0 C, so the crossing is at -30 C
    found = temperature.crossing([-40, 0, 25], [math.exp(0.1), math.exp(-0.3), 0.5])
    assert found == pytest.approx(-30.0, abs=1e-9)


def test_log_interpolation_differs_from_linear():
    # 0.5 to 2.0 over 0 to 100 C: log crossing at 50 C, linear one at 33.3 C
    assert temperature.crossing([0, 100], [0.5, 2.0]) == pytest.approx(50.0)


def test_ratio_on_one_side_has_no_crossing():
    assert temperature.crossing([-40, 25, 125], [0.3, 0.6, 0.99]) is None
    assert temperature.crossing([-40, 25, 125], [1.01, 1.2, 3.0]) is None


def test_ratio_of_exactly_one_is_its_own_crossing():
    assert temperature.crossing([-40, 25, 85], [0.5, 0.8, 1.0]) == 85.0


@pytest.mark.parametrize("temperatures, values", [
    ([25], [0.5]),
    ([25, 85], [0.5]),
    ([85, 25], [0.5, 1.5]),
    ([25, 25], [0.5, 1.5]),
    ([25, 85], [0.5, None]),
    ([25, 85], [0.5, float("nan")]),
    ([25, 85], [0.5, 0.0]),
])
def test_garbled_sweep_is_refused(temperatures, values):
    with pytest.raises(temperature.TemperatureError):
        temperature.crossing(temperatures, values)


# ----------------------------------------------------------------- ratios ---

def test_ratios_over_every_temperature():
    ours = {-40: 1.0, 85: 6.0}
    twin = {-40: 2.0, 85: 3.0}
    assert temperature.ratios(ours, twin, (-40, 85)) == {-40: 0.5, 85: 2.0}


def test_missing_temperature_is_refused():
    with pytest.raises(temperature.TemperatureError, match="85 C"):
        temperature.ratios({-40: 1.0}, {-40: 2.0, 85: 3.0}, (-40, 85))


def test_failed_operating_point_is_refused():
    with pytest.raises(temperature.TemperatureError, match="no positive figure"):
        temperature.ratios({-40: 1.0, 85: None}, {-40: 2.0, 85: 3.0}, (-40, 85))


# -------------------------------------------------------------- hot state ---

@pytest.mark.parametrize("order", [("!A", "A"), ("A", "!A")])
def test_hot_state_in_both_orders(order):
    ours = {"!A": 5.0, "A": 9.0}
    twin = {"!A": 1.0, "A": 8.0}          # excess 4 in !A, 1 in A
    assert temperature.hot_state({s: ours[s] for s in order},
                                 {s: twin[s] for s in order}) == "!A"


def test_hot_state_refuses_unequal_states():
    with pytest.raises(temperature.TemperatureError):
        temperature.hot_state({"A": 1.0}, {"!A": 1.0})

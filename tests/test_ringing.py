import math

import numpy as np
import pytest

from conftest import CASES
from raigm import ringing
from raigm.ringing import RingingError

TIME = np.linspace(0, 400e-6, 8001)
START = 5e-6


def response(hertz, zeta, slow=3.0, tau=400e-6):
    """A damped cosine of ringing hertz and damping zeta and a slow exponential, after a step at START."""
    omega = 2 * math.pi * hertz / math.sqrt(1 - zeta ** 2)
    since = np.clip(TIME - START, 0, None)
    return np.where(TIME > START, -np.exp(-zeta * omega * since) * np.cos(omega * math.sqrt(1 - zeta ** 2) * since)
                    - slow * (1 - np.exp(-since / tau)), 0.0)


@pytest.mark.parametrize("hertz, zeta", [(40e3, 0.3), (60e3, 0.2), (25e3, 0.5)])
def test_ringing_of_a_cosine_on_a_slow_settling(hertz, zeta):
    found_hz, found_zeta = ringing.ringing(TIME, response(hertz, zeta), START)
    assert found_hz == pytest.approx(hertz, rel=1e-3)
    assert found_zeta == pytest.approx(zeta, abs=1e-3)


def test_ringing_of_twice_the_frequency_is_told_apart():
    # A factor of 2 in frequency or a swapped damping does not pass as the first
    assert ringing.ringing(TIME, response(80e3, 0.3), START)[0] == pytest.approx(80e3, rel=1e-3)
    assert ringing.ringing(TIME, response(40e3, 0.6), START)[1] == pytest.approx(0.6, abs=1e-3)


def test_second_order_loop_by_hand():
    # zeta 0.5: phase margin atan(1 / sqrt(sqrt(1.25) - 0.5)) = 51.83 degrees; unity 1 kHz is
    # 0.7862 of the natural frequency, so the ringing is 1 kHz / 0.7862 x sqrt(0.75) = 1101.6 Hz
    hertz, zeta = ringing.second_order(51.827, 1e3)
    assert zeta == pytest.approx(0.5, abs=1e-3)
    assert hertz == pytest.approx(1101.6, rel=1e-3)
    assert ringing.second_order(40, 1e3)[1] < ringing.second_order(45, 1e3)[1]


@pytest.mark.parametrize("margin", [0, -10, 90])
def test_margins_without_an_underdamped_loop_fail(margin):
    with pytest.raises(RingingError, match="no underdamped"):
        ringing.second_order(margin, 1e3)


def test_a_response_that_does_not_move_fails():
    with pytest.raises(RingingError, match="does not move"):
        ringing.ringing(TIME, np.zeros_like(TIME), START)
    with pytest.raises(RingingError, match="a fit needs 40"):
        ringing.ringing(TIME[:30], response(40e3, 0.3)[:30], START)


@pytest.mark.parametrize("name, message", [("ringing_word.txt", "not two numbers"),
                                           ("ringing_three_columns.txt", "time and one vector"),
                                           ("ringing_none.txt", "no step response")])
def test_garbled_or_missing_step_fails(name, message):
    with pytest.raises(RingingError, match=message):
        ringing.read_step(CASES / name)

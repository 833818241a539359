import math

import pytest

from cauldron_lna.measure import MeasureError, step_overshoot


def second_order(damping, rise=1.0, points=4000, end=40.0, step=1.0):
    """A unit step at t = step through a second-order system of natural frequency 1 rad/s."""
    times, values = [], []
    for k in range(points):
        t = end * k / (points - 1)
        tau = t - step
        if tau < 0:
            value = 0.0
        elif damping < 1:
            wd = math.sqrt(1 - damping**2)
            value = 1 - math.exp(-damping * tau) * (math.cos(wd * tau) + damping / wd * math.sin(wd * tau))
        else:
            value = 1 - math.exp(-tau) * (1 + tau)
        times.append(t)
        values.append(rise * value)
    return times, values


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_overshoot_of_a_second_order_step(damping):
    expected = math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    times, values = second_order(damping)
    assert step_overshoot(times, values, 1.0) == pytest.approx(expected, abs=2e-3)


def test_a_falling_step_counts_the_same():
    times, values = second_order(0.5, rise=-2.0)
    assert step_overshoot(times, values, 1.0) == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=2e-3)


def test_no_overshoot_is_zero():
    times, values = second_order(1.0)
    assert step_overshoot(times, values, 1.0) == pytest.approx(0.0, abs=1e-6)


def test_just_past_a_limit():
    # damping 0.456 gives 20.0 % and 0.45 gives 20.5 %
    limit = 0.20
    assert step_overshoot(*second_order(0.456), 1.0) <= limit
    assert step_overshoot(*second_order(0.45), 1.0) > limit


def test_greatest_of_two_peaks_in_either_order():
    times = [float(k) for k in range(40)]
    first = [0.0] * 5 + [1.3, 1.0, 1.1] + [1.0] * 32
    second = [0.0] * 5 + [1.1, 1.0, 1.3] + [1.0] * 32
    assert step_overshoot(times, first, 4.5) == pytest.approx(0.3)
    assert step_overshoot(times, second, 4.5) == pytest.approx(0.3)


@pytest.mark.parametrize("times, values, step, message", [
    ([0.0, 1.0], [0.0, 1.0], 0.5, "too few"),
    ([float(k) for k in range(20)], [0.0] * 19, 5.0, "times for"),
    ([float(k) for k in range(20)], [0.0] * 5 + [float("nan")] + [1.0] * 14, 2.0, "not finite"),
    ([float(k) for k in range(20)], [0.0] * 20, 5.0, "does not move"),
    ([float(k) for k in range(20)], [0.0] * 5 + [1.0] * 14 + [1.5], 2.0, "not settled"),
    ([float(k) for k in range(20)], [0.0] * 5 + [1.0] * 15, 30.0, "outside the run"),
    ([float(k) for k in range(20)][::-1], [0.0] * 5 + [1.0] * 15, 5.0, "must rise"),
])
def test_a_bad_response_fails(times, values, step, message):
    with pytest.raises(MeasureError, match=message):
        step_overshoot(times, values, step)

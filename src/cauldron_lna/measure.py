import math


class MeasureError(ValueError):
    pass


SETTLED_SHARE = 0.1  # last share of the run that gives the settled value
SETTLED_MOST = 0.02  # most the settled value may move in that share, of the whole change


def step_overshoot(times, values, step_time):
    """A step response's overshoot as a share of its settled change.

    The value just before step_time is the start and the mean over the last tenth of the run the settled
    value. The overshoot is the greatest excursion past the settled value, away from the start, over the
    change; 0 for a response that never passes it. A run that has not settled, or that does not move, fails.
    """
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times for {len(values)} values")
    if len(times) < 10:
        raise MeasureError(f"{len(times)} points are too few for a step response")
    if not all(math.isfinite(value) for value in (*times, *values)):
        raise MeasureError("a time or value that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("times must rise")
    if not times[0] < step_time < times[-1]:
        raise MeasureError(f"step at {step_time:g} s is outside the run, {times[0]:g} to {times[-1]:g} s")

    before = [value for time, value in zip(times, values) if time < step_time]
    after = [(time, value) for time, value in zip(times, values) if time >= step_time]
    if not before:
        raise MeasureError("no point before the step")
    start = before[-1]
    tail_from = times[-1] - SETTLED_SHARE * (times[-1] - step_time)
    tail = [value for time, value in after if time >= tail_from]
    if len(tail) < 2:
        raise MeasureError("too few points in the settled part of the run")
    settled = sum(tail) / len(tail)
    change = settled - start
    if change == 0:
        raise MeasureError("the response does not move")
    if (max(tail) - min(tail)) > SETTLED_MOST * abs(change):
        raise MeasureError(f"the response has not settled: its last tenth moves by "
                           f"{(max(tail) - min(tail)) / abs(change):.1%} of the change")
    sense = 1.0 if change > 0 else -1.0
    beyond = max(sense * (value - settled) for _, value in after)
    return max(0.0, beyond) / abs(change)

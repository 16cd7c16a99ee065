from char.spice import SpiceError

DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLED_SHARE = 0.98


class MeasureError(SpiceError):
    pass


def crossing(times, values, level, rising, after=None):
    """First time after `after` at which values pass level in the given sense, linearly interpolated."""
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        left, before, later = times[index - 1], values[index - 1], values[index]

        # the interval that holds `after` is searched from `after` on
        if after is not None and left < after:
            before += (after - left) / (times[index] - left) * (later - before)
            left = after
        if (before < level <= later) if rising else (before > level >= later):
            share = (level - before) / (later - before)
            return left + share * (times[index] - left)
    raise MeasureError(f"never {'rises' if rising else 'falls'} to {level:.4g}")


def delay_and_slew(times, source, output, vdd, source_rising, output_rising, start):
    """Delay from the source at half swing to the output at half swing, and the output's 20% to 80% time."""
    source_half = crossing(times, source, DELAY_SHARE * vdd, source_rising, start)
    low, high = (SLEW_LOW, SLEW_HIGH) if output_rising else (SLEW_HIGH, SLEW_LOW)
    try:
        first = crossing(times, output, low * vdd, output_rising, start)
        half = crossing(times, output, DELAY_SHARE * vdd, output_rising, start)
        last = crossing(times, output, high * vdd, output_rising, first)
    except MeasureError as error:
        raise MeasureError(f"the output {error}") from None
    return half - source_half, last - first


def settled(values, vdd, rising):
    end = values[-1]
    return end >= SETTLED_SHARE * vdd if rising else end <= (1 - SETTLED_SHARE) * vdd


def integral(times, values, start=None):
    """Trapezoidal integral of values over time from start to the end."""
    total = 0.0
    for index in range(1, len(times)):
        left, right = times[index - 1], times[index]
        if start is not None and right <= start:
            continue
        low_value, high_value = values[index - 1], values[index]
        if start is not None and left < start:
            share = (start - left) / (right - left)
            low_value += share * (high_value - low_value)
            left = start
        total += 0.5 * (low_value + high_value) * (right - left)
    return total


def slowest(results):
    """The result with the greatest delay over side states: (state, delay, slew) tuples."""
    if not results:
        raise MeasureError("no side state to choose from")
    return max(results, key=lambda result: result[1])

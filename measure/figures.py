from typing import NamedTuple

import numpy as np

from .raw import MeasureError

ROOM_C = 27.0


# INPUT CHECKS

def _series(what, values):
    if np.iscomplexobj(values):
        raise MeasureError(f"{what}: complex values, take the magnitude or a part first")
    try:
        array = np.atleast_1d(np.asarray(values, dtype=float))
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: values are not real numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{what}: expected a 1-D series, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{what}: empty input")
    if np.isnan(array).any():
        raise MeasureError(f"{what}: NaN at index {int(np.flatnonzero(np.isnan(array))[0])}")
    if np.isinf(array).any():
        raise MeasureError(f"{what}: infinite value at index {int(np.flatnonzero(np.isinf(array))[0])}")
    return array


def _pair(what, first, second):
    first = _series(what, first)
    second = _series(what, second)
    if first.size != second.size:
        raise MeasureError(f"{what}: lengths differ ({first.size} and {second.size})")
    return first, second


def _scalar(what, name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: {name} is not a number ({value!r})") from None
    if not np.isfinite(number):
        raise MeasureError(f"{what}: {name} is {number}")
    return number


def _time_axis(what, time):
    steps = np.diff(time)
    if (steps < 0).any():
        index = int(np.flatnonzero(steps < 0)[0])
        raise MeasureError(f"{what}: time goes backwards at index {index + 1}")


def _integer_codes(what, codes):
    array = _series(what, codes)
    if (array != np.round(array)).any():
        raise MeasureError(f"{what}: codes must be integers")
    return array.astype(int)


# TEMPERATURE

def box_ppm(temperature, current, reference=None):
    what = "box_ppm"
    temperature, current = _pair(what, temperature, current)
    span = temperature.max() - temperature.min()
    if span <= 0:
        raise MeasureError(f"{what}: temperature does not vary")

    if reference is None:
        if not temperature.min() <= ROOM_C <= temperature.max():
            raise MeasureError(
                f"{what}: {ROOM_C:g} C is outside the data "
                f"({temperature.min():g} to {temperature.max():g} C), give a reference"
            )
        if np.unique(temperature).size != temperature.size:
            raise MeasureError(f"{what}: repeated temperatures, the current at {ROOM_C:g} C is ambiguous")
        order = np.argsort(temperature)
        reference = np.interp(ROOM_C, temperature[order], current[order])

    reference = _scalar(what, "reference", reference)
    if reference == 0:
        raise MeasureError(f"{what}: reference current is zero")

    # Magnitude of the reference, because ngspice reports a sourced current as negative.
    return (current.max() - current.min()) / (abs(reference) * span) * 1e6


# ERRORS AND WORST CASE

def error_pct(values, target):
    what = "error_pct"
    values = _series(what, values)
    target = _scalar(what, "target", target)
    if target == 0:
        raise MeasureError(f"{what}: target is zero")
    errors = np.abs(values - target) / abs(target) * 100
    index = int(np.argmax(errors))
    return float(errors[index]), index


def worst(values, key=abs):
    what = "worst"
    values = _series(what, values)
    scores = _series(what, [key(value) for value in values])
    index = int(np.argmax(scores))
    return index, float(values[index])


# TRANSIENT

def crossing_time(time, signal, level, rising=True, after=0.0):
    what = "crossing_time"
    time, signal = _pair(what, time, signal)
    level = _scalar(what, "level", level)
    after = _scalar(what, "after", after)
    _time_axis(what, time)
    if time.size < 2:
        raise MeasureError(f"{what}: needs at least two samples")
    if after > time[-1]:
        raise MeasureError(f"{what}: 'after' {after:g} is beyond the data (ends at {time[-1]:g})")

    left, right = signal[:-1], signal[1:]
    if rising:
        crossed = (left < level) & (right >= level)
    else:
        crossed = (left > level) & (right <= level)

    for index in np.flatnonzero(crossed):
        fraction = (level - left[index]) / (right[index] - left[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        if instant >= after:
            return float(instant)

    edge = "rising" if rising else "falling"
    raise MeasureError(f"{what}: signal never crosses {level:g} {edge} after {after:g}")


def settle_time(time, signal, start, band=0.01, final=None):
    what = "settle_time"
    time, signal = _pair(what, time, signal)
    start = _scalar(what, "start", start)
    band = _scalar(what, "band", band)
    _time_axis(what, time)
    if time.size < 2:
        raise MeasureError(f"{what}: needs at least two samples")
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"{what}: start {start:g} is outside the data ({time[0]:g} to {time[-1]:g})")
    if band <= 0:
        raise MeasureError(f"{what}: band must be positive ({band:g})")
    final = signal[-1] if final is None else _scalar(what, "final", final)
    if final <= 0:
        raise MeasureError(f"{what}: final value must be positive ({final:g})")

    # Window from start, with the signal interpolated at start itself
    later = time > start
    window_time = np.concatenate(([start], time[later]))
    window_signal = np.concatenate(([np.interp(start, time, signal)], signal[later]))

    upper, lower = final * (1 + band), final * (1 - band)
    outside = np.flatnonzero((window_signal > upper) | (window_signal < lower))
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == window_signal.size - 1:
        raise MeasureError(f"{what}: signal is still outside {final:g} +- {band:.3g} at the end")
    if last == window_signal.size - 2:
        raise MeasureError(f"{what}: signal enters {final:g} +- {band:.3g} only at the last sample")
    bound = upper if window_signal[last] > upper else lower
    fraction = (bound - window_signal[last]) / (window_signal[last + 1] - window_signal[last])
    instant = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(instant - start)


# TRIM

class TrimFigures(NamedTuple):
    span_pct: float
    step_max_pct: float
    step_code: int  # lower code of the largest step


def _code_table(what, codes, currents):
    codes = _integer_codes(what, codes)
    currents = _series(what, currents)
    if codes.size != currents.size:
        raise MeasureError(f"{what}: lengths differ ({codes.size} codes, {currents.size} currents)")
    unique, counts = np.unique(codes, return_counts=True)
    if (counts > 1).any():
        raise MeasureError(f"{what}: code {int(unique[counts > 1][0])} appears more than once")
    order = np.argsort(codes, kind="stable")
    return codes[order], currents[order]


def trim_figures(codes, currents):
    what = "trim_figures"
    codes, currents = _code_table(what, codes, currents)
    if codes.size < 2:
        raise MeasureError(f"{what}: needs at least two codes")
    expected = np.arange(codes.size)
    if not np.array_equal(codes, expected):
        missing = sorted(set(range(int(codes.max()) + 1)) - set(codes.tolist()))
        detail = f"code {missing[0]} is missing" if missing else f"codes must start at 0, found {int(codes[0])}"
        raise MeasureError(f"{what}: codes must run 0 to N-1, {detail}")
    return _figures(what, codes, currents, np.arange(codes.size - 1))


def carry_codes(bits):
    """Code 0, the last code, and both sides of every carry c to c + 1 with c = 2^k - 1."""
    return sorted({0, 2 ** bits - 1} | {2 ** k - 1 for k in range(bits)} | {2 ** k for k in range(bits)})


def carry_figures(codes, currents):
    """Span and largest step of a binary code from its carries alone. A step from c to c + 1 turns on
    bit k and turns off every bit below it, so its size depends only on k, the number of ones that c
    ends with, and the carries c = 2^k - 1 hold every kind of step."""
    what = "carry_figures"
    codes, currents = _code_table(what, codes, currents)
    if codes.size < 2:
        raise MeasureError(f"{what}: needs at least two codes")
    bits = int(codes.max() + 1).bit_length() - 1
    if 2 ** bits != codes.max() + 1:
        raise MeasureError(f"{what}: the last code, {int(codes.max())}, is not 2^N - 1")
    expected = carry_codes(bits)
    if codes.tolist() != expected:
        missing = sorted(set(expected) - set(codes.tolist()))
        extra = sorted(set(codes.tolist()) - set(expected))
        detail = f"code {missing[0]} is missing" if missing else f"code {extra[0]} is not a carry's"
        raise MeasureError(f"{what}: codes must be the carries of a binary code, {detail}")
    lower = np.array([codes.tolist().index(2 ** k - 1) for k in range(bits)])
    return _figures(what, codes, currents, lower)


def _figures(what, codes, currents, lower):
    """Figures of the steps from each position in `lower` to the next."""
    high, low = currents.max(), currents.min()
    centre = (high + low) / 2
    if centre == 0:
        raise MeasureError(f"{what}: the trim range is centred on zero")
    steps = np.abs(currents[lower + 1] - currents[lower])
    largest = int(np.argmax(steps))
    return TrimFigures(
        span_pct=float((high - low) / 2 / abs(centre) * 100),
        step_max_pct=float(steps[largest] / abs(centre) * 100),
        step_code=int(codes[lower[largest]]),
    )


def best_code(codes, currents, target):
    what = "best_code"
    codes, currents = _code_table(what, codes, currents)
    target = _scalar(what, "target", target)
    return int(codes[int(np.argmin(np.abs(currents - target)))])


def code_distance(found, best):
    what = "code_distance"
    for name, code in (("found", found), ("best", best)):
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
            raise MeasureError(f"{what}: {name} code is not an integer ({code!r})")
        if code < 0:
            raise MeasureError(f"{what}: {name} code is negative ({code})")
    return abs(int(found) - int(best))

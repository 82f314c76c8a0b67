"""Comparator decisions of a transistor run against the top-plate difference just before each one."""

import math

import numpy

# the difference is read this long before comp_clk rises, and the outputs this long before it falls
BEFORE_EDGE = 0.2e-9
BEFORE_CAPTURE = 0.5e-9
COLUMNS = ("top_p", "top_n", "comp_clk", "comp_p", "comp_n", "valid")


class DecisionError(RuntimeError):
    pass


def read_waveforms(path):
    """The columns that ngspice's wrdata writes for the vectors of COLUMNS, a time column before each."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DecisionError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * len(COLUMNS) or table.shape[0] < 2:
        raise DecisionError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                            f"not {2 * len(COLUMNS)} columns of a run")
    if not numpy.all(numpy.isfinite(table)):
        raise DecisionError(f"{path} holds a value that is not a number")
    time = table[:, 0]
    if numpy.any(table[:, 0::2] != time[:, None]):
        raise DecisionError(f"{path} has vectors on different time points")
    if numpy.any(numpy.diff(time) <= 0):
        raise DecisionError(f"{path} has time points out of order")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def crossings(time, signal, level, rising):
    """Times where the signal crosses the level in one direction, by linear interpolation."""
    above = signal > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def went_against(difference, high_p):
    """True where the comparator judged the plate that was lower to be higher."""
    return difference != 0 and (difference > 0) != bool(high_p)


def against(time, waves, vdd):
    """Each decision after the first valid pulse, as (time, plate difference, 1 if P was judged
    higher), and the largest difference that a decision went against (0 if none did)."""
    half = vdd / 2
    valid = crossings(time, waves["valid"], half, True)
    if len(valid) < 2:
        raise DecisionError(f"valid rose {len(valid)} times, fewer than a warm-up and one frame")
    rises = crossings(time, waves["comp_clk"], half, True)
    falls = crossings(time, waves["comp_clk"], half, False)
    rises = rises[rises > valid[0]]
    if len(rises) == 0:
        raise DecisionError("comp_clk never rose after the warm-up frame")

    decisions = []
    worst = 0.0
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            continue
        capture = later[0] - BEFORE_CAPTURE
        if rise - BEFORE_EDGE < time[0] or capture <= rise:
            raise DecisionError(f"the evaluation at {rise:.4e} s is too short to read")
        difference = (numpy.interp(rise - BEFORE_EDGE, time, waves["top_p"])
                      - numpy.interp(rise - BEFORE_EDGE, time, waves["top_n"]))
        high_p = numpy.interp(capture, time, waves["comp_p"])
        high_n = numpy.interp(capture, time, waves["comp_n"])
        if (high_p > half) == (high_n > half):
            raise DecisionError(f"the comparator's outputs agree at {capture:.4e} s")
        judged_p = 1 if high_p > half else 0
        decisions.append((float(rise), float(difference), judged_p))
        if went_against(difference, judged_p):
            worst = max(worst, abs(float(difference)))
    if not decisions:
        raise DecisionError("no evaluation ended inside the run")
    if not math.isfinite(worst):
        raise DecisionError("the largest difference is not a number")
    return decisions, worst

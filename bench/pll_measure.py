"""Edge and phase measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as arrays, keyed 'time' and each name in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")

    # wrdata writes a time and a value column for every vector
    rows = []
    width = 2 * len(names)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def edge_errors(reference, feedback, start=0.0):
    """Feedback edge minus reference edge, in seconds, whole cycles counted.

    The first reference edge at or after start is paired with the feedback edge nearest to it, and every
    later pair follows by count, so a slipped cycle shows as a whole period of error.
    """
    reference = np.asarray(reference, float)
    feedback = np.asarray(feedback, float)
    reference = reference[reference >= start]
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no reference or no feedback edges to pair")
    first = int(np.argmin(np.abs(feedback - reference[0])))
    count = min(reference.size, feedback.size - first)
    if count < 1:
        raise MeasureError("no feedback edge pairs with a reference edge")
    return feedback[first:first + count] - reference[:count]


def worst_of_last(errors, count):
    """Largest magnitude among the last count errors, with its sign."""
    errors = np.asarray(errors, float)
    if errors.size < count:
        raise MeasureError(f"only {errors.size} edge pairs, {count} needed")
    tail = errors[-count:]
    return float(tail[np.argmax(np.abs(tail))])



def drift(errors, count):
    """Change of the error across its last count cycles, from a straight-line fit, so that ripple does not count."""
    errors = np.asarray(errors, float)
    if errors.size < count or count < 2:
        raise MeasureError(f"only {errors.size} edge pairs, {count} needed for the drift")
    slope, _ = np.polyfit(np.arange(count), errors[-count:], 1)
    return float(slope * (count - 1))


def period_means(time, value, hertz, start=0.0):
    """Mean of value over each whole period from start, at each period's middle, by the trapezoid rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the samples are not finite or their times do not rise")
    if not hertz > 0 or not math.isfinite(hertz):
        raise MeasureError(f"no period to average over at {hertz!r} Hz")
    period = 1 / hertz
    count = int((time[-1] - max(start, time[0])) / period)
    if count < 1:
        raise MeasureError("not one whole period to average over")

    # integrate once more, so that each period's mean is a difference of two interpolated values
    area = np.concatenate([[0.0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))])
    edges = max(start, time[0]) + period * np.arange(count + 1)
    sums = np.interp(edges, time, area)
    return edges[:-1] + period / 2, np.diff(sums) / period


def settled_end(time, value, constants):
    """End value of value against time, fitted as a constant plus one exponential tail.

    The time constant is scanned over constants, with the end value and the tail's size a linear fit at each.
    """
    best = None
    for constant in constants:
        basis = np.vstack([np.ones_like(time), np.exp(-time / constant)]).T
        coefficients = np.linalg.lstsq(basis, value, rcond=None)[0]
        error = float(np.sum((basis @ coefficients - value) ** 2))
        if best is None or error < best[0]:
            best = (error, coefficients)
    return float(best[1][0])


def settled_capacitance(time, drawn, span, hertz, fit_from, tail_limit=0.1):
    """Capacitance from the charge that drawn carries after a step of span volts, settled to its end value.

    The charge is averaged over whole periods of the swing at hertz, so the large current at the swing's
    harmonics cancels, and an exponential fitted after fit_from gives its end value. A charge still moving
    by more than tail_limit of itself at the end is refused as unsettled.
    """
    time, drawn = np.asarray(time, float), np.asarray(drawn, float)
    if time.ndim != 1 or time.shape != drawn.shape or time.size < 2:
        raise MeasureError("the charge step needs one current sample at each time")
    if not np.all(np.isfinite(drawn)):
        raise MeasureError("a current sample is not finite")
    if span == 0 or not math.isfinite(span):
        raise MeasureError(f"no voltage step to take the capacitance from: {span!r} V")
    charge = np.concatenate([[0.0], np.cumsum((drawn[1:] + drawn[:-1]) / 2 * np.diff(time))])
    middles, means = period_means(time, charge, hertz)
    later = middles >= fit_from
    if later.sum() < 8:
        raise MeasureError(f"only {later.sum()} whole periods after {fit_from:.3e} s, eight needed")
    middles, means = middles[later] - fit_from, means[later]

    settled = settled_end(middles, means, np.geomspace(0.3e-9, 30e-9, 160))
    if not math.isfinite(settled) or abs(settled - means[-1]) > tail_limit * abs(means[-1]):
        raise MeasureError(f"the charge is not settling: its end value {settled:.3e} C lies far from "
                           f"its last mean {means[-1]:.3e} C")
    return settled / span


def frequency(time, value, level=0.0, start=0.0):
    """Mean frequency over the whole periods after start, from rising crossings."""
    rises = crossings(time, value, level, True)
    rises = rises[rises >= start]
    if rises.size < 3:
        raise MeasureError("fewer than three rising crossings")
    return (rises.size - 1) / (rises[-1] - rises[0])


def solve_linear(points, target):
    """x where a straight line through the (x, y) points reaches target, by least squares."""
    x = np.array([point[0] for point in points], float)
    y = np.array([point[1] for point in points], float)
    if x.size < 2 or np.ptp(x) == 0:
        raise MeasureError("two or more distinct points are needed")
    slope, offset = np.polyfit(x, y, 1)
    if slope == 0 or not math.isfinite(slope):
        raise MeasureError("the points have no slope")
    return (target - offset) / slope, slope


def mean_power(time, current, volts, start=0.0):
    """Mean of volts times the current drawn from a supply, from start to the end, by the trapezoid rule.

    ngspice gives a supply's branch current as flowing into its positive node, so the drawn current is its
    negative.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = time >= start
    if inside.sum() < 2 or time[inside][-1] <= time[inside][0]:
        raise MeasureError("no time span to average the supply power over")
    span = time[inside][-1] - time[inside][0]
    drawn = -current[inside]
    return volts * float(np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(time[inside])) / span)


def cycles_between(time, value, edges, level=0.0):
    """Rising crossings of value between each pair of successive edges."""
    rises = crossings(time, value, level, True)
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError("two or more edges are needed to count between")
    return np.array([np.count_nonzero((rises >= start) & (rises < end)) for start, end in zip(edges[:-1], edges[1:])])


def lock_errors(columns, threshold, start=0.0):
    """Reference edges and feedback-minus-reference errors of a run's ref and fb waveforms."""
    reference = crossings(columns["time"], columns["ref"], threshold)
    feedback = crossings(columns["time"], columns["fb"], threshold)
    return reference[reference >= start], edge_errors(reference, feedback, start)


def main():
    """Print the lock figures of a wrdata file holding ref, fb and vtune."""
    import sys

    if len(sys.argv) != 3:
        sys.exit("usage: pll_measure.py WAVEFORMS VDD")
    try:
        columns = read_wrdata(sys.argv[1], ["ref", "fb", "vtune"])
        _, errors = lock_errors(columns, float(sys.argv[2]) / 2)
        print(f"first_error_ps = {errors[0] * 1e12:.2f}")
        print(f"phase_error_ps = {abs(worst_of_last(errors, 32)) * 1e12:.2f}")
    except MeasureError as error:
        sys.exit(f"pll_measure.py: {error}")


if __name__ == "__main__":
    main()

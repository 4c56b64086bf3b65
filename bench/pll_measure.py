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


def ramp_capacitance(time, current, slope, start, stop):
    """Capacitance that draws the mean current while its voltage ramps at slope, in V/s."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or slope == 0:
        raise MeasureError("no ramp to take the capacitance from")
    span = time[inside][-1] - time[inside][0]
    charge = float(np.sum((current[inside][1:] + current[inside][:-1]) / 2 * np.diff(time[inside])))
    return charge / span / slope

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

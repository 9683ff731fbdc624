"""Dynamic figures: settling time of a step, output delay, and net glitch area."""
import numpy as np

from measure import MeasureError
from measure.wave import window


def settle_time(t, y, edge, final, tolerance, stop):
    """Time from `edge` after which y stays within `tolerance` of `final`, judged up to `stop`.

    It fails when y is still outside the band at `stop` or within the last tenth of the window:
    the record is then too short to tell."""
    if not stop > edge:
        raise MeasureError("the settling window is empty")
    grid, values = window(t, y, edge, stop)
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= grid.size:
        raise MeasureError(f"not settled within {(stop - edge) * 1e9:.3f} ns of the edge")
    # interpolate the exit from the band between the last outside point and the next one
    a, b = values[last] - final, values[last + 1] - final
    bound = tolerance if a > 0 else -tolerance
    frac = (a - bound) / (a - b) if a != b else 0.0
    leave = grid[last] + frac * (grid[last + 1] - grid[last])
    if leave - edge > 0.9 * (stop - edge):
        late = grid >= edge + 0.5 * (stop - edge)
        worst = float(np.abs(values[late] - final).max())
        raise MeasureError(f"settled only {(stop - leave) * 1e9:.3f} ns before the end of the window: too short to tell; "
                           f"in the window's second half the output still strays {worst / tolerance:.2f} x the band")
    return float(leave - edge)


def output_delay(t, y, edge, before, after, stop):
    """Time from `edge` to the first crossing of the midpoint between the levels `before` and
    `after` (a transition without a carry, whose output moves in one direction)."""
    if abs(after - before) <= 0:
        raise MeasureError("the two levels are equal: no step to time")
    grid, values = window(t, y, edge, stop)
    mid = 0.5 * (before + after)
    rel = (values - mid) * np.sign(after - before)
    hits = np.nonzero((rel[:-1] < 0) & (rel[1:] >= 0))[0]
    if hits.size == 0:
        raise MeasureError("the output never crossed the midpoint of the step")
    i = hits[0]
    crossing = grid[i] - rel[i] * (grid[i + 1] - grid[i]) / (rel[i + 1] - rel[i])
    return float(crossing - edge)


def glitch_area(t, y, edge, delay, before, after, stop):
    """Net area of y minus the ideal step from `before` to `after` placed at edge + delay,
    integrated from `edge` to `stop` (units of y times seconds)."""
    if not 0 <= delay < stop - edge:
        raise MeasureError(f"the output delay {delay * 1e9:.3f} ns lies outside the window")
    grid, values = window(t, y, edge, stop)
    step = edge + delay
    # split the interval that contains the ideal step so the ideal is exact on each piece
    if step not in grid:
        k = np.searchsorted(grid, step)
        grid = np.insert(grid, k, step)
        values = np.insert(values, k, np.interp(step, t, y))
    # each interval lies wholly before or after the step, so the ideal is constant on it
    ideal = np.where(grid[1:] <= step, before, after)
    area = 0.5 * (values[:-1] - ideal + values[1:] - ideal) * np.diff(grid)
    return float(area.sum())

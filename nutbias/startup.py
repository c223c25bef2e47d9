"""Start-up time of a current reference from a transient of its output current.

The rule is the one of the start-up rows of the specification, with the change
of the design review (case 13): within each window of 4 ms after an event (the
start of the supply ramp, or the release of the held zero state), the time is
the last upward crossing of 90 % of the larger of the final current and 5 nA,
counted from the event. The final current is the current at the end of the
window. When the current ends the window below that level, the time is the
whole window, 4000 us, so that a cell that rests at zero fails its row instead
of voiding the run.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

WINDOW = 4e-3          # s, from the event to the final current
FLOOR = 5.0            # nA, least final current that the level is taken from
FRACTION = 0.9


class StartupError(ValueError):
    """A waveform that can't be measured."""


@dataclass(frozen=True)
class Startup:
    t90_us: float      # from the event to the last upward crossing of the level
    final_na: float    # output current at the end of the window
    level_na: float    # the level that was crossed


def measure(times, currents, event, window=WINDOW):
    """t90 of the window that starts at event (s); currents in nA.

    The waveform must cover the whole window. A time that does not increase,
    a value that is not finite or a window that the data does not reach is an
    error, never a figure.
    """
    if len(times) != len(currents):
        raise StartupError(f"{len(times)} times but {len(currents)} currents")
    if len(times) < 2:
        raise StartupError("fewer than two points")
    for value in (*times, *currents):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StartupError(f"value {value!r} is not a finite number")
    for a, b in zip(times, times[1:]):
        if b <= a:
            raise StartupError(f"time does not increase at {b!r} s")
    end = event + window
    if times[0] > event or times[-1] < end * (1 - 1e-9):
        raise StartupError(f"the data covers {times[0]:g} to {times[-1]:g} s, "
                           f"not the window {event:g} to {end:g} s")

    # The points inside the window, with the ends interpolated
    inside = [(event, _at(times, currents, event))]
    inside += [(t, i) for t, i in zip(times, currents) if event < t < end]
    inside.append((end, _at(times, currents, end)))

    final = inside[-1][1]
    level = FRACTION * max(final, FLOOR)
    if final < level:
        return Startup(window * 1e6, final, level)
    crossing = None
    for (t0, i0), (t1, i1) in zip(inside, inside[1:]):
        if i0 < level <= i1:
            crossing = t0 + (level - i0) * (t1 - t0) / (i1 - i0)
    if crossing is None:
        # Never below the level inside the window: it was reached at the event
        crossing = event
    return Startup((crossing - event) * 1e6, final, level)


def _at(times, values, t):
    """Linear interpolation of values at time t, inside the data."""
    for k in range(1, len(times)):
        if times[k] >= t:
            t0, t1 = times[k - 1], times[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)
    return values[-1]

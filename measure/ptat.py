"""Steps shared by the ptat benches: settling of a DC level, and the log of the operating points."""

import re
from pathlib import Path

import numpy as np

from .edges import crossings

# ngspice's words when an operating point did not converge, or fell back to a transient one
FAILED_OP = re.compile(r"transient op|no convergence|iteration limit|simulation\(s\) aborted|timestep too small",
                       re.IGNORECASE)


class NotSettled(ValueError):
    """The level is still moving at the end of its span."""


def span_mean(time, value, start, stop):
    """Mean of the samples between start and stop."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two samples between {start:.4g} s and {stop:.4g} s")
    return float(np.mean(value[keep]))


def level_settle(time, value, start, stop, band, final_span):
    """Time from start until value stays within band of its final level, and that level.

    The final level is the mean over the last final_span before stop. The value must move by
    less than a quarter of the band across that span, or it has not settled by stop.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (time[0] <= start < stop - final_span and stop <= time[-1]):
        raise ValueError(f"no span from {start:.4g} s to {stop:.4g} s in a run of {time[0]:.4g} to {time[-1]:.4g} s")
    final = span_mean(time, value, stop - final_span, stop)
    span = (time >= stop - final_span) & (time <= stop)
    if np.ptp(value[span]) > band / 4:
        raise NotSettled(f"still moving by {np.ptp(value[span]):.3g} in the last {final_span:.3g} s before {stop:.4g} s")

    inside = (time >= start) & (time <= stop)
    outside = np.nonzero(inside & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= time.size:
        raise ValueError("outside the band at the last sample")

    # interpolate where the last excursion re-enters the band
    edge = final + band * np.sign(value[last] - final)
    fraction = (value[last] - edge) / (value[last] - value[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start, final


def wakes(time, enable, level):
    """(rise, end) of each span with EN high: two rises and one fall between them, the run ending high."""
    rises = crossings(time, enable, level, rising=True)
    falls = crossings(time, enable, level, rising=False)
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise ValueError(f"EN rose {rises.size} and fell {falls.size} times, expected rise, fall, rise")
    return [(rises[0], falls[0]), (rises[1], time[-1])]


def check_log(path):
    """Fail when the ngspice log is missing or reports an operating point that did not converge."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no ngspice log")
    text = path.read_text(errors="replace")
    found = FAILED_OP.search(text)
    if found:
        raise ValueError(f"{path}: failed operating point: {found.group(0)!r}")

"""VG's wake from ptat through the mux: vptat_settle_ns, ptat_current_ua, vptat_v, ptat_powerdown_na."""

import sys

from ..ptat import NotSettled, check_log, level_settle, span_mean, wakes
from .common import load, main, report, run_folder

BAND = 1e-3
FINAL_SPAN = 200e-9
# the samples on EN's falling edge are not part of the wake
EDGE_GUARD = 20e-9
CURRENT_SPAN = 500e-9
POWERDOWN_SPAN = (20e-9, 90e-9)
# VG's final level in a live channel; outside it, ptat is dead or railed
LIVE_LEVELS = (0.5, 1.5)


def wake_settles(time, vg, spans):
    """Settling time of VG in each (rise, end) span.

    A wake in which VG is still moving at its end, ends outside LIVE_LEVELS, or ends more than the band
    away from the other wake's level has not settled, and is given its own length. That is a lower
    bound, and above the row's limit only while the deck's wakes are longer than the limit.
    """
    settles, finals = [], []
    for number, (rise, end) in enumerate(spans, start=1):
        try:
            settle, final = level_settle(time, vg, rise, end - EDGE_GUARD, BAND, FINAL_SPAN)
        except NotSettled as error:
            print(f"wake {number} not settled: {error}", file=sys.stderr)
            settle, final = end - rise, None
        if final is not None and not LIVE_LEVELS[0] <= final <= LIVE_LEVELS[1]:
            print(f"wake {number} ends at {final:.4g} V", file=sys.stderr)
            settle = end - rise
        settles.append(settle)
        finals.append(final)
    if None not in finals and abs(finals[0] - finals[1]) > BAND:
        print(f"the wakes end at {finals[0]:.5g} V and {finals[1]:.5g} V", file=sys.stderr)
        settles = [end - rise for rise, end in spans]
    return settles


def measure():
    check_log(run_folder() / "run.log")
    time, vg, vptat, enable, current = load("ptat_startup.txt", "time", "v(vg)", "v(vptat)", "v(en)",
                                            "i(vptat_supply)")
    high = enable.max()
    if high < 1.0:
        raise ValueError(f"EN never rose above {high:.3g} V")

    spans = wakes(time, enable, 0.5 * high)
    settles = wake_settles(time, vg, spans)

    first_end = spans[0][1] - EDGE_GUARD
    level = span_mean(time, vptat, first_end - FINAL_SPAN, first_end)
    active = -span_mean(time, current, first_end - CURRENT_SPAN, first_end)
    idle = -span_mean(time, current, *POWERDOWN_SPAN)
    report(vptat_settle_ns=max(settles) * 1e9,
           ptat_current_ua=active * 1e6,
           vptat_v=level,
           ptat_powerdown_na=abs(idle) * 1e9)


if __name__ == "__main__":
    main(measure)

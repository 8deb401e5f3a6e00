"""The drawn core alone, woken with a fixed tail current: settle_ns, f_mhz, wake_overshoot_mv."""

from .common import main, report
from .startup import wake


def measure():
    settle, final, overshoot = wake("core.txt", "")
    report(settle_ns=settle * 1e9,
           f_mhz=1e-6 / final,
           wake_overshoot_mv=overshoot * 1e3)


if __name__ == "__main__":
    main(measure)

"""ptat's operating points: vptat_v at -20, 27 and 85 C, temperature_error_k and ptat_supply_mv."""

from ..ptat import check_log
from .common import main, report, run_folder

TEMPERATURES = (-20, 27, 85)
SUPPLIES = (1.62, 1.98)
ROOM = 27

# VPTAT's nominal slope: VPTAT(85 C) - VPTAT(-20 C) over 105 K in this bench's own run at tt on the
# schematic, with no mismatch (1.12212 V and 0.812939 V), signoff sim ptat_mismatch --corner tt --schematic
SLOPE_V_PER_K = 2.94458e-3


def read_levels(path):
    """{('vptat', temperature) or ('supply', volts): VPTAT} from the bench's file."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    levels = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        try:
            kind, point, level = fields[0], float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: not 'kind point level': {line!r}") from None
        if len(fields) != 3 or kind not in ("vptat", "supply"):
            raise ValueError(f"{path}:{number}: not 'kind point level': {line!r}")
        levels[(kind, point)] = level
    wanted = [("vptat", float(t)) for t in TEMPERATURES] + [("supply", v) for v in SUPPLIES]
    missing = [key for key in wanted if key not in levels]
    if missing:
        raise ValueError(f"{path}: no level for {', '.join(f'{kind} {point:g}' for kind, point in missing)}")
    return levels


def temperature_error(levels, slope=SLOPE_V_PER_K):
    """Worst error in kelvin of the temperature read from VPTAT's change since 27 C with the nominal slope."""
    room = levels[("vptat", float(ROOM))]
    errors = [abs((levels[("vptat", float(t))] - room) / slope - (t - ROOM)) for t in TEMPERATURES if t != ROOM]
    return max(errors)


def supply_shift(levels):
    return abs(levels[("supply", SUPPLIES[1])] - levels[("supply", SUPPLIES[0])])


def measure():
    folder = run_folder()
    check_log(folder / "run.log")
    levels = read_levels(folder / "ptat_mismatch.txt")
    for temperature in TEMPERATURES:
        report(vptat_v=levels[("vptat", float(temperature))])
    report(temperature_error_k=temperature_error(levels),
           ptat_supply_mv=supply_shift(levels) * 1e3)


if __name__ == "__main__":
    main(measure)

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_printed_figures_last_one_counts(tmp_path):
    (tmp_path / "run.log").write_text(
        "Circuit: * core\n"
        "f_mhz = 2.1553117658e+01\n"
        "s1max               =  1.659572e+00 at=  1.132250e-07\n"
        "trip_offset_mv = -2.25\n"
        "vhigh_v = 1.62\n"
        "vhigh_v = 1.61999\n"
        "note = not a number\n")
    (tmp_path / "post.log").write_text("settle_ns = 210.08\n")
    figures = crossings.printed(tmp_path)
    assert figures == {"f_mhz": "2.1553117658e+01", "s1max": "1.659572e+00", "trip_offset_mv": "-2.25",
                       "vhigh_v": "1.61999", "settle_ns": "210.08"}


def test_no_log_gives_no_figures(tmp_path):
    assert crossings.printed(tmp_path / "missing") == {}


def test_every_crossing_is_listed_once():
    assert crossings.CORNERS[0] == "ss_cold"
    assert len(set(crossings.CORNERS)) == len(crossings.CORNERS) == 9

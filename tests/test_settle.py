# ----------------------------------------------------------------------------
# test_settle.py  Tests of the settle bench's sequence
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("settle", ROOT / "benches/settle.py")
settle = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settle)

DRIVERS = """VSEL DSEL 0 0
VSAA DSAA 0 0
VSBB DSBB 0 0
VSAB DSAB 0 0
VSBA DSBA 0 0
"""


def points(lines, source):
    found = re.search(rf"^alter @{source}\[pwl\] = \[ (.*) \]$", lines, re.MULTILINE)
    values = [float(value) for value in found.group(1).split()]
    return list(zip(values[0::2], values[1::2]))


def test_phase_selects_from_str_low_and_releases_after_the_settle():
    stop, lines = settle.phase_lines("t600", 1.8, 600)
    assert points(lines, "vsel")[0] == (0, 1.8)          # no unit selected
    assert points(lines, "vsaa")[0] == (0, 0)            # STR low
    assert points(lines, "vsel")[-1] == pytest.approx((51e-9, 0))
    assert points(lines, "vsaa")[-1] == pytest.approx((51e-9, 1.8))
    assert all(value == 0 for _, value in points(lines, "vsab") + points(lines, "vsba"))
    assert points(lines, "vrun")[1] == pytest.approx((650e-9, 0))
    assert points(lines, "vrun")[-1] == pytest.approx((651e-9, 1.8))
    assert stop == 650 + settle.START_NS + settle.WINDOW_NS + settle.TAIL_NS


def test_settled_phase_starts_selected_on_the_same_clock_phase():
    stop, lines = settle.phase_lines("settled", 1.8, None)
    assert all(value == 0 for _, value in points(lines, "vsel"))
    assert all(value == 1.8 for _, value in points(lines, "vsaa") + points(lines, "vsbb"))
    release = points(lines, "vrun")[1][0]
    assert (release * 1e9) % settle.PERIOD_NS == pytest.approx(0)


def test_sequenced_needs_every_driver():
    text = settle.sequenced(DRIVERS)
    assert text.count(" pwl(0 0 1 0)") == 5
    with pytest.raises(ValueError):
        settle.sequenced(DRIVERS.replace("VSBA DSBA 0 0\n", ""))

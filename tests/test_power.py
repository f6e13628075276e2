# ----------------------------------------------------------------------------
# test_power.py  Tests of the supply split
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from noriq import power

CASE = (Path(__file__).parent / "cases" / "split_supply.cir").read_text()
GROUPS = [("output", r"out"), ("stage", r"stg\d")]


def cell_cards(text):
    start = text.index(".subckt cell")
    return text[start:text.index(".ends", start)].splitlines()


def test_devices_get_their_group_supply():
    text, used = power.split_devices(CASE, "cell", "VDD", GROUPS)
    cards = cell_cards(text)
    assert used == {"output": "VPOUTPUT", "stage": "VPSTAGE"}
    assert "XP1 OUT A VDD_OUTPUT VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15" in cards
    assert "XP2 VDD_STAGE A STG0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1" in cards
    assert "VPOUTPUT VDD VDD_OUTPUT 0" in cards
    assert "VPSTAGE VDD VDD_STAGE 0" in cards


def test_dummy_capacitor_and_nmos_stay():
    text, _ = power.split_devices(CASE, "cell", "VDD", GROUPS)
    cards = cell_cards(text)
    assert "XD VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15" in cards
    assert "XC OUT VDD sky130_fd_pr__cap_mim_m3_1 W=2 L=2" in cards
    assert "XN1 OUT A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15" in cards


def test_other_subcircuit_untouched():
    text, _ = power.split_devices(CASE, "cell", "VDD", GROUPS)
    assert text[text.index(".subckt parent"):] == CASE[CASE.index(".subckt parent"):]


def test_ungrouped_device_fails():
    with pytest.raises(ValueError, match="XP2 in cell joins VDD to STG0"):
        power.split_devices(CASE, "cell", "VDD", [("output", r"out")])


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit ring"):
        power.split_devices(CASE, "ring", "VDD", GROUPS)


def test_instances_get_their_own_supply():
    text, used = power.split_instances(CASE, "parent", "VDD", ["XW", "XU"])
    assert used == {"XU": "VPXU", "XW": "VPXW"}
    assert "XU A OUT VDD_XU VSS cell" in text
    assert "XW A MID VDD_XW VSS cell" in text
    assert "VPXW VDD VDD_XW 0" in text


def test_missing_instance_fails():
    with pytest.raises(ValueError, match="no instance XS"):
        power.split_instances(CASE, "parent", "VDD", ["XU", "XS"])

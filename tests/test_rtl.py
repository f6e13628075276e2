# ----------------------------------------------------------------------------
# test_rtl.py  Tests of the RTL parameter reader
# ----------------------------------------------------------------------------

import pytest

from noriq import rtl

CASE = "tests/cases/params.sv"


def test_parameters_are_read():
    assert rtl.localparam("Settle", CASE) == 12
    assert rtl.localparam("Wide", CASE) == 300


def test_missing_parameter_fails():
    with pytest.raises(ValueError, match="Narrow not found"):
        rtl.localparam("Narrow", CASE)

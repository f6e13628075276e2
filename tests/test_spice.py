# ----------------------------------------------------------------------------
# test_spice.py  Tests of the batch ngspice runner
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from noriq import spice

CASES = Path(__file__).parent / "cases"


def test_run_returns_table_and_cpu(tmp_path):
    deck = (CASES / "pulse_divider.cir").read_text()
    table, log, cpu = spice.run(tmp_path, "divider.sp", deck, 20)
    assert table["out"] == pytest.approx(table["in"] / 2, abs=1e-6)
    assert (tmp_path / "divider.log").read_text() == log
    assert 0 <= cpu < 60


def test_run_rejects_short_run(tmp_path):
    deck = (CASES / "pulse_divider.cir").read_text()
    with pytest.raises(spice.RunError, match="stopped at 20.0 ns of 25 ns"):
        spice.run(tmp_path, "divider.sp", deck, 25)


def test_run_rejects_failed_deck(tmp_path):
    deck = (CASES / "bad_model.cir").read_text()
    with pytest.raises(spice.RunError, match="ngspice failed"):
        spice.run(tmp_path, "bad.sp", deck, 20)


def test_run_ignores_stale_table(tmp_path):
    (tmp_path / "table.txt").write_text("time v(in)\n0 0\n1e-8 1\n2e-8 1\n")
    deck = (CASES / "bad_model.cir").read_text()
    with pytest.raises(spice.RunError):
        spice.run(tmp_path, "bad.sp", deck, 20)
    assert not (tmp_path / "table.txt").exists()

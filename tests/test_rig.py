# ----------------------------------------------------------------------------
# test_rig.py  Tests of the pair rig's monitor loads
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from noriq import rig

ROOT = Path(__file__).resolve().parent.parent
MONITOR = ROOT / "spice/noriq_monitor.spice"


def devices(text):
    return [line for line in text.replace("\n+", " ").splitlines() if line[:1].upper() == "X"]


def test_monitor_load_keeps_the_inverters_and_lumps_the_gates():
    text = rig.monitor_load(MONITOR)
    kept = devices(text)
    assert len(kept) == 10 + 4
    assert text.splitlines()[0] == ".subckt noriq_monitor_load IN DUMMY M0 M1 M2 M3 VDD VSS"
    # the inverters on the ring nodes are the cell's own lines
    cell = devices(MONITOR.read_text())
    on_ring = [line for line in cell if line.split()[2].upper() in ("IN", "DUMMY")]
    assert len(on_ring) == 4 and all(line in kept for line in on_ring)
    assert sum(" m=8 " in line for line in kept) == 4


def test_sampler_with_loads_swaps_both_monitors():
    text = rig.sampler_with_loads(ROOT, MONITOR)
    instances = [line for line in devices(text) if line.split()[-1] == "noriq_monitor_load"]
    assert [line.split()[0] for line in instances] == ["XMA", "XMB"]
    assert ".subckt noriq_sampler_loads " in text
    assert ".ends noriq_sampler_loads" in text


def test_monitor_load_rejects_a_changed_cell(tmp_path):
    changed = tmp_path / "monitor.spice"
    changed.write_text(MONITOR.read_text().replace("XMIN1 INB", "XMIN1 INX", 1))
    with pytest.raises(ValueError, match="inverter devices"):
        rig.monitor_load(changed)

# ----------------------------------------------------------------------------
# test_model.py  Tests of the pair model's dies, weights and files
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from noriq import agreement, characterise, dies, model, spice

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Dies
# ----------------------------------------------------------------------------

def test_threshold_sigma_of_the_unit():
    # 3.356 mV um over 2 um, times the delvto factor of W 2 L 2
    factor = (0.008 * 4 + 0.992) * (0.035 * 3.5 + 0.965) * (0.001 * 14 + 0.999)
    threshold, beta = dies.sigmas("nfet", 2.0, 2.0)
    assert threshold == pytest.approx(3.356e-3 * factor / 2, rel=1e-9)
    assert beta == 0.0


def test_threshold_sigma_keeps_width_and_length_apart():
    wide, _ = dies.sigmas("nfet", 4.0, 1.0)
    long, _ = dies.sigmas("nfet", 1.0, 4.0)
    assert wide != pytest.approx(long, rel=1e-3)
    assert long == pytest.approx(3.356e-3 * (0.008 * 2 + 0.992) * (0.035 * 7 + 0.965)
                                 * (0.001 * 14 + 0.999) / 2, rel=1e-9)


def test_all_slopes_add_beta_and_threshold_terms():
    threshold, beta = dies.sigmas("nfet", 2.0, 2.0, dies.ALL_SLOPES)
    simulated, _ = dies.sigmas("nfet", 2.0, 2.0)
    assert beta == pytest.approx(3.443e-3 / 2)
    assert threshold == pytest.approx(math.hypot(simulated, 7e-3 / 2), rel=1e-9)


def test_pair_sigma_known_answer():
    drawn = {name: np.zeros((2, dies.UNITS)) for name in ("dvt_a", "beta_a", "dvt_b", "beta_b")}
    drawn["dvt_a"][:, ::2] = 1e-3
    drawn["dvt_a"][:, 1::2] = -1e-3
    # a 1 mV threshold at gm/Id 5 is a 0.5% current error, 1.0% of frequency at sensitivity 2
    assert dies.pair_sigma(drawn, 2.0, 5.0) == pytest.approx(1.0, rel=1e-9)
    drawn["beta_a"][:] = 0.01
    assert dies.pair_sigma(drawn, 2.0, 5.0) == pytest.approx(1.0, rel=1e-9)


def test_ring_groups_by_gate_line():
    area = dies.ring_groups(CASES / "vcopair_gates.spice")
    assert area == {"load": 144.0, "copy": 36.0, "starve_p": 4.0, "diode": 36.0, "starve_n": 2.5}


def test_ring_sigma_known_answer():
    area = {"load": 1.0, "copy": 1e12, "starve_p": 1e12, "diode": 1e12, "starve_n": 1e12}
    # the load alone: wp times its threshold sigma
    assert dies.ring_sigma(area, 8.0, 8.0) == pytest.approx(8.0 * 5.856e-3, rel=1e-6)
    area = {"load": 1e12, "copy": 1e12, "starve_p": 1e12, "diode": 1.0, "starve_n": 1e12}
    assert dies.ring_sigma(area, 8.0, 6.0) == pytest.approx(3.0 * 3.356e-3, rel=1e-6)


def test_ring_groups_missing_device_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt noriq_vcopair IB VDD VSS\nX1 VDD vpb IB VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(ValueError):
        dies.ring_groups(path)


# ----------------------------------------------------------------------------
# Die of a whole-circuit run
# ----------------------------------------------------------------------------

def operating_and_nominal(shifts, betas, weights=(5.0, 7.0)):
    operating, nominal = {}, {}
    for reference, weight in zip(agreement.REFERENCES_UA, weights):
        for ring in "ab":
            nominal[reference, ring, "id"] = reference * 1e-6
            nominal[reference, ring, "gm"] = weight * reference * 1e-6
            operating[reference, f"unit_{ring}_id"] = (reference * 1e-6
                                                       * math.exp(betas[ring] - weight * shifts[ring]))
    return operating, nominal


@pytest.mark.parametrize("shift, beta", [(2e-3, 0.0), (-1e-3, 0.004), (0.5e-3, -0.002)])
def test_split_recovers_threshold_and_beta(shift, beta):
    operating, nominal = operating_and_nominal({"a": shift, "b": -shift}, {"a": beta, "b": 0.0})
    found_shift, found_beta, weight = agreement.split(operating, nominal, "a")
    assert found_shift == pytest.approx(shift, abs=1e-9)
    assert found_beta == pytest.approx(beta, abs=1e-9)
    assert weight == pytest.approx(5.0)
    other, _, _ = agreement.split(operating, nominal, "b")
    assert other == pytest.approx(-shift, abs=1e-9)


def test_static_bridges_drop_every_xspice_card():
    text = "\n".join([
        ".model noriq_adc adc_bridge in_low=0.9",
        "+ rise_delay=50p",
        "XBUF1 A B VDD VSS noriq_bridge_buf",
        "adac_run [d_run] [BRIDGE_RUN] noriq_dac",
        "acosim",
        "+ [ d_en ]",
        "+ null noriq_cosim_model",
        "XL1 VSS Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15",
        "+ ad=0.1218",
    ])
    kept = agreement.static_bridges(text, 1.8)
    assert "XBUF1 A B VDD VSS noriq_bridge_buf" in kept
    assert "XL1 VSS Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n+ ad=0.1218" in kept
    for gone in ("adac_run", "acosim", "d_en", "null", "adc_bridge", "rise_delay"):
        assert gone not in kept
    assert "VBSEL0 BRIDGE_SEL0 0 1.8" in kept


def test_die_deck_reads_both_units_and_one_transient():
    deck = agreement.die_deck("* deck\n.include bridges.inc\nVCLK CLKD 0 pulse(0 1.8 25n)\n", 1.8)
    assert ".include bridges_static.inc" in deck and "VCLK CLKD 0 0" in deck
    for reference in agreement.REFERENCES_UA:
        assert f"alter iref dc = {reference}u" in deck
    assert "@m.xdut.xab.xr.xu.xms.msky130_fd_pr__nfet_01v8[id]" in deck
    assert deck.count("wrdata table_die.txt") == 1
    assert f"tran 50p {agreement.STOP_NS}n" in deck


def test_die_deck_needs_the_bridge_include():
    with pytest.raises(ValueError):
        agreement.die_deck("* deck\nVCLK CLKD 0 pulse(0 1.8 25n)\n", 1.8)


def test_read_operating_missing_value_fails():
    with pytest.raises(ValueError):
        agreement.read_operating("ref 10 unit_a_id = 1e-5\n")


# ----------------------------------------------------------------------------
# Weights
# ----------------------------------------------------------------------------

def test_jitter_rate_of_a_white_floor():
    frequency = np.logspace(1, 8, 71)
    density = np.full_like(frequency, 1e-13)
    rate, floor = characterise.jitter_rate(frequency, density, 1e8, 1e-14)
    assert floor == pytest.approx(1e-13)
    assert rate == pytest.approx((10 * 1e8) ** 2 * 1.1e-13 / 2, rel=1e-9)


def test_jitter_rate_needs_the_white_band():
    with pytest.raises(ValueError):
        characterise.jitter_rate(np.logspace(1, 4, 31), np.ones(31), 1e8, 0.0)


def test_gate_devices_by_connection():
    load, diode = characterise.gate_devices(CASES / "vcopair_gates.spice")
    assert load == "@m.xv.x1.msky130_fd_pr__pfet_01v8"
    assert diode == "@m.xv.x4.msky130_fd_pr__nfet_01v8"


def test_nominal_header_turns_mismatch_off(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    text = characterise.nominal_header(header, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=0" in text
    assert ".param MC_PR_SWITCH=0" in text


def test_grid_starts_at_enrollment():
    points = characterise.grid()
    assert points[0] == (1.8, 27)
    assert len(set(points)) == 9


# ----------------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------------

def test_read_keys_bit_order(tmp_path):
    path = tmp_path / "keys.txt"
    lines = [f"key 0 0 {1 << 127 | 0b101:032x}"]
    lines += [f"half 0 0 {bit} {bit} {-bit}" for bit in range(model.BITS)]
    path.write_text("\n".join(lines) + "\n")
    keys, halves = model.read_keys(path, 1, 1)
    assert keys[0, 0, 0] == 1 and keys[0, 0, 1] == 0 and keys[0, 0, 2] == 1
    assert keys[0, 0, 127] == 1 and keys[0, 0, 126] == 0
    assert halves[0, 0, 5].tolist() == [5, -5]


@pytest.mark.parametrize("text", ["key 0 0 zz\n", "stray line\n", ""])
def test_read_keys_rejects_garbled_or_missing(tmp_path, text):
    path = tmp_path / "keys.txt"
    path.write_text(text)
    with pytest.raises((model.ModelError, ValueError)):
        model.read_keys(path, 1, 1)


def test_weights_file_keeps_the_order(tmp_path):
    point = {"vdd": 1.8, "temp": 27, "f0_hz": 1e8, "sensitivity": 1.0, "gm_id": 5.0,
             "ring_offset_scale": 1.0, "ring_a_offset": 0.0, "array_b_offset": 0.0,
             "boundary_a": np.linspace(0.1, 1, 10), "boundary_b": np.linspace(0.1, 1, 10),
             "jitter_ring": 1e5}
    path = tmp_path / "weights.txt"
    model.write_weights(path, [point], 0)
    names = [line.split()[0] for line in path.read_text().splitlines()]
    assert names == ["samples_per_half", "sample_period_s", "first_sample_s", "points",
                     "stream_point", "point", "f0_hz", "sensitivity", "gm_id",
                     "ring_offset_scale", "ring_a_offset", "array_b_offset", "boundary_a",
                     "boundary_b", "jitter_ring"]


def test_subckt_lines_joins_continuations(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other A\nX1 A B C D m\n.ends\n"
                    ".subckt cell A B\nX1 A B\n+ C D m w=1\n.ends cell\n")
    lines = spice.subckt_lines(path, "cell")
    assert [line.split() for line in lines] == [[".subckt", "cell", "A", "B"],
                                                ["X1", "A", "B", "C", "D", "m", "w=1"],
                                                [".ends", "cell"]]
    with pytest.raises(ValueError):
        spice.subckt_lines(path, "missing")

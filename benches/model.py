#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  Pair model over 40 dies, the grid and the stream
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from noriq import characterise, dies, metrics, model, spice  # noqa: E402

DIES        = 40
UNIT_SIZE   = (2.0, 2.0)          # W, L of the unit source, um
STREAM_BITS = 1 << 20
STREAM_DIE  = 0


def span(header, netlist, folder, vdd, temp):
    """The corner's weights read settled and over the count's own span."""
    for name, timing in (("settled", characterise.SINGLE), ("span", characterise.SPAN)):
        part = folder / name
        part.mkdir(exist_ok=True)
        try:
            points, cpu = characterise.characterise(header, netlist, part, ROOT, vdd, temp,
                                                    points=[(vdd, temp)], timing=timing)
        except (OSError, ValueError, spice.RunError) as error:
            sys.exit(f"model: {error}")
        print(f"{name}_f0_mhz = {points[0]['f0_hz'] / 1e6:.4f}")
        print(f"{name}_sensitivity = {points[0]['sensitivity']:.5f}")
        print(f"{name}_cpu_s = {cpu:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--span", action="store_true",
                        help="the weights read settled and over the count's span, for the record")
    arguments = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    if arguments.span:
        span(header, netlist, folder, vdd, temp)
        return

    # A run without mismatch has no seed of its own and draws with seed 0.
    try:
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    except ValueError:
        sys.exit(f"model: SIGNOFF_SEED {os.environ['SIGNOFF_SEED']!r} is not a number")

    # weights from block runs at this corner
    try:
        points, cpu_spice = characterise.characterise(header, netlist, folder, ROOT, vdd, temp)
        area = dies.ring_groups(netlist)
    except (OSError, ValueError, spice.RunError) as error:
        sys.exit(f"model: {error}")
    enroll = points[0]
    for point in points:
        point["ring_offset_scale"] = point["load_gm_id"] / enroll["load_gm_id"]

    # a second read at the enrollment point, for the intra-die distance
    points.append(dict(points[0]))
    own = [index for index, point in enumerate(points[:-1])
           if abs(point["vdd"] - vdd) < 1e-6 and abs(point["temp"] - temp) < 1e-6]
    if len(own) != 1:
        sys.exit(f"model: the corner's {vdd} V, {temp} C is not a grid point")
    stream_point = own[0]

    # dies
    ring = dies.ring_sigma(area, enroll["load_gm_id"], enroll["diode_gm_id"])
    rng = np.random.default_rng(seed)
    drawn = dies.draw(rng, DIES, UNIT_SIZE, ring)
    wide = dies.draw(np.random.default_rng(seed), DIES, UNIT_SIZE, ring, dies.ALL_SLOPES)

    model.write_weights(folder / "weights.txt", points, stream_point)
    dies.write(folder / "dies.txt", drawn)
    try:
        log, cpu_model = model.run(ROOT, folder, "weights.txt", "dies.txt", seed,
                                   stream_die=STREAM_DIE, stream_bits=STREAM_BITS)
        keys, _ = model.read_keys(folder / "keys.txt", len(points), DIES)
        stream = metrics.read_stream(folder / "stream.bin", STREAM_BITS)
    except (OSError, ValueError, model.ModelError) as error:
        sys.exit(f"model: {error}")

    # response at enrollment
    enrolled = keys[0]
    joint, _ = metrics.joint_entropy(enrolled)
    worst, worst_point, _ = metrics.intra_hd(enrolled, keys[1:])
    worst_name = points[1 + worst_point]
    block = metrics.block_entropy(stream)
    autocorr, lag, _ = metrics.autocorr_max(stream)

    own_point = points[stream_point]
    print(f"cpu_s = {cpu_spice + cpu_model:.1f}")
    print(f"cpu_spice_s = {cpu_spice:.1f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"f0_mhz = {own_point['f0_hz'] / 1e6:.4f}")
    print(f"sensitivity = {own_point['sensitivity']:.4f}")
    print(f"unit_gm_id = {own_point['gm_id']:.3f}")
    print(f"ring_sigma_pct = {100 * ring:.4f}")
    print(f"ring_a_offset_pct = {100 * own_point['ring_a_offset']:.5f}")
    print(f"array_b_offset_pct = {100 * own_point['array_b_offset']:.5f}")
    print(f"unit_pair_sigma_pct = {dies.pair_sigma(drawn, own_point['sensitivity'], own_point['gm_id']):.4f}")
    print(f"unit_pair_sigma_all_slopes_pct = {dies.pair_sigma(wide, own_point['sensitivity'], own_point['gm_id']):.4f}")
    print(f"inter_hd = {metrics.inter_hd(enrolled):.5f}")
    print(f"ones = {metrics.ones(enrolled):.5f}")
    print(f"joint_entropy = {joint:.5f}")
    print(f"ones_worst_die = {metrics.ones_worst_die(enrolled):.5f}")
    print(f"intra_hd = {worst:.5f}")
    print(f"intra_hd_vdd = {worst_name['vdd']}")
    print(f"intra_hd_temp = {worst_name['temp']}")
    print(f"stream_rate_bps = {model.figure(log, 'stream_rate_bps'):.2f}")
    print(f"block_entropy = {block:.5f}")
    print(f"autocorr_max = {autocorr:.5f}")
    print(f"autocorr_lag = {lag}")
    print(f"halves_beyond_range = {int(model.figure(log, 'halves_beyond_range'))}")
    for dec in range(4):
        print(f"jitter_dec{dec}_steps = {model.figure(log, f'jitter_dec{dec}_steps'):.3f}")
    for name in ("stream_pair", "stream_orientation", "stream_half_count"):
        print(f"{name} = {int(model.figure(log, name))}")


if __name__ == "__main__":
    main()

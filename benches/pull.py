#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pull.py  Is a free ring pulled toward a harmonic of the sample clock?
# ----------------------------------------------------------------------------
#
# Ring A alone on the pair rig with the sample clock running. Two points 2%
# either side of the nominal current give the running ring's frequency against
# its reference current (the clock's kickback alone moves it up by about 1%);
# from them the bench finds the scale that puts the ring on the nearest
# harmonic of the 20 MHz clock, and sweeps the unit current through it in fine
# steps. A ring that follows its current moves
# by the slope of that line at every step; a pulled ring moves by less. The pulled
# width is the span of current over which the running ring moves by less than
# half the line's step, in percent of the current (and so of the frequency).

import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from noriq import rig, spice, waves  # noqa: E402

CLOCK_MHZ = 20.0
PROBES    = (0.98, 1.02)        # reference scales of the line, far from the harmonic
OFFSETS   = [x / 100 for x in range(-30, 35, 5)]   # percent of current about the harmonic
START_NS  = 300                 # after release, the load loop settled (numerics record)
WINDOW_NS = 1000


def frequency(folder):
    table = waves.read_table(folder / "table_point.txt")
    t = waves.vector(table, "time")
    start = (rig.RELEASE_NS + START_NS) * 1e-9
    return waves.ring_frequency(t, [waves.vector(table, n) for n in rig.RING_A],
                                waves.vector(table, "vmid"), start, start + WINDOW_NS * 1e-9)


def point(here, name, scale, clock, vdd):
    folder = here / name
    folder.mkdir(parents=True, exist_ok=True)
    stop = rig.RELEASE_NS + START_NS + WINDOW_NS + 15
    deck = rig.deck(name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT,
                    vdd, [("point", ("aa",), scale)], stop, clock=clock)
    _, _, cpu = spice.run_phases(folder, "run.sp", deck, ["point"], stop)
    return frequency(folder), cpu


def main():
    here = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    jobs = max(1, int(os.environ.get("NORIQ_JOBS", "1")))
    cpu = 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            probes = [pool.submit(point, here, f"probe_{s:.2f}", s, True, vdd) for s in PROBES]
            (f1, c1), (f2, c2) = [p.result() for p in probes]
        except (spice.RunError, ValueError) as error:
            sys.exit(f"pull: {error}")
        cpu += c1 + c2
        slope = (f2 - f1) / (PROBES[1] - PROBES[0])          # Hz per unit of scale
        harmonic = CLOCK_MHZ * 1e6 * round((f1 + f2) / 2 / (CLOCK_MHZ * 1e6))
        center = PROBES[0] + (harmonic - f1) / slope
        print(f"probe_mhz_low = {f1 / 1e6:.4f}")
        print(f"probe_mhz_high = {f2 / 1e6:.4f}")
        print(f"harmonic_mhz = {harmonic / 1e6:.1f}")
        print(f"harmonic_scale = {center:.5f}")

        futures = [pool.submit(point, here, f"run_{d:+.2f}", center * (1 + d / 100), True, vdd)
                   for d in OFFSETS]
        running = []
        for d, future in zip(OFFSETS, futures):
            try:
                f, c = future.result()
            except (spice.RunError, ValueError) as error:
                sys.exit(f"pull: {d:+.2f}%: {error}")
            cpu += c
            running.append(f)

    # the step between points on the probes' line, as a frequency
    step = slope * center * (OFFSETS[1] - OFFSETS[0]) / 100
    steps = [b - a for a, b in zip(running, running[1:])]
    held = [s < step / 2 for s in steps]
    width = sum(held) * (OFFSETS[1] - OFFSETS[0])
    for d, f in zip(OFFSETS, running):
        print(f"running_mhz_{d:+.2f} = {f / 1e6:.5f}".replace("+", "p").replace("-", "m"))
    print(f"line_step_mhz = {step / 1e6:.5f}")
    print(f"smallest_step_ratio = {min(steps) / step:.3f}")
    print(f"held_steps = {sum(held)}")
    print(f"pulled_width_pct = {width:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

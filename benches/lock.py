#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lock.py  Injection lock of the two rings on one supply
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from noriq import rig, spice, waves  # noqa: E402

CI_DELTA   = 0.5
CLOCK_NS   = 50
RELEASE_NS = 250
START_NS   = 300
ALONE      = 1.2
TOGETHER   = 2
LONGEST_US = 60
RAIL_OHM   = 5

# Outside the row, to find the coupling path: NORIQ_LOCK_PATH=rails runs the
# supply without its rails (ideal, 1 mohm), NORIQ_LOCK_PATH=clock holds the
# sample clock low (lock range record).
PATHS = ("", "rails", "clock")

RING_A = [f"pa{i}" for i in range(5)]
RING_B = [f"pb{i}" for i in range(5)]

DECK = """* Noriq VCO pair lock, {title}

.include {header}
.include {netlist}
.include {root}/spice/noriq_sampler.spice

* ring A's unit
{unit_a}

* supply behind the rail
* Each rail is 5 ohm, a 1 mm met4 rail 10 um wide (100 squares at 47 mohm).
* One MIM capacitor of 30 um on a side (1.8 pF) stands for the IP's own
* decoupling. At the ring frequency it is above 700 ohm, so the rails' shared
* resistance carries the rings' current pulses to both rings.
VSUP VEXT 0    {vdd}
RVDD VEXT VDD  {rail}
RVSS VSS  0    {rail}
XCD  VDD  VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* reference, 10 uA from 1 Mohm
IREF VEXT IREF 10u
RREF VEXT IREF 1meg
XB   IREF VBN VBNC VMID VDD VSS noriq_bias

* selected units, one per ring, through a logic driver's resistance
VSEL DSEL 0 0
RSEL DSEL SEL 1k
XUA  OA SEL VBN VBNC VSS noriq_unit_skewed
XUB  OB SEL VBN VBNC VSS noriq_unit

* crossing held straight, a ring alone with the other's switch open
VSAA DSAA 0 {switch_a}
RSAA DSAA SAA 1k
VSBB DSBB 0 {switch_b}
RSBB DSBB SBB 1k
VSX  DSX  0 0
RSX  DSX  SX  1k
XC   OA OB IA IB SAA SBB SX SX VDD VSS noriq_cross

* VCO pair, RUN from a logic driver
VRUN RUND 0 pwl({run})
RRUN RUND RUN 1k
XV   IA IA IB IB RUN VBN PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4 VDD VSS noriq_vcopair

* sampler, clock through 500 ohm with 1 ns edges (or held low, see PATHS)
VCLK CLKD 0 {clock}
RCLK CLKD CLK 500
XS   CLK VMID PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4
+ QA0 QA1 QA2 QA3 QA4 QB0 QB1 QB2 QB3 QB4
+ MA0 MA1 MA2 MA3 MB0 MB1 MB2 MB3 VDD VSS noriq_sampler

* flip-flop inputs of the sequencer, about 2 fF each
{flop_loads}

{control}"""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def pwl(points):
    return " ".join(f"{time}n {value}" for time, value in points)


def clock_periods(seconds):
    return CLOCK_NS * math.ceil(seconds * 1e9 / CLOCK_NS)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(name, folder, title, unit_a, running, window_ns, vdd, header, netlist):
    """One run from the operating point, RUN released at RELEASE_NS, rings read from START_NS."""
    flops = "\n".join(f"C{node} {node} VSS 2f" for node in
                      [f"QA{i}" for i in range(5)] + [f"QB{i}" for i in range(5)]
                      + [f"MA{i}" for i in range(4)] + [f"MB{i}" for i in range(4)])
    saved = " ".join(["v(vmid)"] + [f"v({node})" for node in RING_A + RING_B])
    end = START_NS + window_ns
    run = [(0, 0), (RELEASE_NS, 0), (RELEASE_NS + 1, vdd)]
    # on the numerics that every ring-frequency bench shares
    control = spice.control(saved, end + 10)
    path = os.environ.get("NORIQ_LOCK_PATH", "")
    clock = "0" if path == "clock" else f"pulse(0 {vdd} 25n 1n 1n 24n {CLOCK_NS}n)"
    rail = "1m" if path == "rails" else RAIL_OHM
    deck = DECK.format(title=title, header=header, netlist=netlist, root=ROOT, unit_a=unit_a,
                       vdd=vdd, switch_a=vdd if "a" in running else 0,
                       switch_b=vdd if "b" in running else 0, run=pwl(run), clock=clock,
                       rail=rail, flop_loads=flops, control=control)
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    try:
        table, _, cpu = spice.run(run_folder, "lock.sp", deck, end + 10)
        t = waves.vector(table, "time")
        vmid = waves.vector(table, "vmid")
        rings = {"a": [waves.vector(table, node) for node in RING_A],
                 "b": [waves.vector(table, node) for node in RING_B]}
    except (spice.RunError, ValueError) as error:
        sys.exit(f"lock: {name}: {error}")
    window = (START_NS * 1e-9, end * 1e-9)

    frequency = {}
    for ring in running:
        try:
            frequency[ring] = waves.ring_frequency(t, rings[ring], vmid, *window)
        except ValueError as error:
            sys.exit(f"lock: ring {ring.upper()} in {name}: {error}")
    beat = None
    if running == "ab":
        try:
            beat = waves.beat_frequency(t, rings["a"], rings["b"], vmid, *window)
        except ValueError as error:
            sys.exit(f"lock: beat in {name}: {error}")
    return frequency, beat, cpu


def tag(delta):
    return f"{delta:g}".replace("-", "m").replace(".", "p")


def difference(a, b):
    return 200 * (a - b) / (a + b)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def deltas(arguments):
    values = []
    for argument in arguments or [str(CI_DELTA)]:
        for item in argument.split(","):
            try:
                value = float(item)
            except ValueError:
                sys.exit(f"lock: --delta {item} is not a number")
            if value == 0 or not math.isfinite(value):
                sys.exit("lock: --delta must be a finite difference other than 0")
            values.append(value)
    if len(set(values)) != len(values):
        sys.exit("lock: a --delta is repeated")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--delta", action="append", metavar="PCT",
                        help="difference imposed on ring A's unit in %%, several or a comma list")
    points = deltas(parser.parse_args().delta)
    path = os.environ.get("NORIQ_LOCK_PATH", "")
    if path not in PATHS:
        sys.exit(f"lock: NORIQ_LOCK_PATH={path} is none of {', '.join(PATHS[1:])}")

    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    spice = {"vdd": float(os.environ["SIGNOFF_VDD"]), "header": os.environ["SIGNOFF_HEADER"],
             "netlist": netlist}

    # ring A alone at its nominal unit, for the length of the windows
    frequency, _, cpu_total = simulate("probe", folder, "ring A alone, nominal unit",
                                       rig.skewed_unit(netlist, 0.0), "a", 6 * CLOCK_NS, **spice)
    nominal = frequency["a"]
    print(f"probe_mhz = {nominal / 1e6:.4f}")

    locked = []
    estimates = []
    for delta in points:
        name = tag(delta)
        unit_a = rig.skewed_unit(netlist, delta)

        # The sample clock pulls each ring back and forth by a few steps over
        # microseconds, so each ring alone is read over more than one beat of
        # delta, or its free difference is not known to a tenth of itself.
        window = clock_periods(ALONE / (nominal * abs(delta) / 100))
        if window > LONGEST_US * 1000:
            sys.exit(f"lock: one beat at {delta:+g}% would need {window / 1000:.1f} us")
        cpu = 0.0
        free = {}
        for ring in "ab":
            frequency, _, seconds = simulate(f"alone_{ring}_{name}", folder,
                                             f"ring {ring.upper()} alone, ring A's unit {delta:+g}%",
                                             unit_a, ring, window, **spice)
            free[ring] = frequency[ring]
            cpu += seconds
        free_pct = difference(free["a"], free["b"])

        # Together the window holds two free beats. A beat pulled to half the
        # free one then just completes one cycle in it, so the count of whole
        # cycles decides the lock without reading part of a pulled cycle.
        free_beat = abs(free["a"] - free["b"])
        window_both = clock_periods(TOGETHER / free_beat) if free_beat > 0 else math.inf
        if window_both > LONGEST_US * 1000:
            sys.exit(f"lock: at {delta:+g}% the rings alone differ by {free_pct:+.5f}%, "
                     f"and one beat would need {window_both / 1000:.1f} us")
        frequency, beat, seconds = simulate(f"both_{name}", folder,
                                            f"both rings, ring A's unit {delta:+g}%",
                                            unit_a, "ab", window_both, **spice)
        cpu += seconds
        cpu_total += cpu
        if window_both * 1e-9 * free_beat < 1:
            sys.exit(f"lock: the window together holds less than one free beat at {delta:+g}%")
        both_pct = 200 * beat / (frequency["a"] + frequency["b"])
        is_locked = abs(both_pct) < abs(free_pct) / 2

        # Adler: a beat pulled by the coupling is sqrt(free^2 - range^2), so a
        # point outside the range still gives the range.
        adler = math.sqrt(max(free_pct ** 2 - both_pct ** 2, 0.0))
        estimates.append(adler)
        if is_locked:
            locked.append(abs(delta))

        print(f"fa_alone_mhz_{name} = {free['a'] / 1e6:.5f}")
        print(f"fb_alone_mhz_{name} = {free['b'] / 1e6:.5f}")
        print(f"fa_both_mhz_{name} = {frequency['a'] / 1e6:.5f}")
        print(f"fb_both_mhz_{name} = {frequency['b'] / 1e6:.5f}")
        print(f"free_pct_{name} = {free_pct:.5f}")
        print(f"both_pct_{name} = {both_pct:.5f}")
        print(f"beat_ratio_{name} = {both_pct / free_pct:.4f}")
        print(f"adler_pct_{name} = {adler:.5f}")
        print(f"locked_{name} = {int(is_locked)}")
        print(f"window_us_{name} = {window_both / 1000:.2f}")
        print(f"cpu_s_{name} = {cpu:.1f}")

    # A locked point's estimate is its whole free difference, a lower bound.
    print(f"lock_range_pct = {max(estimates):.5f}")
    print(f"largest_locked_pct = {max(locked, default=0.0):g}")
    print(f"smallest_delta_pct = {min(abs(delta) for delta in points):g}")
    print(f"cpu_s = {cpu_total:.1f}")


if __name__ == "__main__":
    main()

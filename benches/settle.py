#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py  Ring frequencies at release after the sequencer's settle time
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from noriq import numerics, rig, rtl, spice, waves  # noqa: E402

# Timeline of a phase
# Each phase starts from the product's state during the wake: no unit
# selected, every crossing switch open, so that IA and IB sit at VDD, and RUN
# low. At SELECT_NS, a falling clock edge as in the sequencer, unit 0 of each
# array is selected and the straight switches close; RUN rises a settle time
# later. The settled phase starts from the operating point with the pair
# already selected and releases at SELECT_NS, on the same clock phase.
PERIOD_NS  = 50
SELECT_NS  = 50
EDGE_NS    = 1
SWEEP_NS   = [200, 400, 500, 600, 800, 1000, 1500, 2000]

# Window
# The count starts at release and takes its first sample 25 ns later, so each
# ring is read over whole clock periods from that sample.
START_NS  = 25
WINDOW_NS = 300
# the frequency's last phase step lies up to 5 ns past the window's end
TAIL_NS   = 6

# Array A's unit is 1% wider, so the difference that the count reads can be
# compared between phases (as in the numerics check).
SKEW_PCT = 1.0

SAVED = " ".join(["v(vmid)", "v(ia)", "v(ib)"] + [f"v({node})" for node in rig.RING_A + rig.RING_B])



def pwl(points):
    return "[ " + " ".join(f"{time * 1e-9:.6g} {value:.6g}" for time, value in points) + " ]"


def step(at_ns, before, after):
    return [(0, before), (at_ns, before), (at_ns + EDGE_NS, after)]


def phase_lines(name, vdd, settle_ns):
    """Control lines of one phase; settle_ns None is the settled phase."""
    if settle_ns is None:
        select = step(SELECT_NS, 0, 0)
        straight = step(SELECT_NS, vdd, vdd)
        release = SELECT_NS
    else:
        select = step(SELECT_NS, vdd, 0)
        straight = step(SELECT_NS, 0, vdd)
        release = SELECT_NS + settle_ns
    stop = release + START_NS + WINDOW_NS + TAIL_NS
    return stop, "\n".join([
        f"alter @vsel[pwl] = {pwl(select)}",
        f"alter @vsaa[pwl] = {pwl(straight)}",
        f"alter @vsbb[pwl] = {pwl(straight)}",
        f"alter @vsab[pwl] = {pwl(step(SELECT_NS, 0, 0))}",
        f"alter @vsba[pwl] = {pwl(step(SELECT_NS, 0, 0))}",
        f"alter @vrun[pwl] = {pwl(step(release, 0, vdd))}",
        numerics.transient(stop),
        f"wrdata table_{name}.txt {SAVED}",
        "destroy",
    ])


def sequenced(deck):
    """The rig's deck with its select and switch drivers as PWL sources."""
    for source in ("VSEL DSEL", "VSAA DSAA", "VSBB DSBB", "VSAB DSAB", "VSBA DSBA"):
        deck, found = re.subn(rf"^{source} 0 0$", f"{source} 0 pwl(0 0 1 0)", deck,
                              flags=re.MULTILINE)
        if found != 1:
            raise ValueError(f"the rig has no source {source.split()[0]} to sequence")
    return deck


def read_phase(table, release_ns):
    t = waves.vector(table, "time")
    vmid = waves.vector(table, "vmid")
    start = (release_ns + START_NS) * 1e-9
    stop = start + WINDOW_NS * 1e-9
    found = {}
    for ring, nodes in (("a", rig.RING_A), ("b", rig.RING_B)):
        waveforms = [waves.vector(table, node) for node in nodes]
        found[ring] = waves.ring_frequency(t, waveforms, vmid, start, stop)
    loads = tuple(float(np.interp(release_ns * 1e-9, t, waves.vector(table, node)))
                  for node in ("ia", "ib"))
    return found, loads


def difference(found):
    return 200 * (found["a"] - found["b"]) / (found["a"] + found["b"])



def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true",
                        help="every settle time of SWEEP_NS beside the sequencer's own")
    arguments = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The sequencer's own settle time is always among the phases.
    try:
        chosen_ns = rtl.localparam("SettleSamples") * PERIOD_NS
    except ValueError as error:
        sys.exit(f"settle: {error}")
    settles = sorted(set(SWEEP_NS if arguments.sweep else []) | {chosen_ns})

    # phases
    phases = {"settled": None}
    phases.update({f"t{value}": value for value in settles})
    stops, lines = {}, []
    for name, settle_ns in phases.items():
        stops[name], text = phase_lines(name, vdd, settle_ns)
        lines.append(text)
    try:
        deck = sequenced(rig.deck("settle 0 pair selected from STR low, released after a settle time",
                                  header, netlist, ROOT, vdd, [], 0, saved=SAVED,
                                  skew_pct=SKEW_PCT, body="\n".join(lines)))
    except ValueError as error:
        sys.exit(f"settle: {error}")

    try:
        tables, _, cpu = spice.run_phases(folder, "settle.sp", deck, list(phases), stops)
    except spice.RunError as error:
        sys.exit(f"settle: {error}")

    # frequencies in the window after release
    frequency, loop = {}, {}
    for name, settle_ns in phases.items():
        release = SELECT_NS + (settle_ns or 0)
        try:
            frequency[name], loop[name] = read_phase(tables[name], release)
        except ValueError as error:
            sys.exit(f"settle: phase {name}: {error}")

    settled = frequency["settled"]
    settled_difference = difference(settled)
    print(f"fa_mhz = {settled['a'] / 1e6:.4f}")
    print(f"fb_mhz = {settled['b'] / 1e6:.4f}")
    print(f"diff_pct = {settled_difference:.5f}")
    print(f"ia_v = {loop['settled'][0]:.4f}")
    print(f"ib_v = {loop['settled'][1]:.4f}")

    # errors against the settled phase, in percent of the settled figure
    for settle_ns in settles:
        found = frequency[f"t{settle_ns}"]
        error_a = 100 * (found["a"] / settled["a"] - 1)
        error_b = 100 * (found["b"] / settled["b"] - 1)
        error_difference = 100 * (difference(found) / settled_difference - 1)
        ia, ib = loop[f"t{settle_ns}"]
        print(f"fa_error_{settle_ns}_pct = {error_a:.4f}")
        print(f"fb_error_{settle_ns}_pct = {error_b:.4f}")
        print(f"diff_error_{settle_ns}_pct = {error_difference:.3f}")
        print(f"ia_{settle_ns}_v = {ia:.4f}")
        print(f"ib_{settle_ns}_v = {ib:.4f}")

    found = frequency[f"t{chosen_ns}"]
    print(f"settle_ns = {chosen_ns}")
    print(f"ring_error_pct = {max(abs(100 * (found[r] / settled[r] - 1)) for r in 'ab'):.4f}")
    print(f"diff_error_pct = {abs(100 * (difference(found) / settled_difference - 1)):.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

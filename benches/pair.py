#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pair.py  Ring frequencies straight, crossed and one at a time
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from noriq import rig, spice, waves  # noqa: E402

# Each phase is its own transient from its own operating point, with RUN low
# at the operating point and released at the rig's release time, so no two
# feeds are ever joined and every phase starts from settled load loops. Each
# ring is measured over whole clock periods from START_NS after release; the
# numerics record compares this window with a later, longer one. A mismatch
# die runs straight and crossed only, and reads the VCO pair's own offset as
# half their sum; the nominal run adds each ring alone for the systematic
# offset. The dies read differences only, so they run with the sample clock
# held low and each SAFF as its input load, which halves their cost; the
# nominal run keeps the clock for the step widths and the ring window (pair
# bench equivalence record).
#
#   name       switches closed
PHASES = [
    ("straight", ("aa", "bb")),
    ("crossed",  ("ab", "ba")),
    ("alone_a",  ("aa",)),
    ("alone_b",  ("ab",)),
]
START_NS  = 50
WINDOW_NS = 100
# The run ends 6 ns after the window: the frequency takes its last phase step
# from the crossings up to 5 ns past the window's end.
STOP_NS   = rig.RELEASE_NS + START_NS + WINDOW_NS + 6

# The braces end the index inside the device name, which ngspice would
# otherwise read as part of the variable name. The rings are stopped at the
# operating point with the straight switches closed, so the cascode drain
# currents are those of normal operation.
LEAKAGE = """alter vsaa dc = {vdd}
alter vsbb dc = {vdd}
op
let unit_a = @m.xaa.xu0.xmc.msky130_fd_pr__nfet_01v8[id]
let unit_b = @m.xab.xu0.xmc.msky130_fd_pr__nfet_01v8[id]
let leak_a = 0
let leak_b = 0
let k = 1
while k < 128
  set cascode_a = @m.xaa.xu{$&k}.xmc.msky130_fd_pr__nfet_01v8[id]
  set cascode_b = @m.xab.xu{$&k}.xmc.msky130_fd_pr__nfet_01v8[id]
  let leak_a = leak_a + $cascode_a
  let leak_b = leak_b + $cascode_b
  let k = k + 1
end
let leak_a_pct = 100*leak_a/unit_a
let leak_b_pct = 100*leak_b/unit_b
echo "leak_a_pct = $&leak_a_pct"
echo "leak_b_pct = $&leak_b_pct"
destroy
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true",
                        help="both 128-unit arrays, with the off units' leakage")
    parser.add_argument("--monitors", action="store_true",
                        help="the whole ring monitors in place of their loads")
    arguments = parser.parse_args()
    full = arguments.full

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        die = spice.mismatch(header)
    except OSError as error:
        sys.exit(f"pair: {error}")
    phases = PHASES[:2] if die else PHASES
    title = "pair 0 straight and crossed" if die else "pair 0 straight, crossed and one ring at a time"
    deck = rig.deck(title, header, netlist,
                    ROOT, vdd, [(name, closed, 1.0) for name, closed in phases], STOP_NS,
                    full=full, monitors=arguments.monitors,
                    clock=not die, saff_loads=die,
                    first=LEAKAGE.replace("{vdd}", str(vdd)) if full else "")
    try:
        tables, log, cpu = spice.run_phases(folder, "pair.sp", deck,
                                            [name for name, _ in phases], STOP_NS)
    except spice.RunError as error:
        sys.exit(f"pair: {error}")

    # frequency of each running ring in each phase, against the SAFF threshold
    frequency = {}
    asymmetry = []
    vmid_level = []
    start = (rig.RELEASE_NS + START_NS) * 1e-9
    window = (start, start + WINDOW_NS * 1e-9)
    for name, closed in phases:
        table = tables[name]
        t = waves.vector(table, "time")
        vmid = waves.vector(table, "vmid")
        vmid_level.append(vmid[t > start].mean())
        for ring, nodes, saff_in, feeds in (("a", rig.RING_A, rig.SAFF_IN_A, ("aa", "ba")),
                                            ("b", rig.RING_B, rig.SAFF_IN_B, ("bb", "ab"))):
            if not set(feeds) & set(closed):
                continue
            waveforms = [waves.vector(table, node) for node in nodes]
            try:
                frequency[name, ring] = waves.ring_frequency(t, waveforms, vmid, *window)
                # the steps as the SAFF sees them: its buffered inputs against VMID
                if name == "straight":
                    inputs = [waves.vector(table, node) for node in saff_in]
                    asymmetry.append(waves.step_asymmetry(t, inputs, vmid, *window))
            except ValueError as error:
                sys.exit(f"pair: ring {ring.upper()} in the {name} phase: {error}")

    def difference(a, b):
        return 200 * (a - b) / (a + b)

    straight = difference(frequency["straight", "a"], frequency["straight", "b"])
    crossed = difference(frequency["crossed", "a"], frequency["crossed", "b"])
    running = [value / 1e6 for value in frequency.values()]

    print(f"fa_mhz = {frequency['straight', 'a'] / 1e6:.4f}")
    print(f"fb_mhz = {frequency['straight', 'b'] / 1e6:.4f}")
    print(f"fa_crossed_mhz = {frequency['crossed', 'a'] / 1e6:.4f}")
    print(f"fb_crossed_mhz = {frequency['crossed', 'b'] / 1e6:.4f}")
    print(f"ring_mhz_min = {min(running):.4f}")
    print(f"ring_mhz_max = {max(running):.4f}")
    print(f"straight_pct = {straight:.5f}")
    print(f"crossed_pct = {crossed:.5f}")
    print(f"freq_diff_pct = {(straight - crossed) / 2:.5f}")
    print(f"vco_offset_pct = {(straight + crossed) / 2:.5f}")
    if not die:
        alone = difference(frequency["alone_a", "a"], frequency["alone_b", "b"])
        print(f"fa_alone_mhz = {frequency['alone_a', 'a'] / 1e6:.4f}")
        print(f"fb_alone_mhz = {frequency['alone_b', 'b'] / 1e6:.4f}")
        print(f"ring_offset_pct = {alone:.5f}")
        print(f"offset_pct = {abs(alone):.5f}")
    print(f"step_asymmetry = {max(asymmetry):.4f}")
    print(f"vmid_v = {vmid_level[0]:.4f}")
    if full:
        leaks = [float(value) for value in
                 re.findall(r"^leak_[ab]_pct = ([-+0-9.eE]+)", log, re.MULTILINE)]
        if len(leaks) != 2:
            sys.exit("pair: the leakage figures are missing from pair.log")
        print(f"leakage_pct = {max(leaks):.5f}")

    print(f"cpu_s = {cpu:.1f}")

if __name__ == "__main__":
    main()

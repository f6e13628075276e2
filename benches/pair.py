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

from noriq import spice, waves  # noqa: E402

MAX_STEP = "200p"
UNITS    = 128

# Each phase opens the last phase's switches 10 ns after RUN has stopped the
# rings and closes its own 10 ns later, so no two feeds are ever joined. It
# then waits for the load loops, releases RUN on the same clock phase and
# measures six clock periods. Ring B starts its alone phase from no current,
# so both alone phases wait as long, and each idle ring has then been without
# feed for the same time.
#
# Device bypass is off. With it, the two rings of a die without mismatch ran
# up to 0.1% apart, twice the systematic offset allowed.
#
#   name       switches closed    switch   release  window
PHASES = [
    ("straight", ("aa", "bb"),      0,      250,     (300, 600)),
    ("crossed",  ("ab", "ba"),      620,    1150,    (1200, 1500)),
    ("alone_a",  ("aa",),           1520,   2500,    (2550, 2850)),
    ("alone_b",  ("ab",),           2870,   3850,    (3900, 4200)),
]
BREAK_NS = 10
STOP_NS = 4212

RING_A = [f"pa{i}" for i in range(5)]
RING_B = [f"pb{i}" for i in range(5)]

DECK = """* Noriq VCO pair, pair 0 straight, crossed and one ring at a time

.include {header}
.include {netlist}
.include {root}/spice/noriq_sampler.spice
{arrays_include}

* supply and reference, 10 uA from 1 Mohm
VDD  VDD  0 {{vdd}}
IREF VDD  IREF 10u
RREF VDD  IREF 1meg
XB   IREF VBN VBNC VMID VDD 0 noriq_bias

* unit arrays, pair 0 selected through a logic driver's resistance
VSEL DSEL 0 0
RSEL DSEL SEL0 1k
VDES DDES 0 {{vdd}}
RDES DDES SELX 1k
{arrays}

* crossing, each switch driven on its own
{switches}
XC OA OB IA IB SAA SBB SAB SBA VDD 0 noriq_cross

* VCO pair, RUN from a logic driver
VRUN RUND 0 pwl({run})
RRUN RUND RUN 1k
XV IA IA IB IB RUN VBN PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4 VDD 0 noriq_vcopair

* sampler, clock through 500 ohm with 1 ns edges
VCLK CLKD 0 pulse(0 {{vdd}} 25n 1n 1n 24n 50n)
RCLK CLKD CLK 500
XS CLK VMID PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4
+ QA0 QA1 QA2 QA3 QA4 QB0 QB1 QB2 QB3 QB4
+ MA0 MA1 MA2 MA3 MB0 MB1 MB2 MB3 VDD 0 noriq_sampler

* flip-flop inputs of the sequencer, about 2 fF each
{flop_loads}

{control}"""

# The braces end the index inside the device name, which ngspice would
# otherwise read as part of the variable name. The rings are stopped at the
# operating point with the straight switches closed, so the cascode drain
# currents are those of normal operation.
LEAKAGE = """op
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
"""


def pwl(points):
    return " ".join(f"{time}n {value}" for time, value in points)


def switch_sources():
    lines = []
    for switch in ("aa", "bb", "ab", "ba"):
        level = "0"
        points = []
        for _, closed, at, _, _ in PHASES:
            new = "{vdd}" if switch in closed else "0"
            if at == 0:
                points.append((0, new))
            elif new != level:
                closing = at + BREAK_NS if new != "0" else at
                points += [(closing, level), (closing + 1, new)]
            level = new
        name = switch.upper()
        lines.append(f"VS{name} DS{name} 0 pwl({pwl(points)})")
        lines.append(f"RS{name} DS{name} S{name} 1k")
    return "\n".join(lines)


def run_points():
    points = [(0, 0)]
    for _, _, _, release, (_, end) in PHASES:
        points += [(release, 0), (release + 1, "{vdd}"), (end + 10, "{vdd}"), (end + 11, 0)]
    return pwl(points)


def arrays(full):
    if full:
        select = " ".join(["SEL0"] + ["SELX"] * (UNITS - 1))
        return "\n".join(f"X{name} {out} VBN VBNC 0 {select} noriq_array"
                         for name, out in (("AA", "OA"), ("AB", "OB")))
    return ("XAA OA VBN VBNC 0 SEL0 SELX noriq_array_load\n"
            "XAB OB VBN VBNC 0 SEL0 SELX noriq_array_load")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true",
                        help="both 128-unit arrays, with the off units' leakage")
    full = parser.parse_args().full

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    include = ROOT / ("spice/noriq_array.spice" if full else "benches/array_load.inc")
    flops = "\n".join(f"C{name} {name} 0 2f" for name in
                      [f"QA{i}" for i in range(5)] + [f"QB{i}" for i in range(5)]
                      + [f"MA{i}" for i in range(4)] + [f"MB{i}" for i in range(4)])
    saved = " ".join(["v(vmid)"] + [f"v({node})" for node in RING_A + RING_B])
    deck = DECK.format(header=header, netlist=netlist, root=ROOT,
                       arrays_include=f".include {include}", arrays=arrays(full),
                       switches=switch_sources(), run=run_points(), flop_loads=flops,
                       control=spice.control(saved, MAX_STEP, STOP_NS, bypass=False,
                                             first=LEAKAGE if full else ""))
    try:
        table, log, cpu = spice.run(folder, "pair.sp", deck, STOP_NS)
    except spice.RunError as error:
        sys.exit(f"pair: {error}")
    t = waves.vector(table, "time")
    vmid = waves.vector(table, "vmid")
    ring_a = [waves.vector(table, node) for node in RING_A]
    ring_b = [waves.vector(table, node) for node in RING_B]

    # frequency of each running ring in each phase, against the SAFF threshold
    frequency = {}
    asymmetry = []
    for name, closed, _, _, (start, end) in PHASES:
        window = (start * 1e-9, end * 1e-9)
        for ring, nodes, feeds in (("a", ring_a, ("aa", "ba")), ("b", ring_b, ("bb", "ab"))):
            if not set(feeds) & set(closed):
                continue
            try:
                frequency[name, ring] = waves.ring_frequency(t, nodes, vmid, *window)
                if name == "straight":
                    asymmetry.append(waves.step_asymmetry(t, nodes, vmid, *window))
            except ValueError as error:
                sys.exit(f"pair: ring {ring.upper()} in the {name} phase: {error}")

    def difference(a, b):
        return 200 * (a - b) / (a + b)

    straight = difference(frequency["straight", "a"], frequency["straight", "b"])
    crossed = difference(frequency["crossed", "a"], frequency["crossed", "b"])
    alone = difference(frequency["alone_a", "a"], frequency["alone_b", "b"])
    running = [value / 1e6 for value in frequency.values()]

    print(f"fa_mhz = {frequency['straight', 'a'] / 1e6:.4f}")
    print(f"fb_mhz = {frequency['straight', 'b'] / 1e6:.4f}")
    print(f"fa_crossed_mhz = {frequency['crossed', 'a'] / 1e6:.4f}")
    print(f"fb_crossed_mhz = {frequency['crossed', 'b'] / 1e6:.4f}")
    print(f"fa_alone_mhz = {frequency['alone_a', 'a'] / 1e6:.4f}")
    print(f"fb_alone_mhz = {frequency['alone_b', 'b'] / 1e6:.4f}")
    print(f"ring_mhz_min = {min(running):.4f}")
    print(f"ring_mhz_max = {max(running):.4f}")
    print(f"straight_pct = {straight:.5f}")
    print(f"crossed_pct = {crossed:.5f}")
    print(f"freq_diff_pct = {(straight - crossed) / 2:.5f}")
    print(f"vco_offset_pct = {(straight + crossed) / 2:.5f}")
    print(f"ring_offset_pct = {alone:.5f}")
    print(f"offset_pct = {abs(alone):.5f}")
    print(f"step_asymmetry = {max(asymmetry):.4f}")
    print(f"vmid_v = {vmid[t > PHASES[0][4][0] * 1e-9].mean():.4f}")
    if full:
        leaks = [float(value) for value in
                 re.findall(r"^leak_[ab]_pct = ([-+0-9.eE]+)", log, re.MULTILINE)]
        if len(leaks) != 2:
            sys.exit("pair: the leakage figures are missing from pair.log")
        print(f"leakage_pct = {max(leaks):.5f}")

    print(f"cpu_s = {cpu:.1f}")

if __name__ == "__main__":
    main()

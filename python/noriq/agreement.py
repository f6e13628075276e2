# ----------------------------------------------------------------------------
# agreement.py  The whole-circuit die read for the pair model
# ----------------------------------------------------------------------------
#
# ngspice draws mismatch in netlist order, so the die of a whole-circuit run
# is read from a deck of the same devices in the same order: the sequencer's
# co-simulation and bridges give way to plain sources, and the transistor
# buffers behind them stay. With the sample clock held low, each selected
# unit's drain current is read at two references, and the pair runs straight
# and then crossed for the rings' own offset, half the sum of the two log
# ratios.

import math
import re

from . import numerics, spice, waves

REFERENCES_UA = (10.0, 5.0)

# One transient runs the pair straight from the operating point, then stops
# the rings, turns the crossing over and releases them again after a settle,
# as the sequencer does. A fresh operating point in the crossed state failed
# to converge on two of six dies and fell back to a transient one of many
# CPU minutes. Each ring is read over eight periods, one cycle of its
# monitor; eight periods of the slowest ring in the window (80 MHz) take
# 100 ns.
#
#   event                 ns
RELEASE_STRAIGHT = 5
STOP_STRAIGHT    = 150
TURN_OVER        = 160     # STR falls; CRS rises 10 ns later
RELEASE_CROSSED  = 470
READ_AFTER_NS    = 30
PERIODS          = 8
STOP_NS          = RELEASE_CROSSED + READ_AFTER_NS + 110 + 6

UNITS  = {"a": "xdut.xaa.xr.xu", "b": "xdut.xab.xr.xu"}
RING_A = [f"xdut.pa{i}" for i in range(5)]
RING_B = [f"xdut.pb{i}" for i in range(5)]

STATIC = """
* ----------------------------------------------------------------------------
* Sequencer outputs held by plain sources
* ----------------------------------------------------------------------------

VBRUN BRIDGE_RUN 0 pwl(0 0 {release}n 0 {release_edge}n {vdd} {stop}n {vdd} {stop_edge}n 0
+ {crossed}n 0 {crossed_edge}n {vdd})
VBSTR BRIDGE_STR 0 pwl(0 {vdd} {turn}n {vdd} {turn_edge}n 0)
VBCRS BRIDGE_CRS 0 pwl(0 0 {cross}n 0 {cross_edge}n {vdd})
VBSEL0 BRIDGE_SEL0 0 {vdd}
VBSEL1 BRIDGE_SEL1 0 0
"""


def static_bridges(text, vdd):
    """The co-simulation include with every XSPICE card and model taken out."""
    kept, skipping = [], False
    for line in text.splitlines():
        head = line[:1].lower()
        if line.startswith("+"):
            if not skipping:
                kept.append(line)
            continue
        skipping = head == "a" or re.match(r"\.model\s+noriq_(cosim_model|adc|dac)\b", line, re.I)
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + STATIC.format(
        vdd=vdd, release=RELEASE_STRAIGHT, release_edge=RELEASE_STRAIGHT + 1,
        stop=STOP_STRAIGHT, stop_edge=STOP_STRAIGHT + 1, crossed=RELEASE_CROSSED,
        crossed_edge=RELEASE_CROSSED + 1, turn=TURN_OVER, turn_edge=TURN_OVER + 1,
        cross=TURN_OVER + 10, cross_edge=TURN_OVER + 11)


def die_deck(top_deck, vdd):
    """The whole-circuit deck, without its control block, for the die's runs."""
    deck, count = re.subn(r"^\.include bridges\.inc$", ".include bridges_static.inc", top_deck,
                          flags=re.MULTILINE)
    deck, clocks = re.subn(r"^VCLK CLKD 0 .*$", "VCLK CLKD 0 0", deck, flags=re.MULTILINE)
    if count != 1 or clocks != 1:
        raise ValueError("the whole-circuit deck no longer has one bridge include and one clock")
    biases = ["xdut.vbn"] + [f"{unit}.mid" for unit in UNITS.values()]
    saved = " ".join(f"v({node})" for node in ["xdut.vmid"] + biases + RING_A + RING_B)
    lines = []
    for reference in REFERENCES_UA:
        lines += [f"alter iref dc = {reference}u", "op"]
        for ring, unit in UNITS.items():
            lines += [f"let drain_{ring} = v({unit}.mid)",
                      f"echo \"ref {reference:g} unit_{ring}_id = $&@m.{unit}.xms.msky130_fd_pr__nfet_01v8[id]\"",
                      f"echo \"ref {reference:g} unit_{ring}_vd = $&drain_{ring}\""]
        lines += ["let gate = v(xdut.vbn)", f"echo \"ref {reference:g} vbn = $&gate\"", "destroy"]
    lines += [f"alter iref dc = {REFERENCES_UA[0]}u",
              numerics.transient(STOP_NS), f"wrdata table_die.txt {saved}", "destroy all"]
    return deck + numerics.control(saved, "\n".join(lines))


def read_operating(log):
    values = {}
    for reference in REFERENCES_UA:
        for name in ("unit_a_id", "unit_a_vd", "unit_b_id", "unit_b_vd", "vbn"):
            found = re.findall(rf"^ref {reference:g} {name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
            if len(found) != 1:
                raise ValueError(f"{name} at {reference:g} uA is missing from the die's log")
            values[reference, name] = float(found[0])
    return values


def unit_device(netlist):
    """The model and parameters of the unit's source device in the cells."""
    for line in spice.subckt_lines(netlist, "noriq_unit"):
        fields = line.split()
        if len(fields) > 5 and fields[0][:1].upper() == "X" and fields[2].upper() == "VBN":
            return " ".join(fields[5:])
    raise ValueError("noriq_unit has no device with its gate on VBN")


NOMINAL = """* Noriq unit source without mismatch, at the die's biases

.include {header}
{devices}

.control
set num_threads=1
op
{prints}
.endc
.end
"""


def nominal_units(header, netlist, folder, operating):
    """Drain current and gm of a unit without mismatch at each read bias."""
    card = unit_device(netlist)
    devices, prints = [], []
    # Both units are held to one nominal at the mean of their drain voltages,
    # so the cascodes' own share of the difference, through each source's
    # drain voltage, stays in the units' parts.
    for index, (reference, ring) in enumerate((r, g) for r in REFERENCES_UA for g in "ab"):
        drain = (operating[reference, "unit_a_vd"] + operating[reference, "unit_b_vd"]) / 2
        devices += [f"VG{index} G{index} 0 {operating[reference, 'vbn']:.9g}",
                    f"VD{index} D{index} 0 {drain:.9g}",
                    f"XM{index} D{index} G{index} 0 0 {card}"]
        prints += [f"echo \"nominal {index} id = $&@m.xm{index}.msky130_fd_pr__nfet_01v8[id]\"",
                   f"echo \"nominal {index} gm = $&@m.xm{index}.msky130_fd_pr__nfet_01v8[gm]\""]
    log, cpu = spice.run_log(folder, "unit_nominal.sp",
                             NOMINAL.format(header=header, devices="\n".join(devices),
                                            prints="\n".join(prints)))
    result = {}
    for index, (reference, ring) in enumerate((r, g) for r in REFERENCES_UA for g in "ab"):
        for name in ("id", "gm"):
            found = re.findall(rf"^nominal {index} {name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
            if len(found) != 1:
                raise ValueError(f"the nominal unit's {name} is missing from its log")
            result[reference, ring, name] = float(found[0])
    return result, cpu


def split(operating, nominal, ring):
    """Threshold shift (V) and beta error (fraction) of one unit from its two reads.

    ln(I / I_nominal) = beta - (gm/Id) dVt at each reference, with gm/Id of
    the unit without mismatch there.
    """
    ratios, weights = [], []
    for reference in REFERENCES_UA:
        ratios.append(math.log(abs(operating[reference, f"unit_{ring}_id"])
                               / abs(nominal[reference, ring, "id"])))
        weights.append(nominal[reference, ring, "gm"] / abs(nominal[reference, ring, "id"]))
    shift = (ratios[0] - ratios[1]) / (weights[1] - weights[0])
    beta = ratios[0] + weights[0] * shift
    return shift, beta, weights[0]


def ring_offset(table):
    """The die's rings' own offset, half of straight plus crossed (log ratio)."""
    t = waves.vector(table, "time")
    threshold = waves.vector(table, "xdut.vmid")
    ratio = {}
    for name, release, stop in (("straight", RELEASE_STRAIGHT, STOP_STRAIGHT),
                                ("crossed", RELEASE_CROSSED, STOP_NS)):
        start = (release + READ_AFTER_NS) * 1e-9
        frequency = [waves.ring_frequency_periods(t, [waves.vector(table, node) for node in ring],
                                                  threshold, start, stop * 1e-9, PERIODS)
                     for ring in (RING_A, RING_B)]
        ratio[name] = math.log(frequency[0] / frequency[1])
    return (ratio["straight"] + ratio["crossed"]) / 2, ratio

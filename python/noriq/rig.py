# ----------------------------------------------------------------------------
# rig.py  The VCO pair rig: bias, arrays, crossing, VCO pair and sampler
# ----------------------------------------------------------------------------
#
# The pair, numerics and pull benches share this rig. Each phase of a bench is
# its own transient in one ngspice run: the phase's switches and reference are
# set, the operating point is found with RUN low (rings stopped, load loops
# settled), RUN rises at RELEASE_NS and the rings are measured from
# RELEASE_NS + START_NS to the phase's end. The netlist is read once.

import re
from pathlib import Path

from . import numerics, spice

RELEASE_NS = 5
SWITCHES   = ("aa", "bb", "ab", "ba")
UNITS      = 128
IREF_UA    = 10.0

RING_A = [f"pa{i}" for i in range(5)]
RING_B = [f"pb{i}" for i in range(5)]
# The SAFF inputs: each ring node through the sampler's buffer, inverted.
SAFF_IN_A = [f"xs.ba{i}" for i in range(5)]
SAFF_IN_B = [f"xs.bb{i}" for i in range(5)]

DECK = """* Noriq VCO pair rig, {title}

.include {header}
.include {netlist}
.include {arrays_include}

* sampler, the ring monitors as their loads on the ring nodes
{sampler}

* supply and reference, 10 uA from 1 Mohm
VDD  VDD  0 {{vdd}}
IREF VDD  IREF {iref}u
RREF VDD  IREF 1meg
XB   IREF VBN VBNC VMID VDD 0 noriq_bias

* unit arrays, pair 0 selected through a logic driver's resistance
VSEL DSEL 0 0
RSEL DSEL SEL0 1k
VDES DDES 0 {{vdd}}
RDES DDES SELX 1k
{arrays}

* crossing, each switch driven on its own from a level that each phase sets
{switches}
XC OA OB IA IB SAA SBB SAB SBA VDD 0 noriq_cross

* VCO pair, RUN from a logic driver, low at the operating point
VRUN RUND 0 pwl(0 0 {release}n 0 {rise}n {{vdd}})
RRUN RUND RUN 1k
XV IA IA IB IB RUN VBN PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4 VDD 0 noriq_vcopair

* sampler, clock through 500 ohm with 1 ns edges, or held low
VCLK CLKD 0 {clock}
RCLK CLKD CLK 500
XS CLK VMID PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4
+ QA0 QA1 QA2 QA3 QA4 QB0 QB1 QB2 QB3 QB4
+ MA0 MA1 MA2 MA3 MB0 MB1 MB2 MB3 VDD 0 {sampler_name}

* flip-flop inputs of the sequencer, about 2 fF each
{flop_loads}

{control}"""

CLOCK_RUNNING = "pulse(0 {vdd} 25n 1n 1n 24n 50n)"
CLOCK_LOW     = "0"


def arrays(full):
    if full:
        select = " ".join(["SEL0"] + ["SELX"] * (UNITS - 1))
        return "\n".join(f"X{name} {out} VBN VBNC 0 {select} noriq_array"
                         for name, out in (("AA", "OA"), ("AB", "OB")))
    return ("XAA OA VBN VBNC 0 SEL0 SELX noriq_array_load\n"
            "XAB OB VBN VBNC 0 SEL0 SELX noriq_array_load")


def phase_commands(vdd, closed, iref_scale=1.0):
    """Control lines that set the switches and the reference of one phase."""
    lines = [f"alter vs{switch} dc = {vdd if switch in closed else 0}" for switch in SWITCHES]
    lines.append(f"alter iref dc = {IREF_UA * iref_scale:.9g}u")
    return lines


def deck(title, header, netlist, root, vdd, phases, stop_ns, full=False,
         clock=True, saved=None, first="", settings=None, skew_pct=None, monitors=False,
         body=None, saff_loads=False):
    """A deck that runs each phase as its own transient from its own operating point.

    phases is a list of (name, closed switches, reference scale); each phase
    writes table_<name>.txt with the saved vectors. monitors: the sampler with
    its whole ring monitors, else with their loads (monitor_load). body, when
    given, takes the place of the phases' control lines. saff_loads: each SAFF
    as its input load (saff_load), for runs with the clock held low.
    """
    if saff_loads and clock:
        raise ValueError("the SAFF loads hold only while the clock is low")
    include = root / ("spice/noriq_array.spice" if full else "benches/array_load.inc")
    switches = "\n".join(f"VS{s.upper()} DS{s.upper()} 0 0\nRS{s.upper()} DS{s.upper()} S{s.upper()} 1k"
                         for s in SWITCHES)
    flops = "\n".join(f"C{name} {name} 0 2f" for name in
                      [f"QA{i}" for i in range(5)] + [f"QB{i}" for i in range(5)]
                      + [f"MA{i}" for i in range(4)] + [f"MB{i}" for i in range(4)])
    if saved is None:
        saved = " ".join(["v(vmid)"] + [f"v({node})" for node in
                                          RING_A + RING_B + SAFF_IN_A + SAFF_IN_B])
    runs = []
    for name, closed, scale in phases:
        runs.append("\n".join(phase_commands(vdd, closed, scale)))
        runs.append(numerics.transient(stop_ns, settings))
        runs.append(f"wrdata table_{name}.txt {saved}\ndestroy")
    array_lines = arrays(full)
    if skew_pct is not None:
        if full:
            raise ValueError("a skewed unit needs the reduced arrays")
        array_lines = (skewed_array_load(root, netlist, skew_pct) + "\n"
                       + array_lines.replace("SELX noriq_array_load\nXAB", "SELX noriq_array_load_skewed\nXAB"))
    if body is not None:
        runs = [body]
    control = numerics.control(saved, "\n".join(runs), first=first, settings=settings)
    if monitors:
        sampler, sampler_name = f".include {root}/spice/noriq_sampler.spice", "noriq_sampler"
    else:
        sampler, sampler_name = sampler_with_loads(root, netlist), "noriq_sampler_loads"
    if saff_loads:
        sampler = saff_load(netlist) + "\n" + re.sub(r"\bnoriq_saff\s*$", "noriq_saff_load",
                                                     sampler, flags=re.MULTILINE | re.IGNORECASE)
    return DECK.format(title=title, header=header, netlist=netlist, root=root,
                       sampler=sampler, sampler_name=sampler_name, arrays_include=include,
                       iref=IREF_UA, arrays=array_lines,
                       switches=switches, release=RELEASE_NS, rise=RELEASE_NS + 1,
                       clock=(CLOCK_RUNNING if clock else CLOCK_LOW).format(vdd="{vdd}"),
                       flop_loads=flops, control=control)


# Ring A's unit is the listed unit's own subcircuit with the W of its source
# device scaled by 1 + delta, so the two units differ in nothing else and both
# follow any change of the cell. The saturated source sets the current in
# proportion to W, and the cascode passes it on.
def skewed_unit(netlist, delta):
    lines = spice.subckt_lines(netlist, "noriq_unit")
    for end in (0, -1):
        lines[end] = re.sub(r"\bnoriq_unit\b", "noriq_unit_skewed", lines[end], flags=re.IGNORECASE)

    # the source device is the one whose gate is VBN
    source = [index for index, line in enumerate(lines)
              if line[:1].upper() == "X" and len(line.split()) > 2
              and line.split()[2].upper() == "VBN"]
    if len(source) != 1:
        raise ValueError(f"{len(source)} devices of noriq_unit have their gate on VBN")
    line = lines[source[0]]
    width = re.search(r"\bw\s*=\s*([0-9.]+(?:e[-+]?[0-9]+)?)\b", line, re.IGNORECASE)
    if not width:
        raise ValueError("no plain W on the source device of noriq_unit")
    scaled = float(width.group(1)) * (1 + delta / 100)
    lines[source[0]] = line[:width.start(1)] + f"{scaled:.9g}" + line[width.end(1):]
    return "\n".join(lines)


def skewed_array_load(root, netlist, delta):
    """Array A's reduced load with its selected unit skewed by delta percent."""
    load = (Path(root) / "benches/array_load.inc").read_text()
    load = re.sub(r"\bnoriq_array_load\b", "noriq_array_load_skewed", load)
    load = re.sub(r"\bnoriq_unit\b", "noriq_unit_skewed", load)
    return skewed_unit(Path(netlist), delta) + "\n" + load


# A ring monitor loads its ring node through its input inverter and the other
# ring's node through its dummy; the divider behind them toggles at the ring's
# rate on an ideal supply and reaches no ring node. So the rig keeps each
# monitor's five inverter pairs, the cell's own devices, and lumps the sixteen
# transmission-gate devices on each clock phase into one nfet and one pfet of
# the same size, m = 8 each, their channels on the rails: an estimate of the
# clock phases' load, two inverters away from the ring. The divider is about a
# third of the rig's devices (CPU time record); the pair equivalence record
# compares the rig with whole monitors.
FRONT_NETS = ("INB", "CKP", "CKN", "DB", "DC")
LOAD = """XL{phase}N VSS {phase} VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=8 mult=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL{phase}P VDD {phase} VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=8 mult=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42"""


def monitor_load(netlist):
    """The ring monitor's inverters from netlist, as subcircuit noriq_monitor_load."""
    lines = spice.subckt_lines(netlist, "noriq_monitor")
    ports = lines[0].split()[2:]
    if [p.upper() for p in ports] != ["IN", "DUMMY", "M0", "M1", "M2", "M3", "VDD", "VSS"]:
        raise ValueError(f"noriq_monitor has ports {' '.join(ports)}")
    devices = [line for line in lines if line[:1].upper() == "X"]
    kept = [line for line in devices if line.split()[1].upper() in FRONT_NETS]
    gates = [line for line in devices if line not in kept
             and line.split()[2].upper() in ("CKP", "CKN")]
    if len(kept) != 10 or len(gates) != 32:
        raise ValueError(f"noriq_monitor has {len(kept)} inverter devices and "
                         f"{len(gates)} clock-phase gates, not 10 and 32")
    outputs = [f"R{port} {port} VSS 1meg" for port in ports[2:6]]   # the divider's outputs, held low
    loads = [LOAD.format(phase=phase) for phase in ("CKP", "CKN")]
    return "\n".join([f".subckt noriq_monitor_load {' '.join(ports)}"] + kept + loads
                      + outputs + [".ends noriq_monitor_load"])


def sampler_with_loads(root, netlist):
    """The sampler cell with its two monitors as noriq_monitor_load."""
    text = (Path(root) / "spice/noriq_sampler.spice").read_text()
    text, renamed = re.subn(r"^(\.subckt\s+)noriq_sampler\b", r"\1noriq_sampler_loads", text,
                            flags=re.MULTILINE | re.IGNORECASE)
    text = re.sub(r"^(\.ends\s+)noriq_sampler\b", r"\1noriq_sampler_loads", text,
                  flags=re.MULTILINE | re.IGNORECASE)
    text, swapped = re.subn(r"\bnoriq_monitor\s*$", "noriq_monitor_load", text,
                            flags=re.MULTILINE | re.IGNORECASE)
    if renamed != 1 or swapped != 2:
        raise ValueError("noriq_sampler.spice no longer holds one sampler with two monitors")
    return monitor_load(netlist) + "\n" + text


# With the clock held low each SAFF sits in precharge: its tail is off and
# the input pair's drains are at VDD. The ring-node buffer then sees the
# input device and its kickback dummy, which the load keeps with the tail and
# the other input; the latch and output stages reach no ring node. The model's
# characterisation runs on this load, a third of the rig's devices fewer.
SAFF_KEPT = ("XMTAIL", "XMINP", "XMINN", "XMKP", "XMKN")


def saff_load(netlist):
    """The SAFF's input devices from netlist, as subcircuit noriq_saff_load."""
    lines = spice.subckt_lines(netlist, "noriq_saff")
    ports = lines[0].split()[2:]
    if [p.upper() for p in ports] != ["CLK", "INP", "INN", "Q", "VDD", "VSS"]:
        raise ValueError(f"noriq_saff has ports {' '.join(ports)}")
    kept = [line for line in lines if line.split()[0].upper() in SAFF_KEPT]
    if len(kept) != len(SAFF_KEPT):
        raise ValueError(f"noriq_saff holds {len(kept)} of its {len(SAFF_KEPT)} input devices")
    precharged = [re.sub(r"^(\S+\s+)(DP|DN)\b", r"\1VDD", line, flags=re.IGNORECASE)
                  for line in kept]
    return "\n".join([f".subckt noriq_saff_load {' '.join(ports)}"] + precharged
                      + ["RQ Q VSS 1meg", ".ends noriq_saff_load"])

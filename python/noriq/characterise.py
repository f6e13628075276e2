# ----------------------------------------------------------------------------
# characterise.py  Corner weights of the pair model from block runs
# ----------------------------------------------------------------------------
#
# Two ngspice runs on the pair rig without mismatch, with the sample clock held
# low and each SAFF as its input load. In the first, at each supply and
# temperature point the load loops settle at an operating point with RUN low,
# the rings are released with ring A's unit wider by SKEW_PCT, and both rings
# are read after a settle time, once the load loop has settled. The
# operating point gives the unit's gm/Id and the gate lines' noise. The second
# runs the pair straight and crossed at the corner's own point, for the
# systematic offset's two parts.

import math
import re
from pathlib import Path

import numpy as np

from . import dies, numerics, rig, spice, waves

SUPPLIES     = (1.8, 1.62, 1.98)
TEMPERATURES = (27, -40, 85)
ENROLL       = (1.8, 27)

# A 4% skew sets a beat of about 5 MHz. The grid reads a shorter window than
# the single point of the whole-circuit bench, within the model bench's CPU
# time; the model record compares both with a long settled window.
SKEW_PCT = 4.0
GRID     = {"settle_ns": 100, "window_ns": 60}
SINGLE   = {"settle_ns": 130, "window_ns": 90}
# the whole-circuit count's own span: 25 ns after release to its 101st sample
SPAN     = {"settle_ns": 25, "window_ns": 5025}


def stop_ns(timing):
    return rig.RELEASE_NS + timing["settle_ns"] + timing["window_ns"] + 6

# .noise of the gate lines; KLU breaks it, so the sparse solver runs it
NOISE_SWEEP = "dec 10 10 100meg"
WHITE_BAND  = (1e6, 3.2e6)
BOLTZMANN   = 1.380649e-23
GAMMA       = 1.0

UNIT   = "@m.xab.xu.xms.msky130_fd_pr__nfet_01v8"
SKEWED = "@m.xaa.xu.xms.msky130_fd_pr__nfet_01v8"

SAVED = " ".join(["v(vmid)"] + [f"v({node})" for node in rig.RING_A + rig.RING_B
                                 + rig.SAFF_IN_A + rig.SAFF_IN_B])


def grid():
    """Supply and temperature points, the enrollment point first."""
    points = [ENROLL]
    points += [(vdd, temp) for temp in TEMPERATURES for vdd in SUPPLIES if (vdd, temp) != ENROLL]
    return points


def nominal_header(header, folder):
    """A copy of the corner's header that draws no mismatch."""
    text = Path(header).read_text()
    text, count = re.subn(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)1\b", r"\g<1>0", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    path = Path(folder) / "header_nominal.spice"
    path.write_text(text)
    return path


def gate_devices(netlist):
    """Ring B's load PMOS and NMOS diode in the VCO pair, as device names for ngspice."""
    first = {}
    for name, group, _ in dies.ring_devices(netlist):
        first.setdefault(group, name)
    return (f"@m.xv.{first['load']}.msky130_fd_pr__pfet_01v8",
            f"@m.xv.{first['diode']}.msky130_fd_pr__nfet_01v8")


def body(points, load, diode, stop):
    lines = []
    for index, (vdd, temp) in enumerate(points):
        lines += [
            f"* point {index}: {vdd} V, {temp} C",
            f"option temp = {temp}",
            f"alter vdd dc = {vdd}",
            f"alter vdes dc = {vdd}",
            f"alter @vrun[pwl] = [ 0 0 {rig.RELEASE_NS}n 0 {rig.RELEASE_NS + 1}n {vdd} ]",
        ]
        lines += rig.phase_commands(vdd, ("aa", "bb"))
        lines += [
            "option klu",
            "op",
            f"echo \"point {index} unit_gm = $&{UNIT}[gm]\"",
            f"echo \"point {index} unit_id = $&{UNIT}[id]\"",
            f"echo \"point {index} skewed_id = $&{SKEWED}[id]\"",
            f"echo \"point {index} load_gm = $&{load}[gm]\"",
            f"echo \"point {index} load_id = $&{load}[id]\"",
            f"echo \"point {index} diode_gm = $&{diode}[gm]\"",
            f"echo \"point {index} diode_id = $&{diode}[id]\"",
            "destroy",
            "option sparse",
            "delete all",
        ]
        # noise writes its spectrum to the plot before its totals
        for name, output in (("vp", "v(xv.vpb)"), ("vn", "v(xv.vnb)"), ("vd", "v(xv.vpb,xv.vnb)")):
            lines += [f"noise {output} vnoise {NOISE_SWEEP}",
                      "setplot previous",
                      f"wrdata noise_{index}_{name}.txt onoise_spectrum",
                      "destroy all"]
        lines += [
            f"save {SAVED}",
            "option klu",
            numerics.transient(stop),
            f"wrdata table_{index}.txt {SAVED}",
            "destroy all",
        ]
    return "\n".join(lines)


def read_noise(path):
    with open(path) as handle:
        first = handle.readline().split()
    try:
        [float(value) for value in first]
        skip = 0
    except ValueError:
        skip = 1
    rows = np.loadtxt(path, ndmin=2, skiprows=skip)
    if rows.shape[1] != 2 or rows.shape[0] < 10 or not np.isfinite(rows).all():
        raise ValueError(f"{path}: not a noise spectrum")
    return rows[:, 0], rows[:, 1] ** 2


def operating(log, index, name):
    found = re.findall(rf"^point {index} {name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"point {index}: {name} is missing from the log")
    return float(found[0])


def jitter_rate(frequency, density_y, f0, stage_density):
    """Variance rate of one ring's phase in steps^2/s, from the white floor.

    The fractional frequency noise of the gate lines is taken at its floor
    between WHITE_BAND; flicker below it is left out, so the estimate is
    low for long intervals. Each stage's starving device adds its own white
    noise on its own edges, which sums like a common noise of one device.
    """
    band = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if not band.any():
        raise ValueError("the noise sweep misses the white band")
    floor = float(np.median(density_y[band]))
    return (10 * f0) ** 2 * (floor + stage_density) / 2, floor


def systematic(nominal, netlist, folder, root, vdd, temp, timing=GRID):
    """Log ratios of ring A to ring B straight and crossed, without skew."""
    stop = stop_ns(timing)
    phases = [("straight", ("aa", "bb")), ("crossed", ("ab", "ba"))]
    lines = [f"option temp = {temp}"]
    for name, closed in phases:
        lines += rig.phase_commands(vdd, closed)
        lines += [numerics.transient(stop), f"wrdata table_{name}.txt {SAVED}", "destroy all"]
    deck = rig.deck("pair model systematic offset", nominal, netlist, root, vdd, [], stop,
                    clock=False, saved=SAVED, body="\n".join(lines), saff_loads=True)
    tables, _, cpu = spice.run_phases(folder, "systematic.sp", deck,
                                      [name for name, _ in phases], stop)
    start = (rig.RELEASE_NS + timing["settle_ns"]) * 1e-9
    window = (start, start + timing["window_ns"] * 1e-9)
    ratio = {}
    for name, _ in phases:
        table = tables[name]
        t = waves.vector(table, "time")
        vmid = waves.vector(table, "vmid")
        f_a = waves.ring_frequency(t, [waves.vector(table, n) for n in rig.RING_A], vmid, *window)
        f_b = waves.ring_frequency(t, [waves.vector(table, n) for n in rig.RING_B], vmid, *window)
        ratio[name] = math.log(f_a / f_b)
    return ratio["straight"], ratio["crossed"], cpu


def characterise(header, netlist, folder, root, corner_vdd, corner_temp, points=None,
                 timing=None):
    """Weights at every grid point, keyed as the model's weights file.

    points, when given, replaces the grid, and the systematic offset is then
    left at zero without its runs.
    """
    folder = Path(folder)
    load, diode = gate_devices(netlist)
    nominal = nominal_header(header, folder)
    timing = timing or (GRID if points is None else SINGLE)
    stop = stop_ns(timing)
    if points is None:
        points = grid()
        straight, crossed, cpu_systematic = systematic(nominal, netlist, folder, root,
                                                       corner_vdd, corner_temp)
    else:
        straight = crossed = cpu_systematic = 0.0

    control = body(points, load, diode, stop)
    deck = rig.deck("pair model weights", nominal, netlist, root, ENROLL[0], [], stop,
                    clock=False, saved=SAVED, skew_pct=SKEW_PCT, body=control,
                    saff_loads=True)
    deck = deck.replace("* supply and reference", "VNOISE NOISE 0 0 ac 1\nRNOISE NOISE 0 1k\n\n* supply and reference", 1)
    tables, log, cpu = spice.run_phases(folder, "weights.sp", deck,
                                        [str(index) for index in range(len(points))], stop)

    start = (rig.RELEASE_NS + timing["settle_ns"]) * 1e-9
    window = (start, start + timing["window_ns"] * 1e-9)
    result = []
    for index, (vdd, temp) in enumerate(points):
        table = tables[str(index)]
        t = waves.vector(table, "time")
        vmid = waves.vector(table, "vmid")
        ring_a = [waves.vector(table, node) for node in rig.RING_A]
        ring_b = [waves.vector(table, node) for node in rig.RING_B]
        try:
            f_skewed = waves.ring_frequency(t, ring_a, vmid, *window)
            f0 = waves.ring_frequency(t, ring_b, vmid, *window)
            boundary_a = np.cumsum(waves.step_widths(
                t, [waves.vector(table, n) for n in rig.SAFF_IN_A], vmid, *window))
            boundary_b = np.cumsum(waves.step_widths(
                t, [waves.vector(table, n) for n in rig.SAFF_IN_B], vmid, *window))
        except ValueError as error:
            raise ValueError(f"point {index} ({vdd} V, {temp} C): {error}") from error
        # The wider unit's current is read, since the kit's threshold depends on
        # W: at ss a 4% wider unit carries 4.6% more current.
        unit_gm, unit_id = operating(log, index, "unit_gm"), operating(log, index, "unit_id")
        skewed_id = operating(log, index, "skewed_id")
        sensitivity = (math.log(f_skewed / f0) - straight) / math.log(skewed_id / unit_id)

        load_w = operating(log, index, "load_gm") / abs(operating(log, index, "load_id"))
        diode_w = operating(log, index, "diode_gm") / abs(operating(log, index, "diode_id"))

        # fractional frequency noise of the gate lines: d ln f is half of each
        # starving current's, which VP lowers and VN raises
        frequency, s_p = read_noise(folder / f"noise_{index}_vp.txt")
        _, s_n = read_noise(folder / f"noise_{index}_vn.txt")
        _, s_d = read_noise(folder / f"noise_{index}_vd.txt")
        cross = (s_p + s_n - s_d) / 2
        a, b = -0.5 * load_w, 0.5 * diode_w
        density_y = a * a * s_p + b * b * s_n + 2 * a * b * cross
        kelvin = temp + 273.15
        stage = 4 * BOLTZMANN * kelvin * GAMMA * load_w / abs(unit_id)
        rate, floor = jitter_rate(frequency, density_y, f0, stage)

        result.append({
            "vdd": vdd, "temp": temp, "f0_hz": f0, "sensitivity": sensitivity,
            "gm_id": unit_gm / abs(unit_id), "unit_id": abs(unit_id),
            "boundary_a": boundary_a, "boundary_b": boundary_b,
            "jitter_ring": rate, "noise_floor": floor, "stage_noise": stage,
            "load_gm_id": load_w, "diode_gm_id": diode_w,
            "ring_a_offset": (straight + crossed) / 2,
            "array_b_offset": -(straight - crossed) / 2 / sensitivity,
        })
    return result, cpu + cpu_systematic

# ----------------------------------------------------------------------------
# dies.py  Mismatch dies of the pair model, drawn in numpy
# ----------------------------------------------------------------------------
#
# Each die holds a threshold and a beta term for every unit of both arrays and
# one offset for each ring. The draw follows the kit's mismatch slopes for the
# device's size. The sign-off header's device models apply the threshold draw
# alone (delvto, with its small-geometry factor), so the dies that the rows use
# draw the threshold only; the kit's per-device mismatch files also list toxe,
# voff and nfactor slopes, and ALL_SLOPES draws them too, as a threshold shift
# (voff, nfactor) and a beta error (toxe), for the units' sigma that silicon
# with those terms would give.

import re
from pathlib import Path

import numpy as np

from . import spice

UNITS = 128

#                 vth0       toxe       voff    nfactor   (per sqrt(W L), um)
ALL_SLOPES = {
    "nfet": (3.356e-3, 3.443e-3, 7.0e-3, 0.0),
    "pfet": (5.856e-3, 4.443e-3, 0.0,    0.1),
}
SIMULATED = {
    "nfet": (3.356e-3, 0.0, 0.0, 0.0),
    "pfet": (5.856e-3, 0.0, 0.0, 0.0),
}

# the small-geometry factor of delvto in the kit's device models
GEOMETRY = {
    "nfet": lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999),
    "pfet": lambda w, l: (0.0230 * 8 / l + 0.9770) * (0.028 * 7 / w + 0.972) * (0.0005 * 56 / (w * l) + 0.9995),
}

# nfactor scales the subthreshold slope; near the units' gm/Id it acts as a
# threshold shift of about n vT per unit of nfactor, taken at 27 C
THERMAL_VOLTAGE = 0.0259


def sigmas(kind, width, length, slopes=SIMULATED):
    """Sigma of the threshold (V) and of beta (fraction) of one device."""
    vth0, toxe, voff, nfactor = slopes[kind]
    root = np.sqrt(width * length)
    threshold = np.sqrt((vth0 * GEOMETRY[kind](width, length)) ** 2 + voff ** 2
                        + (nfactor * THERMAL_VOLTAGE) ** 2) / root
    return threshold, toxe / root


# ----------------------------------------------------------------------------
# VCO pair devices
# ----------------------------------------------------------------------------

GROUPS = ("load", "copy", "starve_p", "diode", "starve_n")


def ring_devices(netlist):
    """Ring B's mirror and starving devices in the VCO pair as (instance, group, W L in um^2).

    Groups follow the gate lines: on VP the load (to IB), the copy (to VN)
    and the starving PMOS; on VN the diode and the starving NMOS.
    """
    devices = []
    for line in spice.subckt_lines(netlist, "noriq_vcopair"):
        fields = line.split()
        if len(fields) < 6 or fields[0][:1].upper() != "X":
            continue
        drain, gate, source = (name.lower() for name in fields[1:4])
        model = fields[5].lower()
        size = dict(re.findall(r"\b([wl])\s*=\s*([0-9.]+(?:e[-+]?\d+)?)", line.lower()))
        if "w" not in size or "l" not in size:
            continue
        ends = (drain, source)
        if model.endswith("pfet_01v8") and gate == "vpb":
            group = "load" if "ib" in ends else "copy" if "vnb" in ends else "starve_p"
        elif model.endswith("nfet_01v8") and gate == "vnb":
            group = "diode" if "vnb" in ends else "starve_n"
        else:
            continue
        devices.append((fields[0].lower(), group, float(size["w"]) * float(size["l"])))
    missing = [group for group in GROUPS if group not in {device[1] for device in devices}]
    if missing:
        raise ValueError(f"noriq_vcopair has no {', '.join(missing)} device on ring B's gate lines")
    return devices


def ring_groups(netlist):
    """Total W L in um^2 of each group of ring_devices."""
    area = dict.fromkeys(GROUPS, 0.0)
    for _, group, wl in ring_devices(netlist):
        area[group] += wl
    return area


def ring_sigma(area, load_gm_id, diode_gm_id, slopes=SIMULATED):
    """Sigma of one ring's fractional frequency from its mirror and starving devices.

    The ring's frequency follows the mean of its PMOS and NMOS starving
    currents: d ln f = wp dVt(load) - wp/2 (dVt(copy) + dVt(starving PMOS))
    - wn/2 (dVt(starving NMOS) - dVt(diode)), each group's threshold the mean
    over its fingers. The follower and the inverters are left out.
    """
    def threshold(kind, wl):
        vth0, _, voff, nfactor = slopes[kind]
        return np.sqrt(vth0 ** 2 + voff ** 2 + (nfactor * THERMAL_VOLTAGE) ** 2) / np.sqrt(wl)

    wp, wn = load_gm_id, diode_gm_id
    variance = (wp ** 2 * threshold("pfet", area["load"]) ** 2
                + wp ** 2 / 4 * (threshold("pfet", area["copy"]) ** 2 + threshold("pfet", area["starve_p"]) ** 2)
                + wn ** 2 / 4 * (threshold("nfet", area["starve_n"]) ** 2 + threshold("nfet", area["diode"]) ** 2))
    return float(np.sqrt(variance))


# ----------------------------------------------------------------------------
# Dies
# ----------------------------------------------------------------------------

def draw(rng, count, unit_size, ring, slopes=SIMULATED):
    """count dies: threshold (V) and beta (fraction) of every unit, ring offsets."""
    width, length = unit_size
    threshold, beta = sigmas("nfet", width, length, slopes)
    return {
        "dvt_a":  rng.normal(0.0, threshold, (count, UNITS)),
        "beta_a": rng.normal(0.0, beta, (count, UNITS)) if beta > 0 else np.zeros((count, UNITS)),
        "dvt_b":  rng.normal(0.0, threshold, (count, UNITS)),
        "beta_b": rng.normal(0.0, beta, (count, UNITS)) if beta > 0 else np.zeros((count, UNITS)),
        "ring":   rng.normal(0.0, ring, (count, 2)),
    }


def pair_sigma(dies, sensitivity, gm_id):
    """Sigma in % of the units' fractional frequency difference, all pairs of all dies."""
    error_a = dies["beta_a"] - gm_id * dies["dvt_a"]
    error_b = dies["beta_b"] - gm_id * dies["dvt_b"]
    return float(100 * sensitivity * np.std(error_a - error_b))


def write(path, dies):
    """The dies file of the pair model."""
    lines = [f"dies {len(dies['ring'])}"]
    for index in range(len(dies["ring"])):
        lines.append(f"die {index}")
        lines.append("ring_offset " + " ".join(f"{value:.9e}" for value in dies["ring"][index]))
        for name in ("dvt_a", "beta_a", "dvt_b", "beta_b"):
            lines.append(name + " " + " ".join(f"{value:.9e}" for value in dies[name][index]))
    Path(path).write_text("\n".join(lines) + "\n")

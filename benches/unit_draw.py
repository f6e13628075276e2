#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# unit_draw.py  What the kit's models draw on the unit source
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from noriq import agreement, characterise, spice  # noqa: E402

DEVICES = 60
GATES_V = (0.75, 0.90, 1.05)
DRAIN_V = 0.6

DECK = """* Noriq unit source devices, {title}

.include {header}
VG G 0 {gate}
VD D 0 {drain}
{devices}

.control
set num_threads=1
{body}
.endc
.end
"""


def currents(folder, name, header, card):
    devices = "\n".join(f"XM{index} D G 0 0 {card}" for index in range(DEVICES))
    body = []
    for gate in GATES_V:
        body += [f"alter vg dc = {gate}", "op"]
        body += [f"echo \"{gate} {index} $&@m.xm{index}.msky130_fd_pr__nfet_01v8[id] "
                 f"$&@m.xm{index}.msky130_fd_pr__nfet_01v8[gm]\"" for index in range(DEVICES)]
        body.append("destroy")
    log, _ = spice.run_log(folder, f"{name}.sp",
                           DECK.format(title=name, header=header, gate=GATES_V[0], drain=DRAIN_V,
                                       devices=devices, body="\n".join(body)))
    rows = re.findall(r"^([0-9.]+) (\d+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(rows) != DEVICES * len(GATES_V):
        raise ValueError(f"{name}.log holds {len(rows)} of {DEVICES * len(GATES_V)} readings")
    current = np.array([float(row[2]) for row in rows]).reshape(len(GATES_V), DEVICES)
    gm = np.array([float(row[3]) for row in rows]).reshape(len(GATES_V), DEVICES)
    return current, gm


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        if not spice.mismatch(header):
            sys.exit("unit_draw: the run needs a mismatch sample (--samples 2 or more)")
        card = agreement.unit_device(netlist)
        drawn, _ = currents(folder, "drawn", header, card)
        nominal, gm = currents(folder, "nominal", characterise.nominal_header(header, folder), card)
    except (OSError, ValueError, spice.RunError) as error:
        sys.exit(f"unit_draw: {error}")

    # ln(I / I_nominal) = beta - (gm/Id) dVt at each gate voltage
    weights = gm[:, 0] / nominal[:, 0]
    ratios = np.log(drawn / nominal)
    system = np.stack([np.ones(len(GATES_V)), -weights], axis=1)
    (beta, shift), residual, _, _ = np.linalg.lstsq(system, ratios, rcond=None)
    fit = np.abs(system @ np.stack([beta, shift]) - ratios).max()

    print(f"devices = {DEVICES}")
    for gate, weight in zip(GATES_V, weights):
        print(f"gm_id_{gate:.2f}v = {weight:.3f}")
    print(f"sigma_threshold_mv = {1e3 * shift.std(ddof=1):.4f}")
    print(f"sigma_beta_pct = {100 * beta.std(ddof=1):.4f}")
    print(f"fit_residual_pct = {100 * fit:.4f}")
    print(f"mean_threshold_mv = {1e3 * shift.mean():.4f}")
    print(f"correlation = {np.corrcoef(beta, shift)[0, 1]:.4f}")
    if not math.isfinite(shift.std()):
        sys.exit("unit_draw: the fit did not converge")


if __name__ == "__main__":
    main()

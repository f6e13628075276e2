#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# numerics.py  Does a ring's simulated frequency follow its unit current?
# ----------------------------------------------------------------------------
#
# Ring A alone on the pair rig, its reference current (and so its unit
# current) scaled through -0.3% to +0.3% in 0.1% steps, each point its own
# ngspice run from its own operating point. With the sample clock held low
# the rings sit near 120 MHz at tt; with it running they are set about 8% lower
# by the reference, midway between the clock's harmonics at 100 and 120 MHz,
# so that the sweep sees the numerics and not the pull (the pull bench looks
# at the harmonic itself). A pair run (straight, crossed, each ring alone)
# with the clock running gives the figures that the pair bench reads.
#
#   numerics.py --settings chosen|reference   one set, in $SIGNOFF_DIR
#   numerics.py --settings reference --running=-0.2,-0.1
#                                             only those clock-running points
#   numerics.py --compare FOLDER              the record's table and checks
#
# The set's results go to build/numerics/SETTINGS.json (SETTINGS_running.json
# for --running) for --compare. A step of the clock-running sweep that the
# chosen set holds is run again on the reference, to tell the numerics from
# the sample clock's own pull.

import argparse
import concurrent.futures
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from noriq import numerics, rig, spice, waves  # noqa: E402

SCALES    = [-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3]   # percent of the unit current
RUNNING   = 0.92        # reference scale for the clock-running sweep, ring near 110 MHz
START_NS  = 400         # after release: the load loop has settled (numerics record)
WINDOW_NS = 2000        # a 0.1% step against a period scatter of about 0.1%
PAIR_NS   = 600         # each phase of the pair run, from release
SKEW_PCT  = 1.0         # array A's unit wider, for differences that compare
WINDOWS   = ((50, 100), (50, 300), (300, 300))   # start and length from release, ns
PHASES    = [("straight", ("aa", "bb")), ("crossed", ("ab", "ba")),
             ("alone_a", ("aa",)), ("alone_b", ("ab",))]


def frequencies(folder, name, start_ns, stop_ns):
    table = waves.read_table(folder / f"table_{name}.txt")
    t = waves.vector(table, "time")
    vmid = waves.vector(table, "vmid")
    found = {}
    for ring, nodes in (("a", rig.RING_A), ("b", rig.RING_B)):
        try:
            found[ring] = waves.ring_frequency(t, [waves.vector(table, n) for n in nodes],
                                               vmid, start_ns * 1e-9, stop_ns * 1e-9)
        except ValueError:
            pass        # a ring that does not run in this phase
    return found


def run_point(settings, vdd, folder, name, phases, stop_ns, clock, skew):
    folder.mkdir(parents=True, exist_ok=True)
    deck = rig.deck(name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    ROOT, vdd, phases, stop_ns, clock=clock, settings=settings, skew_pct=skew)
    _, _, cpu = spice.run_phases(folder, "run.sp", deck, [p[0] for p in phases], stop_ns)
    return cpu


def measure_running(settings_name, jobs, scales):
    """Only the clock-running points at scales, on one set."""
    settings = {"chosen": numerics.CHOSEN, "reference": numerics.REFERENCE}[settings_name]
    vdd = float(os.environ["SIGNOFF_VDD"])
    here = Path(os.environ["SIGNOFF_DIR"])
    stop = rig.RELEASE_NS + START_NS + WINDOW_NS + 15
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {scale: pool.submit(run_point, settings, vdd, here / f"running_{scale:+.1f}",
                                      "point", [("point", ("aa",), RUNNING * (1 + scale / 100))],
                                      stop, True, None)
                   for scale in scales}
        cpu = {}
        for scale, future in futures.items():
            try:
                cpu[f"running_{scale:+.1f}"] = future.result()
            except spice.RunError as error:
                sys.exit(f"numerics: running {scale:+.1f}: {error}")
    points = {}
    for scale in scales:
        found = frequencies(here / f"running_{scale:+.1f}", "point",
                            rig.RELEASE_NS + START_NS, rig.RELEASE_NS + START_NS + WINDOW_NS)
        if "a" not in found:
            sys.exit(f"numerics: ring A does not run at running {scale:+.1f}%")
        points[f"{scale:+.1f}"] = found["a"] / 1e6
        print(f"f_running_{scale:+.1f}_mhz = {found['a'] / 1e6:.4f}".replace("+", "p").replace("-", "m"))
    out = ROOT / "build/numerics"
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{settings_name}_running.json").write_text(
        json.dumps({"settings": settings, "cpu_s": cpu, "running": points}, indent=1))
    print(f"cpu_s = {sum(cpu.values()):.1f}")


def measure(settings_name, jobs):
    settings = {"chosen": numerics.CHOSEN, "reference": numerics.REFERENCE}[settings_name]
    vdd = float(os.environ["SIGNOFF_VDD"])
    here = Path(os.environ["SIGNOFF_DIR"])
    stop = rig.RELEASE_NS + START_NS + WINDOW_NS + 15
    sweeps = {"low": 1.0}
    if settings_name == "chosen":
        sweeps["running"] = RUNNING

    work = []
    for clock, base in sweeps.items():
        for scale in SCALES:
            name = f"{clock}_{scale:+.1f}"
            phases = [("point", ("aa",), base * (1 + scale / 100))]
            work.append((name, phases, stop, clock == "running", None))
    for name, skew in (("pair", None), ("pair_skew", SKEW_PCT)):
        work.append((name, [(p, closed, 1.0) for p, closed in PHASES],
                     rig.RELEASE_NS + PAIR_NS + 15, True, skew))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_point, settings, vdd, here / name, name, phases,
                                     stop_ns, clock, skew)
                   for name, phases, stop_ns, clock, skew in work}
        cpu = {}
        for name, future in futures.items():
            try:
                cpu[name] = future.result()
            except spice.RunError as error:
                sys.exit(f"numerics: {name}: {error}")

    result = {"settings": settings, "cpu_s": cpu, "sweeps": {}}
    for clock in sweeps:
        points = []
        for scale in SCALES:
            found = frequencies(here / f"{clock}_{scale:+.1f}", "point",
                                rig.RELEASE_NS + START_NS, rig.RELEASE_NS + START_NS + WINDOW_NS)
            if "a" not in found:
                sys.exit(f"numerics: ring A does not run at {clock} {scale:+.1f}%")
            points.append(found["a"] / 1e6)
        result["sweeps"][clock] = points
    # the pair phases at several windows, for the choice of the pair bench's window
    for run in ("pair", "pair_skew"):
        result[run] = {}
        for phase, _ in PHASES:
            for start, length in WINDOWS:
                found = frequencies(here / run, phase, rig.RELEASE_NS + start,
                                    rig.RELEASE_NS + start + length)
                for ring, value in found.items():
                    result[run][f"{phase}_{ring}_{start}_{length}"] = value / 1e6

    out = ROOT / "build/numerics"
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{settings_name}.json").write_text(json.dumps(result, indent=1))
    for clock, points in result["sweeps"].items():
        for scale, value in zip(SCALES, points):
            print(f"f_{clock}_{scale:+.1f}_mhz = {value:.4f}".replace("+", "p").replace("-", "m"))
    print(f"cpu_s = {sum(cpu.values()):.1f}")


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def steps(points):
    return [b - a for a, b in zip(points, points[1:])]


def pair_figures(pair, start, length):
    def f(phase, ring):
        return pair[f"{phase}_{ring}_{start}_{length}"]

    def difference(a, b):
        return 200 * (a - b) / (a + b)
    straight = difference(f("straight", "a"), f("straight", "b"))
    crossed = difference(f("crossed", "a"), f("crossed", "b"))
    return {"fa": f("straight", "a"), "fb": f("straight", "b"),
            "fa_crossed": f("crossed", "a"), "fb_crossed": f("crossed", "b"),
            "fa_alone": f("alone_a", "a"), "fb_alone": f("alone_b", "b"),
            "straight_pct": straight, "crossed_pct": crossed,
            "alone_pct": difference(f("alone_a", "a"), f("alone_b", "b"))}


def compare(folder):
    try:
        chosen = json.loads((folder / "chosen.json").read_text())
        reference = json.loads((folder / "reference.json").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"numerics: {error}")
    missed = []

    print(f"chosen:    {chosen['settings']}")
    print(f"reference: {reference['settings']}")
    ref_mean = sum(steps(reference["sweeps"]["low"])) / (len(SCALES) - 1)
    for name, result in (("reference", reference), ("chosen", chosen)):
        for clock, points in result["sweeps"].items():
            d = steps(points)
            mean = sum(d) / len(d)
            ratios = [step / mean for step in d]
            print(f"{name:9s} clock {clock:7s} MHz: " + " ".join(f"{p:.4f}" for p in points))
            print(f"{'':9s} steps MHz: " + " ".join(f"{s:.4f}" for s in d)
                  + f"  mean {mean:.4f}, each {min(ratios):.2f} to {max(ratios):.2f} of the mean")
            if name == "chosen":
                if not all(0.5 <= r <= 1.5 for r in ratios):
                    missed.append(f"a step of the {clock} sweep outside 0.5 to 1.5 of the mean")
                if abs(mean / ref_mean - 1) > 0.10:
                    missed.append(f"the {clock} sweep's mean step {mean:.4f} MHz is "
                                  f"{100 * (mean / ref_mean - 1):+.1f}% from the reference's")
    nominal = SCALES.index(0.0)
    error = 100 * (chosen["sweeps"]["low"][nominal] / reference["sweeps"]["low"][nominal] - 1)
    print(f"ring A alone, clock low, nominal: {error:+.3f}% from the reference")
    if abs(error) > 0.1:
        missed.append(f"ring A alone, clock low, is {error:+.3f}% from the reference")

    # frequencies from the pair without mismatch, differences from the pair
    # whose array A unit is SKEW_PCT wider
    for run in ("pair", "pair_skew"):
        for start, length in WINDOWS:
            c = pair_figures(chosen[run], start, length)
            r = pair_figures(reference[run], start, length)
            print(f"{run}, window {start} to {start + length} ns after release "
                  "(chosen, reference, error):")
            for key in c:
                if key.endswith("_pct"):
                    rel = 100 * (c[key] - r[key]) / max(abs(r[key]), 1e-9)
                    line = (f"  {key:13s} {c[key]:+.5f} {r[key]:+.5f}  {rel:+.1f}% of the reference, "
                            f"{c[key] - r[key]:+.5f} apart")
                    if run == "pair_skew" and abs(rel) > 2:
                        missed.append(f"{run} {key} at window {start}+{length} ns is {rel:+.1f}% off")
                else:
                    rel = 100 * (c[key] / r[key] - 1)
                    line = f"  {key:13s} {c[key]:.4f} {r[key]:.4f}  {rel:+.3f}%"
                    if abs(rel) > 0.1:
                        missed.append(f"{run} {key} at window {start}+{length} ns is {rel:+.3f}% off")
                print(line)
    # the held step of the clock-running sweep, again on the reference
    try:
        again = json.loads((folder / "reference_running.json").read_text())
    except OSError:
        again = None
        print("clock running on the reference: not run")
    except ValueError as error:
        sys.exit(f"numerics: reference_running.json: {error}")
    if again:
        print("clock running, the same points (chosen, reference, error):")
        for scale, value in again["running"].items():
            mine = chosen["sweeps"]["running"][SCALES.index(float(scale))]
            print(f"  {scale}%  {mine:.4f} {value:.4f}  {100 * (mine / value - 1):+.3f}%")
        print("CPU seconds, reference running: "
              + ", ".join(f"{k} {v:.0f}" for k, v in again["cpu_s"].items()))
    print("CPU seconds, chosen: " + ", ".join(f"{k} {v:.0f}" for k, v in chosen["cpu_s"].items()))
    print("CPU seconds, reference: " + ", ".join(f"{k} {v:.0f}" for k, v in reference["cpu_s"].items()))
    for line in missed:
        print(f"missed: {line}")
    print("numerics: " + ("checks met" if not missed else f"{len(missed)} checks missed"))
    return 1 if missed else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settings", choices=("chosen", "reference"))
    parser.add_argument("--compare", type=Path)
    parser.add_argument("--running", help="comma list of clock-running scales, alone")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("NORIQ_JOBS", "1")))
    args = parser.parse_args()
    if args.compare:
        sys.exit(compare(args.compare))
    if not args.settings:
        sys.exit("numerics: give --settings or --compare")
    if args.running:
        try:
            scales = [float(x) for x in args.running.split(",")]
        except ValueError:
            sys.exit(f"numerics: --running {args.running} is not a list of numbers")
        if not all(x in SCALES for x in scales):
            sys.exit(f"numerics: --running takes scales of {SCALES}")
        measure_running(args.settings, max(1, args.jobs), scales)
        return
    measure(args.settings, max(1, args.jobs))


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# spice.py  Batch ngspice runs of the command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from . import numerics, waves

# d_cosim prints an error and still exits 0 when it cannot load the design.
FAILED = re.compile(r"Unable to open|^\s*Error", re.MULTILINE)


def _ngspice(folder, name, log_name):
    """ngspice -b name in folder; its log, exit status and own CPU seconds.

    The CPU time is that of this one process (wait4), so runs made side by
    side in threads each get their own.
    """
    with open(folder / log_name, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / log_name).read_text(errors="replace")
    return text, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def subckt_lines(netlist, name):
    """The lines of the one subcircuit called name in netlist, continuations joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.findall(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text,
                       re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of {name} in {netlist}")
    return found[0].splitlines()


def mismatch(header):
    """True when the sign-off header draws a mismatch die."""
    text = Path(header).read_text()
    return bool(re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", text, re.MULTILINE | re.IGNORECASE))


class RunError(RuntimeError):
    """An ngspice run that failed or stopped short."""


def run_log(folder, name, deck):
    """Run deck as folder/name in batch for what it prints; return its log and CPU seconds."""
    folder = Path(folder)
    path = folder / name
    path.write_text(deck)
    log_name = path.with_suffix(".log").name
    log, returncode, cpu = _ngspice(folder, name, log_name)
    if returncode != 0 or FAILED.search(log):
        raise RunError(f"ngspice failed, see {folder / log_name}")
    return log, cpu


def control(saved, stop_ns, first=""):
    """One transient on the chosen numerics, writing the saved vectors to table.txt."""
    body = f"{numerics.transient(stop_ns)}\nwrdata table.txt {saved}"
    return numerics.control(saved, body, first=first)


def run(folder, name, deck, stop_ns):
    """Run deck as folder/name in batch; return its table, log and CPU seconds."""
    path = folder / name
    path.write_text(deck)
    (folder / "table.txt").unlink(missing_ok=True)
    log_name = path.with_suffix(".log").name

    log, returncode, cpu = _ngspice(folder, name, log_name)
    if returncode != 0 or FAILED.search(log):
        raise RunError(f"ngspice failed, see {log_name}")

    try:
        table = waves.read_table(folder / "table.txt")
        end = waves.vector(table, "time")[-1]
    except (OSError, ValueError) as error:
        raise RunError(f"no table from {name}: {error}") from error
    if end < stop_ns * 1e-9 * 0.999:
        raise RunError(f"{name} stopped at {end * 1e9:.1f} ns of {stop_ns} ns")
    return table, log, cpu


def run_phases(folder, name, deck, phases, stop_ns):
    """Run a deck of one transient a phase; return its tables, log and CPU seconds.

    Each phase writes table_<phase>.txt, and each must reach stop_ns, or its
    own entry where stop_ns maps phase names to ends.
    """
    path = folder / name
    path.write_text(deck)
    for phase in phases:
        (folder / f"table_{phase}.txt").unlink(missing_ok=True)
    log_name = path.with_suffix(".log").name

    log, returncode, cpu = _ngspice(folder, name, log_name)
    if returncode != 0 or FAILED.search(log):
        raise RunError(f"ngspice failed, see {folder / log_name}")

    tables = {}
    for phase in phases:
        try:
            table = waves.read_table(folder / f"table_{phase}.txt")
            end = waves.vector(table, "time")[-1]
        except (OSError, ValueError) as error:
            raise RunError(f"no table for phase {phase} of {name}: {error}") from error
        stop = stop_ns[phase] if isinstance(stop_ns, dict) else stop_ns
        if end < stop * 1e-9 * 0.999:
            raise RunError(f"phase {phase} of {name} stopped at {end * 1e9:.1f} ns of {stop} ns")
        tables[phase] = table
    return tables, log, cpu

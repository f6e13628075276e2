# ----------------------------------------------------------------------------
# spice.py  Batch ngspice runs of the command benches
# ----------------------------------------------------------------------------

import re
import resource
import subprocess

from . import waves

# d_cosim prints an error and still exits 0 when it cannot load the design.
FAILED = re.compile(r"Unable to open|^\s*Error", re.MULTILINE)


CONTROL = """.options klu bypass={bypass}
.control
set num_threads=1
{first}save {saved}
tran {step} {stop}n 0 {step}
rusage all
set wr_singlescale
set wr_vecnames
wrdata table.txt {saved}
.endc
.end
"""


def control(saved, step, stop_ns, first="", bypass=True):
    """Transient at a fixed maximum step, writing the saved vectors to table.txt."""
    return CONTROL.format(first=first, saved=saved, step=step, stop=stop_ns,
                          bypass=int(bypass))


class RunError(RuntimeError):
    """An ngspice run that failed or stopped short."""


def run(folder, name, deck, stop_ns):
    """Run deck as folder/name in batch; return its table, log and CPU seconds."""
    path = folder / name
    path.write_text(deck)
    (folder / "table.txt").unlink(missing_ok=True)
    log_name = path.with_suffix(".log").name

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise RunError(f"ngspice failed, see {log_name}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    try:
        table = waves.read_table(folder / "table.txt")
        end = waves.vector(table, "time")[-1]
    except (OSError, ValueError) as error:
        raise RunError(f"no table from {name}: {error}") from error
    if end < stop_ns * 1e-9 * 0.999:
        raise RunError(f"{name} stopped at {end * 1e9:.1f} ns of {stop_ns} ns")
    return table, log, cpu

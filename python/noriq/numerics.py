# ----------------------------------------------------------------------------
# numerics.py  The one set of transient numerics for every ring-frequency run
# ----------------------------------------------------------------------------
#
# The pair, lock, numerics and pull benches and the whole-circuit bench run on
# CHOSEN, so that their frequencies and differences compare. The numerics
# record in doc/ holds the sweep that chose it against REFERENCE.

# step: the maximum internal step, also the print step. trtol: truncation
# error tolerance; XSPICE devices force 1 in the whole-circuit deck, so every
# bench sets it. bypass: skips the evaluation of devices whose terminals did
# not move.
CHOSEN    = {"step": "50p",  "trtol": 1, "bypass": 0, "method": "trap"}
REFERENCE = {"step": "20p",  "trtol": 1, "bypass": 0, "method": "trap"}


def options(settings=None):
    s = settings or CHOSEN
    return f".options klu bypass={s['bypass']} trtol={s['trtol']} method={s['method']}"


def transient(stop_ns, settings=None):
    s = settings or CHOSEN
    return f"tran {s['step']} {stop_ns}n 0 {s['step']}"


CONTROL = """{options}
.control
set num_threads=1
set xtrtol={trtol}
set wr_singlescale
set wr_vecnames
{first}save {saved}
{body}
rusage all
.endc
.end
"""


def control(saved, body, first="", settings=None):
    """Control block that saves the vectors and runs body, the transients."""
    s = settings or CHOSEN
    return CONTROL.format(options=options(s), trtol=s["trtol"], first=first,
                          saved=saved, body=body)

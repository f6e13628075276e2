# ----------------------------------------------------------------------------
# rtl.py  Parameters read from the sequencer's RTL
# ----------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent


def localparam(name, source="rtl/noriq_seq.sv"):
    """An integer localparam of the RTL, so that a bench follows it."""
    text = (ROOT / source).read_text()
    found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if not found:
        raise ValueError(f"{name} not found in {source}")
    return int(found.group(1))

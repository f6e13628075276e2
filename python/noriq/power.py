# ----------------------------------------------------------------------------
# power.py  Supply split for the per-block power table
# ----------------------------------------------------------------------------

import re

# A zero-volt source between the supply and each group's own copy of it senses
# the group's current and leaves the circuit as it was.


def _cards(lines):
    """Lines joined into cards, continuation lines onto their first line."""
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.rstrip("\n"))
    return cards


def _subckt(text, name):
    """The subcircuit's cards and the text before and after them."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}\b", line, re.IGNORECASE)), None)
    if start is None:
        raise ValueError(f"no subcircuit {name}")
    end = next((i for i in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[i], re.IGNORECASE)), None)
    if end is None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return lines[:start + 1], _cards(lines[start + 1:end]), lines[end:]


def _source(pin, group):
    return f"VP{group.upper()} {pin} {pin}_{group.upper()} 0"


def split_devices(text, subckt, pin, groups):
    """Give each MOS group of subckt its own sensed copy of pin.

    groups is a list of (group, pattern): a device whose drain or source is on
    pin joins the first group whose pattern matches its other diffusion node.
    A device with both on pin stays on pin, and a device that matches no group
    is an error, so that no current leaves the table unseen. Returns the text
    and the source names by group.
    """
    head, cards, tail = _subckt(text, subckt)
    used = {}
    out = []
    for card in cards:
        tokens = card.split()
        if len(tokens) < 6 or not tokens[0][0] in "Xx" or "fet" not in tokens[5].lower():
            out.append(card)
            continue
        drain, source = tokens[1], tokens[3]
        on_pin = [drain.upper() == pin.upper(), source.upper() == pin.upper()]
        if all(on_pin) or not any(on_pin):
            out.append(card)
            continue
        other = source if on_pin[0] else drain
        group = next((g for g, pattern in groups if re.fullmatch(pattern, other, re.IGNORECASE)),
                     None)
        if group is None:
            raise ValueError(f"{tokens[0]} in {subckt} joins {pin} to {other}, which no group holds")
        tokens[1 if on_pin[0] else 3] = f"{pin}_{group.upper()}"
        used[group] = f"VP{group.upper()}"
        out.append(" ".join(tokens))
    sources = [_source(pin, group) for group in used]
    return "\n".join(head + out + sources + tail) + "\n", used


def split_instances(text, subckt, pin, instances):
    """Give each named instance of subckt its own sensed copy of pin."""
    head, cards, tail = _subckt(text, subckt)
    wanted = {name.upper() for name in instances}
    used = {}
    out = []
    for card in cards:
        tokens = card.split()
        name = tokens[0].upper() if tokens else ""
        if name not in wanted:
            out.append(card)
            continue
        nodes = [i for i, token in enumerate(tokens[1:-1], 1) if token.upper() == pin.upper()]
        if len(nodes) != 1:
            raise ValueError(f"{tokens[0]} in {subckt} has {len(nodes)} {pin} pins, not one")
        tokens[nodes[0]] = f"{pin}_{name}"
        used[name] = f"VP{name}"
        out.append(" ".join(tokens))
    missing = wanted - set(used)
    if missing:
        raise ValueError(f"{subckt} has no instance {', '.join(sorted(missing))}")
    sources = [_source(pin, name) for name in used]
    return "\n".join(head + out + sources + tail) + "\n", used

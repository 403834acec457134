"""Bench decks turned into runnable decks of one corner."""

import re
from pathlib import Path


class DeckError(ValueError):
    pass


def defined_cells(netlist_text):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, flags=re.IGNORECASE | re.MULTILINE))


def corner_deck(deck_text, header, netlist, root, parameters=None):
    """A bench deck on a corner's header and netlist, with some .param lines replaced.

    Includes of cells that the netlist defines are dropped, so a drawn cell comes from its
    extraction, as signoff does for a plain deck. parameters maps the first name of a .param
    line to the whole line that replaces it, and every one must be found.
    """
    lines = deck_text.splitlines()
    if not lines or lines[0].startswith("."):
        raise DeckError("the deck has no title line")
    cells = defined_cells(Path(netlist).read_text())
    pending = dict(parameters or {})

    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+\$ROOT/circuits/(\w+)\.spice\s*$", line, flags=re.IGNORECASE)
        if include and include[1] in cells:
            continue
        name = re.match(r"\s*\.param\s+(\w+)\s*=", line)
        if name and name[1] in pending:
            line = pending.pop(name[1])
        body.append(line.replace("$ROOT", str(root)))
    if pending:
        raise DeckError(f"the deck lacks the .param lines {', '.join(sorted(pending))}")
    while body and body[-1].strip().lower() in (".end", ""):
        body.pop()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ".end", ""])

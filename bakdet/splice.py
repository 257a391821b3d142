"""Bench-only changes to a copy of the netlist text that sign-off hands a command bench."""

import re


class SpliceError(RuntimeError):
    """The netlist does not hold the text that a splice expects."""


def subcircuit_span(text: str, cell: str) -> tuple:
    """Start and end offsets of the body of one subcircuit, from its .subckt line to its .ends line."""
    starts = [m for m in re.finditer(rf"^\.subckt\s+{re.escape(cell)}\s.*$", text, re.M | re.I)]
    if len(starts) != 1:
        raise SpliceError(f"the netlist defines {cell} {len(starts)} times, not once")
    end = re.compile(r"^\.ends\b.*$", re.M | re.I).search(text, starts[0].end())
    if end is None:
        raise SpliceError(f"{cell} has no .ends line")
    return starts[0].end(), end.start()


def splice(text: str, cell: str, rewires: dict, additions: list) -> str:
    """The text with lines of one subcircuit rewired and lines added before its .ends.

    Each key of rewires is a pattern that must match exactly one line of the subcircuit, and the line
    is rewritten by its value (re.sub, so groups may be used)."""
    begin, end = subcircuit_span(text, cell)
    body = text[begin:end]
    for pattern, replacement in rewires.items():
        compiled = re.compile(pattern, re.M | re.I)
        found = compiled.findall(body)
        if len(found) != 1:
            raise SpliceError(f"{cell}: '{pattern}' matches {len(found)} lines, not one")
        body = compiled.sub(replacement, body)
    body = body.rstrip("\n") + "\n" + "".join(line + "\n" for line in additions)
    return text[:begin] + body + text[end:]

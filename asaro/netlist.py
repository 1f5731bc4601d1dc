"""SPICE netlist text as cards."""

import re


def cards(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s+[;$].*", "", line).rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined

"""Figures that a run prints as name = number."""

import re

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(text):
    """Each name = number line of a log, by name; a value that is not a number is left out."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found

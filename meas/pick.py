"""Worst-case picks over tank codes."""


def worst(values, worst="max"):
    """The key with the highest (or lowest) value; a tie goes to the lowest key."""
    if worst not in ("max", "min"):
        raise ValueError(f"worst must be 'max' or 'min', not {worst!r}")
    if not values:
        raise ValueError("nothing to pick from")
    sign = 1 if worst == "max" else -1
    key = min(values, key=lambda name: (-sign * values[name], name))
    return key, values[key]

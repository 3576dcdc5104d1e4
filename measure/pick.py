# ==============================================================================
# pick.py   Worst case of a set of figures
# ==============================================================================

import math


def worst(values, bound):
    """The worst value against a bound of kind 'max' or 'min', and its index."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    if any(not isinstance(v, (int, float)) or math.isnan(v) for v in values):
        raise ValueError("a value is missing or not a number")
    if bound == "max":
        index = max(range(len(values)), key=lambda k: values[k])
    elif bound == "min":
        index = min(range(len(values)), key=lambda k: values[k])
    else:
        raise ValueError(f"bound must be 'max' or 'min', not {bound!r}")
    return values[index], index

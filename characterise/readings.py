"""Numbers read from the text of a file, for the project's own readers."""

import math


def finite_number(text, where, error):
    """The text as a finite float, or error (an exception class) naming where"""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not a finite number")
    return value

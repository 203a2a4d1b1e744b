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


def read_text(path, error):
    """The whole text of a file, or error (an exception class) naming it"""
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as problem:
        raise error(f"{path}: {problem.strerror or problem}") from None
    except UnicodeDecodeError as problem:
        raise error(f"{path}: {problem}") from None

"""The 8-bit SAR ADC's conversion loop on the DAC weights extracted from layout.

Each conversion samples the input on all nine groups and then tries the bits
MSB first, keeping a bit while TOP stays below VCM, with an ideal comparator.
A ramp of points per code gives the code density, and from it DNL over codes
1 to 254 and INL over transitions 1 to 255 with the end points removed.
"""

import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "characterise"))
from readings import finite_number  # noqa: E402

BITS = 8
CODES = 2 ** BITS
GROUPS = [f"B{n}" for n in range(1, BITS + 2)]


class WeightError(Exception):
    pass


def read_weights(path):
    """{group: fF} of B1 to B9, and TOP if the file gives it"""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.reader(handle, strict=True)
            rows = [(reader.line_num, row) for row in reader]
    except OSError as problem:
        raise WeightError(f"{path}: {problem.strerror or problem}") from None
    except (UnicodeDecodeError, csv.Error) as problem:
        raise WeightError(f"{path}: {problem}") from None
    if not rows:
        raise WeightError(f"{path}: empty file")
    if rows[0][1] != ["group", "c_ff"]:
        raise WeightError(f"{path}: no header group,c_ff")

    weights = {}
    for line, row in rows[1:]:
        where = f"{path} line {line}"
        if len(row) != 2:
            raise WeightError(f"{where}: {len(row)} fields, not 2")
        group, text = row
        if group not in GROUPS and group != "TOP":
            raise WeightError(f"{where}: unknown group {group!r}")
        if group in weights:
            raise WeightError(f"{where}: group {group} is given twice")
        value = finite_number(text, where, WeightError)
        if group == "TOP" and value < 0:
            raise WeightError(f"{where}: TOP of {text} fF is negative")
        if group != "TOP" and value <= 0:
            raise WeightError(f"{where}: {group} of {text} fF is not positive")
        weights[group] = value

    missing = [group for group in GROUPS if group not in weights]
    if missing:
        raise WeightError(f"{path}: no group {', '.join(missing)}")
    return weights


def converter(weights):
    """A function from x = (VIN - VREFN)/(VREFP - VREFN) to the code"""
    total = sum(weights[group] for group in GROUPS)
    trials = [(weights[f"B{bit + 2}"], 1 << bit) for bit in reversed(range(BITS))]

    # TOP's parasitic only scales the swing at TOP, so with an ideal
    # comparator it leaves every decision unchanged and stays out of the loop.
    def code_of(x):
        level = x * total
        held = 0.0
        code = 0
        for weight, bit in trials:
            if held + weight < level:
                held += weight
                code |= bit
        return code

    return code_of


def convert(weights, x):
    return converter(weights)(x)


def figures(weights, points_per_code=1024):
    if not isinstance(points_per_code, int) or points_per_code < 1:
        raise ValueError(f"points per code {points_per_code!r} is not a whole number from 1")
    code_of = converter(weights)

    # Code density of the ramp
    points = CODES * points_per_code
    counts = [0] * CODES
    for i in range(points):
        counts[code_of((i + 0.5) / points)] += 1

    # DNL and INL from the inner codes
    inner = range(1, CODES - 1)
    mean = sum(counts[k] for k in inner) / len(inner)
    if mean == 0:
        raise WeightError("no point of the ramp lands in codes 1 to 254")
    dnl = [None] * CODES
    for k in inner:
        dnl[k] = counts[k] / mean - 1
    inl = [None] + [0.0] * (CODES - 1)
    for k in range(2, CODES):
        inl[k] = inl[k - 1] + dnl[k - 1]

    # Largest of each, the lowest code on a tie
    dnl_code = max(inner, key=lambda k: abs(dnl[k]))
    inl_code = max(range(1, CODES), key=lambda k: abs(inl[k]))
    return {
        "dnl_lsb": abs(dnl[dnl_code]),
        "dnl_signed_lsb": dnl[dnl_code],
        "dnl_code": dnl_code,
        "inl_lsb": abs(inl[inl_code]),
        "inl_signed_lsb": inl[inl_code],
        "inl_code": inl_code,
        "dnl_127_lsb": dnl[CODES // 2 - 1],
        "inl_128_lsb": inl[CODES // 2],
        "resolution_lsb": 1 / mean,
        "dnl": dnl,
        "inl": inl,
    }


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("weights")
    parser.add_argument("--points", type=int, default=1024, help="ramp points per code")
    options = parser.parse_args(arguments)
    if options.points < 1:
        parser.error("--points must be at least 1")
    try:
        found = figures(read_weights(options.weights), options.points)
    except WeightError as problem:
        print(f"sar8_loop: {problem}", file=sys.stderr)
        return 1

    for name in ("dnl_lsb", "dnl_signed_lsb", "dnl_code", "inl_lsb", "inl_signed_lsb",
                 "inl_code", "dnl_127_lsb", "inl_128_lsb"):
        value = found[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"resolution_lsb = {found['resolution_lsb']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

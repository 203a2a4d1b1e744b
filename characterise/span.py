"""The widest span VREFN to VREFP that the buffer allows the SAR ADC.

Reads signoff's spec/values.csv of the ac bench run over a grid of input
common modes and of the range bench, both at the same corners. Each end must
hold the gain, UGF and phase margin rows one clearance beyond it, VREFP must
sit one clearance under the least high end of the input range and the swing,
and the gain limit at each end keeps V/A there, less V/A at mid-scale, within
half an LSB at every corner. Of the spans that pass, the widest is chosen.
"""

import argparse
import csv
import math
import sys

from readings import finite_number

UNITS = {"gain": "dB", "ugf": "MHz", "pm": "deg", "cmr_hi": "V", "swing_hi": "V"}


class Bad(Exception):
    pass


def number(text, where):
    return finite_number(text, where, Bad)


def read_values(path, rows, with_vcm):
    """{row: {(corner, vcm): value}} of the named rows; vcm is None without"""
    found = {row: {} for row in rows}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle, strict=True))
    except (OSError, csv.Error) as problem:
        raise Bad(f"{path}: {problem}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise Bad(f"{path}: no header row,where,value,unit,netlist")
    for number_, line in enumerate(lines[1:], start=2):
        where = f"{path} line {number_}"
        if len(line) != 5:
            raise Bad(f"{where}: {len(line)} fields, not 5")
        row, place, value, unit, _ = line
        if row not in found:
            continue
        if unit != UNITS[row]:
            raise Bad(f"{where}: {row} in {unit!r}, not {UNITS[row]}")
        if with_vcm:
            corner, _, vcm = place.partition(" vcm=")
            if not vcm or " " in corner:
                raise Bad(f"{where}: {place!r} is not 'CORNER vcm=V'")
            key = (corner, round(number(vcm, where), 6))
        else:
            if not place or " " in place:
                raise Bad(f"{where}: {place!r} is not a corner")
            key = (place, None)
        if key in found[row]:
            raise Bad(f"{where}: {row} at {place} is given twice")
        found[row][key] = number(value, where)
    for row, values in found.items():
        if not values:
            raise Bad(f"{path}: no row {row}")
    return found


def grid_of(ac):
    """The corners and inputs, checked to be complete for every row"""
    keys = set(ac["gain"])
    corners = sorted({corner for corner, _ in keys})
    inputs = sorted({vcm for _, vcm in keys})
    for row, values in ac.items():
        for corner in corners:
            for vcm in inputs:
                if (corner, vcm) not in values:
                    raise Bad(f"{row} has no value at {corner} vcm={vcm:g}")
    return corners, inputs


def error_mv(gain_db, vin):
    """How far a unity-gain buffer of this DC gain leaves OUT short of VIN"""
    return 1000 * vin / 10 ** (gain_db / 20)


def at_mid(ac, corner, inputs, mid):
    """V/A at mid-scale, interpolated linearly between the grid's inputs"""
    for low, high in zip(inputs, inputs[1:]):
        if low <= mid <= high:
            e_low = error_mv(ac["gain"][corner, low], low)
            e_high = error_mv(ac["gain"][corner, high], high)
            return e_low + (e_high - e_low) * (mid - low) / (high - low)
    raise Bad(f"mid-scale {mid:g} V lies outside the grid")


def gain_limit(ac, corners, inputs, end, mid, lsb_mv):
    """The least gain at END that keeps the end codes' share within LSB/2"""
    least = min(at_mid(ac, corner, inputs, mid) for corner in corners)
    return 20 * math.log10(1000 * end / (lsb_mv / 2 + least))


def rows_hold(ac, corners, vcm, gain_db, ugf, pm):
    """Whether every corner meets the three rows at vcm"""
    return all(ac["gain"][c, vcm] >= gain_db and ac["ugf"][c, vcm] >= ugf
               and ac["pm"][c, vcm] >= pm for c in corners)


def worst(values, corners, vcm):
    corner = min(corners, key=lambda c: values[c, vcm])
    return values[corner, vcm], corner


def find_on(inputs, value):
    for vcm in inputs:
        if abs(vcm - value) < 1e-6:
            return vcm
    return None


def choose(ac, high_ends, options):
    corners, inputs = grid_of(ac)
    for row in ("cmr_hi", "swing_hi"):
        missing = set(corners) - {c for c, _ in high_ends[row]}
        if missing:
            raise Bad(f"{row} has no value at {', '.join(sorted(missing))}")
    top, top_corner, top_row = min(
        (high_ends[row][c, None], c, row) for row in ("cmr_hi", "swing_hi") for c in corners)
    clear = options.clear
    best = None
    for vrefn in inputs:
        below = find_on(inputs, vrefn - clear)
        if below is None:
            continue
        for vrefp in inputs:
            above = find_on(inputs, vrefp + clear)
            if above is None or vrefp <= vrefn or vrefp > top - clear + 1e-9:
                continue
            lsb_mv = 1000 * (vrefp - vrefn) / 2 ** options.bits
            mid = (vrefn + vrefp) / 2
            limit_n = gain_limit(ac, corners, inputs, vrefn, mid, lsb_mv)
            limit_p = gain_limit(ac, corners, inputs, vrefp, mid, lsb_mv)
            if not (rows_hold(ac, corners, below, limit_n, options.ugf, options.pm)
                    and rows_hold(ac, corners, above, limit_p, options.ugf, options.pm)):
                continue
            if best is None or vrefp - vrefn > best["width"] + 1e-9:
                best = dict(vrefn=vrefn, vrefp=vrefp, width=vrefp - vrefn, lsb_mv=lsb_mv,
                            mid=mid, limit_n=limit_n, limit_p=limit_p, below=below, above=above)
    if best is None:
        raise Bad("no span passes")
    # The end codes' share at every corner, from the measured gains
    for end in ("vrefn", "vrefp"):
        shares = [(abs(error_mv(ac["gain"][c, best[end]], best[end])
                       - at_mid(ac, c, inputs, best["mid"])), c) for c in corners]
        best[end + "_share"] = max(shares)
    best.update(top=top, top_corner=top_corner, top_row=top_row)
    return corners, inputs, best


def report(ac, corners, inputs, best, options):
    print("vcm_v  gain_db  corner            ugf_mhz  corner            pm_deg  corner")
    for vcm in inputs:
        cells = []
        for row in ("gain", "ugf", "pm"):
            value, corner = worst(ac[row], corners, vcm)
            cells.append(f"{value:7.2f}  {corner:16s}")
        print(f"{vcm:.3f}  " + "  ".join(cells))
    n_gain, n_corner = worst(ac["gain"], corners, best["below"])
    p_gain, p_corner = worst(ac["gain"], corners, best["above"])
    print(f"corners = {len(corners)}")
    print(f"high_end = {best['top']:.4f} V, {best['top_row']} at {best['top_corner']}")
    print(f"vrefn_v = {best['vrefn']:.3f}")
    print(f"vrefp_v = {best['vrefp']:.3f}")
    print(f"lsb_mv = {best['lsb_mv']:.4f}")
    print(f"mid_v = {best['mid']:.4f}")
    print(f"gain_limit_vrefn_db = {best['limit_n']:.2f}, least gain at "
          f"{best['below']:.3f} V {n_gain:.2f} dB at {n_corner}")
    print(f"gain_limit_vrefp_db = {best['limit_p']:.2f}, least gain at "
          f"{best['above']:.3f} V {p_gain:.2f} dB at {p_corner}")
    for end in ("vrefn", "vrefp"):
        share, corner = best[end + "_share"]
        print(f"share_{end}_lsb = {share / best['lsb_mv']:.3f} at {corner}")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("ac")
    parser.add_argument("range")
    parser.add_argument("--ugf", type=float, default=20)
    parser.add_argument("--pm", type=float, default=55)
    parser.add_argument("--clear", type=float, default=0.01)
    parser.add_argument("--bits", type=int, default=8)
    options = parser.parse_args(arguments)
    try:
        ac = read_values(options.ac, ("gain", "ugf", "pm"), True)
        high_ends = read_values(options.range, ("cmr_hi", "swing_hi"), False)
        corners, inputs, best = choose(ac, high_ends, options)
    except Bad as problem:
        print(f"span: {problem}", file=sys.stderr)
        return 1
    report(ac, corners, inputs, best, options)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

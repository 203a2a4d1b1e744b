"""Writes the span test's ac bench values, as signoff's spec/values.csv holds them.

Usage: make_ac.py OUT [ROW CORNER VCM VALUE]... where each quadruple
overrides one value. Two corners, a and b, on a grid of seven inputs. The
gains are 62 dB at a and 64 dB at b, except a at 0.20 V (57.5 dB, just over
the VREFN row's derived limit of 57.46 dB), b at mid-scale 0.25 V
(66.0206 dB, V/A = 0.125 mV, the least there) and both at 0.29 and 0.30 V
(66 dB). UGF 25 MHz and phase margin 60 deg everywhere.
"""

import sys

GRID = [0.20, 0.21, 0.22, 0.25, 0.28, 0.29, 0.30]
GAIN = {"a": {0.20: 57.5, 0.29: 66.0, 0.30: 66.0},
        "b": {0.25: 66.0206, 0.29: 66.0, 0.30: 66.0}}
DEFAULT = {"a": 62.0, "b": 64.0}

out_path, overrides = sys.argv[1], sys.argv[2:]
changed = {tuple(overrides[i:i + 3]): overrides[i + 3] for i in range(0, len(overrides), 4)}
lines = ["row,where,value,unit,netlist"]
for row, unit in (("gain", "dB"), ("ugf", "MHz"), ("pm", "deg")):
    for corner in "ab":
        for vcm in GRID:
            value = {"gain": GAIN[corner].get(vcm, DEFAULT[corner]), "ugf": 25, "pm": 60}[row]
            value = changed.pop((row, corner, f"{vcm:g}"), value)
            lines.append(f"{row},{corner} vcm={vcm:g},{value},{unit},layout")
if changed:
    sys.exit(f"make_ac: no such value {sorted(changed)}")
with open(out_path, "w") as out:
    out.write("\n".join(lines) + "\n")

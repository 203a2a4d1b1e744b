"""A run folder of benches/sar8_comp.sp for the post script's test.

CLK falls through VDD/2 at 5 ns and every 20 ns after, and rises 10 ns after
each fall. The inputs float from 0.5 ns before each fall to 15 ns after it,
and before decision k INP is VCM plus the deck's input for k. The latch
answers each decision --delay ns after its edge, 1.2 unless given, with OUTP
high before the first. A kick moves an input within 0.2 ns of the edge, and
the clock's rise leaves INP at its level before the edge plus the residual.
Each decision draws its energy from VDD between 1 and 2.1 ns after its edge.
The waveforms are piecewise linear and written only at their corners.
"""

import argparse
import os

VCM = 0.3
LSB = 0.25 / 256
INPUTS = [-LSB / 2, LSB / 2, -LSB / 2, 0.425 - VCM, 0.05 - VCM, 0.425 - VCM]
FIRST_EDGE = 5e-9
PERIOD = 20e-9
CLOCK_EDGE = 50e-12
OUTPUT_EDGE = 100e-12


def per_decision(items, default):
    values = [default] * len(INPUTS)
    for item in items:
        number, _, text = item.partition("=")
        values[int(number) - 1] = float(text)
    return values


parser = argparse.ArgumentParser()
parser.add_argument("folder")
parser.add_argument("--delay", action="append", default=[], metavar="K=NS")
parser.add_argument("--kick", action="append", default=[], metavar="K=MV", help="on INP")
parser.add_argument("--kick-n", action="append", default=[], metavar="K=MV", help="on INN")
parser.add_argument("--residual", action="append", default=[], metavar="K=UV")
parser.add_argument("--energy", action="append", default=[], metavar="K=PJ", help="0.5 unless given")
parser.add_argument("--wrong", action="append", default=[], type=int, metavar="K",
                    help="the latch answers the other way")
parser.add_argument("--decisions", type=int, default=len(INPUTS))
parser.add_argument("--end", type=float, default=125.0, help="ns")
parser.add_argument("--vdd", type=float, default=1.2)
parser.add_argument("--lsb", default="9.765625e-04", help="the text printed as lsb_v")
parser.add_argument("--no-lsb", action="store_true")
parser.add_argument("--trip", default="0", help="the text printed as trip_v")
parser.add_argument("--no-trip", action="store_true")
parser.add_argument("--no-wave", action="store_true")
options = parser.parse_args()

vdd, end = options.vdd, options.end * 1e-9
delays = [value * 1e-9 for value in per_decision(options.delay, 1.2)]
kicks = [value * 1e-3 for value in per_decision(options.kick, 0)]
kicks_n = [value * 1e-3 for value in per_decision(options.kick_n, 0)]
residuals = [value * 1e-6 for value in per_decision(options.residual, 0)]
energies = [value * 1e-12 for value in per_decision(options.energy, 0.5)]

# Corners of each waveform
edges = [FIRST_EDGE + k * PERIOD for k in range(options.decisions)]
clock, load, supply = [(0, vdd)], [(0, 1)], [(0, 0)]
inp, inn = [(0, VCM + INPUTS[0])], [(0, VCM)]
outp, outn = [(0, vdd)], [(0, 0)]
high = True
for k, edge in enumerate(edges):
    rise = edge + PERIOD / 2
    clock += [(edge - CLOCK_EDGE / 2, vdd), (edge + CLOCK_EDGE / 2, 0),
              (rise - CLOCK_EDGE / 2, 0), (rise + CLOCK_EDGE / 2, vdd)]
    load += [(edge - 0.505e-9, 1), (edge - 0.495e-9, 0), (edge + 14.995e-9, 0), (edge + 15.005e-9, 1)]

    level = VCM + INPUTS[k]
    after = level + residuals[k]
    inp += [(edge, level), (edge + 0.2e-9, level + kicks[k]), (rise, level + kicks[k]),
            (rise + 0.2e-9, after), (edge + 16e-9, after)]
    inn += [(edge, VCM), (edge + 0.2e-9, VCM + kicks_n[k]), (rise, VCM + kicks_n[k]),
            (rise + 0.2e-9, VCM), (edge + 16e-9, VCM)]
    if k + 1 < len(INPUTS):
        inp.append((edge + 16.1e-9, VCM + INPUTS[k + 1]))

    answer = (INPUTS[k] > 0) != (k + 1 in options.wrong)
    if answer != high:
        cross = edge + delays[k]
        outp += [(cross - OUTPUT_EDGE / 2, vdd * high), (cross + OUTPUT_EDGE / 2, vdd * answer)]
        outn += [(cross - OUTPUT_EDGE / 2, vdd * (not high)), (cross + OUTPUT_EDGE / 2, vdd * (not answer))]
        high = answer

    current = energies[k] / vdd / 1e-9
    supply += [(edge + 1e-9, 0), (edge + 1.1e-9, -current), (edge + 2e-9, -current), (edge + 2.1e-9, 0)]


def at(corners, time):
    """The piecewise-linear waveform at a time, flat past its last corner"""
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= time <= t1:
            return v0 + (time - t0) / (t1 - t0) * (v1 - v0)
    return corners[-1][1]


os.makedirs(options.folder, exist_ok=True)
lines = ["Circuit: delay, kickback and energy of the SAR ADC's comparator", "Doing analysis at TEMP = 27.000000"]
if not options.no_lsb:
    lines.append(f"lsb_v = {options.lsb}")
if not options.no_trip:
    lines.append(f"trip_v = {options.trip}")
with open(os.path.join(options.folder, "run.log"), "w") as out:
    out.write("\n".join(lines) + "\n")

if not options.no_wave:
    waves = [[(0, vdd)], clock, load, inp, inn, outp, outn, supply]
    times = sorted({time for wave in waves for time, _ in wave if time <= end} | {end})
    with open(os.path.join(options.folder, "comp.txt"), "w") as out:
        out.write(" time v(vdd) v(clk) v(load) v(inp) v(inn) v(outp) v(outn) i(vsup)\n")
        for time in times:
            values = [time] + [at(wave, time) for wave in waves]
            out.write(" " + " ".join(f"{value:.10e}" for value in values) + "\n")

"""A run folder of benches/sar8_dac.sp for the post script's test.

Every plate's time constant is 1 ns unless given. The weights are binary in
4 fF units with ctop_ff 1040 and cp_ff 16, so that
the band at TOP is 0.25 V / 4096 x 1024 / 1040 = 60.096154 uV. P9 rises at
20.5 ns, and v(top) then moves from --from, 0.1775 V unless given, to 0.3 V
as an exponential that enters the band --cross ns later, in samples every
10 ps to 40 ns after the start and every 0.5 ns from there to the end.
"""

import argparse
import math
import os
import sys

START_NS = 20.5
FINAL = 0.3
WEIGHTS_FF = [4, 4, 8, 16, 32, 64, 128, 256, 512]
FIGURES = [(f"c_b{n}_ff", f"{weight}") for n, weight in enumerate(WEIGHTS_FF, start=1)]
FIGURES += [(f"tau_b{n}_ns", "1.0") for n in range(1, 10)]
FIGURES += [("ctop_ff", "1040"), ("cp_ff", "16"), ("settle_start_ns", f"{START_NS}")]

parser = argparse.ArgumentParser()
parser.add_argument("folder")
parser.add_argument("--figure", action="append", default=[], metavar="NAME=TEXT",
                    help="print TEXT for NAME in place of its value")
parser.add_argument("--earlier", action="append", default=[], metavar="NAME=TEXT",
                    help="print NAME = TEXT once more, ahead of the figures")
parser.add_argument("--drop", action="append", default=[], metavar="NAME",
                    help="leave NAME out of run.log")
parser.add_argument("--from", dest="level", type=float, default=0.1775,
                    help="v(top) up to the start, in V")
parser.add_argument("--cross", type=float, default=5.0, help="ns after the start")
parser.add_argument("--band", type=float, default=60.096154, help="uV")
parser.add_argument("--end", type=float, default=150.0, help="ns after the start")
parser.add_argument("--bump", action="append", default=[], nargs=3, type=float,
                    metavar=("AT", "UV", "WIDTH"),
                    help="add UV from AT to AT + WIDTH ns after the start")
parser.add_argument("--no-wave", action="store_true", help="write no settle.txt")
options = parser.parse_args()

os.makedirs(options.folder, exist_ok=True)

# run.log
values = dict(FIGURES)
for item in options.figure:
    name, _, text = item.partition("=")
    if name not in values:
        sys.exit(f"make_run: no figure {name}")
    values[name] = text
lines = ["Circuit: weights, sampling load and MSB settling of the SAR ADC's capacitor DAC"]
for item in options.earlier:
    name, _, text = item.partition("=")
    lines.append(f"{name} = {text}")
for name, _ in FIGURES:
    if name not in options.drop:
        lines.append(f"{name} = {values[name]}")
with open(os.path.join(options.folder, "run.log"), "w") as out:
    out.write("\n".join(lines) + "\n")

# settle.txt, on a grid of 10 ps ticks
if not options.no_wave:
    start = round(START_NS * 100)
    fine_end = start + 4000
    end = start + round(options.end * 100)
    ticks = list(range(0, min(fine_end, end) + 1)) + list(range(fine_end + 50, end + 1, 50))
    step = options.level - FINAL
    if step:
        tau = options.cross / math.log(abs(step) / (options.band * 1e-6))
    bumps = [(round(at * 100), uv * 1e-6, round(width * 100)) for at, uv, width in options.bump]
    with open(os.path.join(options.folder, "settle.txt"), "w") as out:
        for tick in ticks:
            after = (tick - start) / 100
            value = options.level if after <= 0 or not step else FINAL + step * math.exp(-after / tau)
            for at, offset, width in bumps:
                if at <= tick - start <= at + width:
                    value += offset
            out.write(f" {tick * 1e-11:.8e}  {value:.9e} \n")

"""Delay, decisions, kickback and energy of the comparator from its bench's waveforms.

The bench (benches/sar8_comp.sp) finds the comparator's trip point, clocks six
decisions, writes their waveforms to comp.txt and prints the LSB and the trip
point in its log. Each decision starts where CLK falls through VDD/2 and is
held once both latch outputs have crossed VDD/2 after it. The expected answer
is the sign of INP - INN less the trip point just before the edge.
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "characterise"))
import readings  # noqa: E402
from readings import finite_number  # noqa: E402

COLUMNS = ("time", "v(vdd)", "v(clk)", "v(load)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vsup)")
DECISIONS = 6
HALF_LSB = (2, 3)
ENDS = (4, 5, 6)

# Where the waveforms are read just before an edge, after the inputs have
# floated for 0.4 ns
BEFORE = 0.1e-9


class Bad(Exception):
    pass


def number(text, where):
    return finite_number(text, where, Bad)


def read_text(path):
    return readings.read_text(path, Bad)


def read_logged(path, name):
    """The last value that the log prints as name = value, as a number"""
    found = None
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            found = (line_number, fields[1].strip())
    if found is None:
        raise Bad(f"{path}: no {name}")
    return number(found[1], f"{path} line {found[0]}"), found


def read_lsb(path):
    """The LSB in volts, the last value that the log prints as lsb_v"""
    lsb, found = read_logged(path, "lsb_v")
    if lsb <= 0:
        raise Bad(f"{path} line {found[0]}: an LSB of {found[1]} V is not positive")
    return lsb


def read_trip(path):
    """The trip point in volts, INP - INN where a decision turns over, as the log prints it as trip_v"""
    return read_logged(path, "trip_v")[0]


def read_waveforms(path):
    """{column: [values]} of a wrdata file with one time column and a header of COLUMNS"""
    lines = [(line_number, line.split()) for line_number, line in enumerate(read_text(path).splitlines(), start=1)]
    lines = [(line_number, fields) for line_number, fields in lines if fields]
    if not lines:
        raise Bad(f"{path}: empty")
    header_number, header = lines[0]
    if tuple(name.lower() for name in header) != COLUMNS:
        raise Bad(f"{path} line {header_number}: the columns are {' '.join(header)}, not {' '.join(COLUMNS)}")
    columns = {name: [] for name in COLUMNS}
    for line_number, fields in lines[1:]:
        where = f"{path} line {line_number}"
        if len(fields) != len(COLUMNS):
            raise Bad(f"{where}: {len(fields)} columns, not {len(COLUMNS)}")
        values = [number(field, where) for field in fields]
        if columns["time"] and values[0] <= columns["time"][-1]:
            raise Bad(f"{where}: time {fields[0]} does not follow {columns['time'][-1]:.10e}")
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise Bad(f"{path}: under two samples")
    return columns


class Waves:
    """The bench's waveforms, read by linear interpolation between time points"""

    def __init__(self, columns):
        self.columns = columns
        self.times = columns["time"]

    def at(self, name, time):
        times = self.times
        if not times[0] <= time <= times[-1]:
            raise Bad(f"{time * 1e9:.3f} ns is outside the run, {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns")
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= time:
                low = middle
            else:
                high = middle
        values = self.columns[name]
        share = (time - times[low]) / (times[high] - times[low])
        return values[low] + share * (values[high] - values[low])

    def crossings(self, name, level, start=-math.inf, end=math.inf):
        """[(time, +1 rising or -1 falling)] where the waveform crosses level between start and end"""
        found = []
        times, values = self.times, self.columns[name]
        for k in range(1, len(times)):
            below, above = values[k - 1] < level, values[k] < level
            if below == above:
                continue
            time = times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])
            if start < time <= end:
                found.append((time, 1 if below else -1))
        return found

    def integral(self, name, start, end):
        """Trapezoidal integral from start to end, with the ends interpolated"""
        points = [(start, self.at(name, start))]
        points += [(time, value) for time, value in zip(self.times, self.columns[name]) if start < time < end]
        points.append((end, self.at(name, end)))
        return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def first_after(crossings, time, direction):
    for when, sense in crossings:
        if when > time and sense == direction:
            return when
    return None


def decide(waves, decision, edge, period, clock, loads, half, trip):
    """One decision's record: whether its answer is right, and its delay, kicks and residual"""
    record = {"decision": decision, "problems": []}
    before = edge - BEFORE
    rise = first_after(clock, edge, 1)
    load = first_after(loads, edge, 1)
    if rise is None:
        raise Bad(f"decision {decision}: CLK does not rise after its fall at {edge * 1e9:.3f} ns")
    if load is None:
        raise Bad(f"decision {decision}: the inputs are never loaded again after {edge * 1e9:.3f} ns")

    inp, inn = waves.at("v(inp)", before), waves.at("v(inn)", before)
    if inp - inn == trip:
        raise Bad(f"decision {decision}: INP - INN equals the trip point before the clock edge")
    high = inp - inn > trip

    # The held answer at the end of evaluation and at the end of the reset
    right = True
    for time in (rise - BEFORE, edge + period - BEFORE):
        outp, outn = waves.at("v(outp)", time), waves.at("v(outn)", time)
        right = right and (outp > half) == high and (outn > half) != high
    record["right"] = right

    # Both outputs' last crossings during evaluation, towards the answer
    last = []
    for name, towards in (("v(outp)", 1 if high else -1), ("v(outn)", -1 if high else 1)):
        crossings = waves.crossings(name, half, edge, rise)
        if crossings and crossings[-1][1] == towards:
            last.append(crossings[-1][0])
    if len(last) == 2:
        held = max(last)
        record["delay"] = held - edge
        record["kick"] = waves.at("v(inp)", held) - inp
        record["kick_diff"] = waves.at("v(inp)", held) - waves.at("v(inn)", held) - (inp - inn)
    else:
        record["problems"].append(f"decision {decision}: OUTP and OUTN do not both cross VDD/2 towards "
                                  f"OUTP {'high' if high else 'low'} while CLK is low from {edge * 1e9:.3f} ns")
    record["residual"] = waves.at("v(inp)", load - BEFORE) - inp
    return record


def worst(records, key, numbers):
    """(largest |value|, decision) of a key over the given decisions, the first on a tie"""
    chosen = [record for record in records if record["decision"] in numbers]
    best = max(chosen, key=lambda record: abs(record[key]))
    return abs(best[key]), best["decision"]


def figures(folder):
    """(lines of figures, problems) from one run's folder. Problems are what no figure could be taken for."""
    lsb = read_lsb(os.path.join(folder, "run.log"))
    trip = read_trip(os.path.join(folder, "run.log"))
    waves = Waves(read_waveforms(os.path.join(folder, "comp.txt")))
    vdd = sum(waves.columns["v(vdd)"]) / len(waves.times)
    if vdd <= 0:
        raise Bad(f"VDD of {vdd:g} V is not positive")
    half = vdd / 2
    clock = waves.crossings("v(clk)", half)
    falls = [time for time, sense in clock if sense < 0]
    if len(falls) != DECISIONS:
        raise Bad(f"CLK falls {len(falls)} times, not {DECISIONS}")
    period = falls[1] - falls[0]
    clock = waves.crossings("v(clk)", half)
    load_levels = waves.columns["v(load)"]
    loads = waves.crossings("v(load)", (max(load_levels) + min(load_levels)) / 2)

    records = [decide(waves, k, edge, period, clock, loads, half, trip) for k, edge in enumerate(falls, start=1)]
    problems = [problem for record in records if record["decision"] > 1 for problem in record["problems"]]

    lines = [f"trip_mv = {trip * 1e3:.4f}", f"wrong_decisions = {sum(not record['right'] for record in records)}"]
    residual, residual_at = worst(records, "residual", range(1, DECISIONS + 1))
    lines.append(f"kick_residual_lsb = {residual / lsb:.4f}")
    lines.append(f"kick_residual_decision = {residual_at}")

    starts = [falls[k - 1] - BEFORE for k in HALF_LSB]
    energies = [vdd * -waves.integral("i(vsup)", start, start + period) for start in starts]
    lines.append(f"energy_pj = {max(energies) * 1e12:.4f}")

    if any("delay" not in record for record in records if record["decision"] in HALF_LSB + ENDS):
        return lines, problems
    for name, numbers in (("delay_ns", HALF_LSB), ("delay_ends_ns", ENDS)):
        value, at = worst(records, "delay", numbers)
        lines.append(f"{name} = {value * 1e9:.4f}")
        lines.append(f"{name[:-3]}_decision = {at}")
    for key in ("kick", "kick_diff"):
        value, _ = worst(records, key, HALF_LSB)
        lines.append(f"{key}_lsb = {value / lsb:.4f}")
    return lines, problems


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sar8_comp_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines, problems = figures(folder)
    except Bad as problem:
        print(f"sar8_comp_post: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    # A decision without a held answer counts in wrong_decisions, and the
    # delays that it leaves out fail their rows as unmeasured
    for problem in problems:
        print(f"sar8_comp_post: {problem}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

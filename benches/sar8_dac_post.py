"""DNL and INL of the conversion loop on the DAC's weights, and the MSB's settling at TOP."""

import csv
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sar8_loop  # noqa: E402
import readings  # noqa: E402
from readings import finite_number  # noqa: E402

VREFP = 0.53
VREFN = 0.28
BITS = 8
BAND_PER_LSB = 1 / 16
FINAL_WINDOW = 5e-9

WEIGHTS = [f"c_b{n}_ff" for n in range(1, BITS + 2)]
TAUS = [f"tau_b{n}_ns" for n in range(1, BITS + 2)]
LOG_FIGURES = WEIGHTS + TAUS + ["ctop_ff", "cp_ff", "settle_start_ns"]
LOOP_FIGURES = ("dnl_lsb", "dnl_signed_lsb", "dnl_code", "inl_lsb", "inl_signed_lsb",
                "inl_code", "dnl_127_lsb", "inl_128_lsb", "resolution_lsb")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class Bad(Exception):
    pass


def number(text, where):
    return finite_number(text, where, Bad)


def read_text(path):
    return readings.read_text(path, Bad)


def read_log(path, names):
    """{name: the last value printed under it} of the given names"""
    last = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            last[match.group(1)] = (line_number, match.group(2))
    missing = [name for name in names if name not in last]
    if missing:
        raise Bad(f"{path}: no {', '.join(missing)}")
    return {name: number(text, f"{path} line {line}") for name, (line, text) in last.items()}


def read_waveform(path):
    """[(time, value)] of a wrdata file of one vector"""
    samples = []
    previous = None
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path} line {line_number}"
        if len(fields) != 2:
            raise Bad(f"{where}: {len(fields)} columns, not time and value")
        time, value = (number(field, where) for field in fields)
        if samples and time <= samples[-1][0]:
            raise Bad(f"{where}: time {fields[0]} does not follow {previous}")
        samples.append((time, value))
        previous = fields[0]
    if not samples:
        raise Bad(f"{path}: no samples")
    return samples


def settling(samples, start, band, window=FINAL_WINDOW):
    """Seconds from start until the waveform stays within band of its final value, and that value

    The final value is the mean over the last window of the run, which must
    itself lie within the band.
    """
    end = samples[-1][0]
    if end - window < start:
        raise Bad(f"the waveform ends {(end - start) * 1e9:.3f} ns after the start, "
                  f"under the {window * 1e9:g} ns of its final value")
    tail = [value for time, value in samples if time >= end - window]
    final = sum(tail) / len(tail)
    worst = max(abs(value - final) for value in tail)
    if worst > band:
        raise Bad(f"not settled by the end: {worst * 1e6:.1f} uV from the final value "
                  f"in the last {window * 1e9:g} ns, past the band of {band * 1e6:.1f} uV")

    after = [(time, value) for time, value in samples if time > start]
    outside = [time for time, value in after if abs(value - final) > band]
    if outside:
        return outside[-1] - start, final
    # A waveform already in the band at the start gets the first sample's
    # time after it, so that the figure is the time resolution, not a bare 0.
    return after[0][0] - start, final


def bit_settling(taus):
    """The longest estimate of any bit's settling, in its plate's time constants, and its bit

    Bit b's plate (group B(b + 2)) moves 2^b LSB and must settle to 1/16 LSB,
    ln(16 2^b) time constants. The termination, B1, never moves in a
    conversion. A time constant under zero is left as it is, so that a
    figure made only of such ones comes out negative and fails its row.
    """
    worst = None
    for bit in range(BITS):
        time = math.log(2 ** bit / BAND_PER_LSB) * taus[bit + 1]
        if worst is None or time > worst[0]:
            worst = (time, bit)
    return worst


def write_weights(path, figures):
    try:
        with open(path, "w", newline="", encoding="utf-8") as handle:
            writer = csv.writer(handle)
            writer.writerow(["group", "c_ff"])
            for n, name in enumerate(WEIGHTS, start=1):
                writer.writerow([f"B{n}", repr(figures[name])])
            writer.writerow(["TOP", repr(figures["cp_ff"])])
    except OSError as problem:
        raise Bad(f"{path}: {problem.strerror or problem}") from None


def printed(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if name == "resolution_lsb":
        return f"{name} = {value:.6f}"
    return f"{name} = {value:.4f}"


def post(folder):
    """The lines of figures from one run's folder"""
    log = read_log(os.path.join(folder, "run.log"), LOG_FIGURES)
    for name in WEIGHTS:
        if log[name] <= 0:
            raise Bad(f"{name} of {log[name]:g} fF is not positive")
    if log["ctop_ff"] <= 0:
        raise Bad(f"ctop_ff of {log['ctop_ff']:g} fF is not positive")

    # Conversion loop
    weights_path = os.path.join(folder, "weights.csv")
    write_weights(weights_path, log)
    try:
        loop = sar8_loop.figures(sar8_loop.read_weights(weights_path))
    except sar8_loop.WeightError as problem:
        raise Bad(str(problem)) from None
    for name in LOOP_FIGURES:
        if name not in loop:
            raise Bad(f"the loop gives no {name}")
        if not math.isfinite(loop[name]):
            raise Bad(f"the loop gives {name} = {loop[name]}")

    # Settling at TOP, where the span shrinks by the share of the array in
    # TOP's capacitance
    share = sum(log[name] for name in WEIGHTS) / log["ctop_ff"]
    band = share * (VREFP - VREFN) / 2 ** BITS * BAND_PER_LSB
    samples = read_waveform(os.path.join(folder, "settle.txt"))
    settle, _ = settling(samples, log["settle_start_ns"] * 1e-9, band)

    bit_settle, bit = bit_settling([log[name] for name in TAUS])

    lines = [printed(name, loop[name]) for name in LOOP_FIGURES]
    lines.append(f"settle_ns = {settle * 1e9:.4f}")
    lines.append(f"bit_settle_ns = {bit_settle:.4f}")
    lines.append(f"bit_settle_bit = {bit}")
    lines.append(f"settle_tol_uv = {band * 1e6:.2f}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sar8_dac_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = post(folder)
    except Bad as problem:
        print(f"sar8_dac_post: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

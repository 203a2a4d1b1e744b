"""The comparator's bench for signoff: its transient at every corner, and its noise at the corners named.

signoff runs this once for each corner, from the project's root, with the
corner's header and the comparator's netlist. Each deck runs behind those two
in its own folder under $SIGNOFF_DIR, as signoff runs a deck, and the noise
fit then reads the noise deck's folder as a post script would. Any part that
can't run fails the whole bench.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sar8_comp_post  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = "ihp-sg13g2"

# Lines of an ngspice log that void its run
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                    r"^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                    r"^Too (few|many) parameters")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class Failed(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise Failed(f"{name} is not set")
    return value


def run_deck(deck, folder, header, netlist):
    """Run a deck behind the corner's header and the netlist in a fresh folder, with run.log as its log"""
    try:
        with open(os.path.join(ROOT, deck), encoding="utf-8") as handle:
            lines = handle.read().split("\n")
    except OSError as problem:
        raise Failed(f"{deck}: {problem.strerror or problem}") from None
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w", encoding="utf-8") as handle:
        handle.write("\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]))
    shutil.copy(os.path.join(environment("PDK_ROOT"), KIT, "libs.tech", "ngspice", ".spiceinit"), folder)

    log_path = os.path.join(folder, "run.log")
    child = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    with open(log_path, "w", encoding="utf-8") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=child, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT)
    with open(log_path, encoding="utf-8", errors="replace") as log:
        errors = [line.strip() for line in log if ERRORS.search(line)]
    if errors or done.returncode:
        raise Failed(f"ngspice on {deck}: {errors[0] if errors else f'exit code {done.returncode}'}; see {log_path}")


def comp(folder, header, netlist):
    run_deck("benches/sar8_comp.sp", folder, header, netlist)
    try:
        lines, problems = sar8_comp_post.figures(folder)
    except sar8_comp_post.Bad as problem:
        raise Failed(str(problem)) from None
    print("\n".join(lines), flush=True)
    # A decision without a held answer counts in wrong_decisions, and the
    # delays that it leaves out fail their rows as unmeasured
    for problem in problems:
        print(f"sar8_comp: {problem}", file=sys.stderr, flush=True)


def noise(deck, fit, folder, header, netlist):
    absent = [path for path in (deck, fit) if not os.path.isfile(os.path.join(ROOT, path))]
    if absent:
        raise Failed(f"there is no {' and no '.join(absent)}, so noise_uv can't be measured")
    run_deck(deck, folder, header, netlist)

    child = dict(os.environ, SIGNOFF_DIR=folder, OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, os.path.join(ROOT, fit)], cwd=ROOT, env=child, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode:
        raise Failed(f"{fit} exited with {done.returncode}")
    values = [match[2] for match in map(FIGURE.match, done.stdout.splitlines()) if match and match[1] == "noise_uv"]
    if len(values) != 1:
        raise Failed(f"{fit} printed noise_uv {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise Failed(f"{fit} printed noise_uv = {values[0]}, which is no finite number")
    print(f"noise_uv = {values[0]}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--noise-at", default="", metavar="CORNERS", help="corners, with commas between them")
    parser.add_argument("--noise-deck", default="benches/sar8_comp_noise.sp", metavar="PATH")
    parser.add_argument("--noise-fit", default="benches/sar8_comp_noise_fit.py", metavar="PATH")
    args = parser.parse_args()
    try:
        folder, header, netlist = (os.path.abspath(environment(name))
                                   for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        corner = environment("SIGNOFF_CORNER")
        comp(os.path.join(folder, "comp"), header, netlist)
        if corner in args.noise_at.split(","):
            noise(args.noise_deck, args.noise_fit, os.path.join(folder, "noise"), header, netlist)
    except Failed as problem:
        print(f"sar8_comp: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

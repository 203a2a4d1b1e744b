"""Writes a noise_decisions.txt as benches/sar8_comp_noise.sp does, of decisions drawn with a known sigma and mu."""

import argparse
import random


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    parser.add_argument("--sigma", type=float, default=150.0, help="uV")
    parser.add_argument("--mu", type=float, default=0.0, help="uV")
    parser.add_argument("--level", type=float, default=100.0, help="uV")
    parser.add_argument("--each", type=int, default=30, help="decisions at each of the seven levels")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--left", type=float, default=0.05, help="uV that the reset leaves, on every line")
    args = parser.parse_args()

    draw = random.Random(args.seed)
    levels = [0, 1, -1, 2, -2, 4, -4]
    with open(args.path, "w", encoding="utf-8") as handle:
        for k in range(7 * args.each):
            level = levels[k % 7] * args.level
            one = int(level + draw.gauss(0, args.sigma) > args.mu)
            handle.write(f"{level:g} {one} 1 {args.left:g}\n")


if __name__ == "__main__":
    main()

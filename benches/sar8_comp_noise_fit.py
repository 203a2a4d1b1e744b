"""The comparator's input-referred noise from the noise deck's decisions.

benches/sar8_comp_noise.sp writes one line for each decision to
noise_decisions.txt: the input in uV at the falling edge, the outcome (1 for
Q2 above Q1, which sets OUTP), whether Q1 and Q2 had parted by VDD/2 before
CLK rose again (1 or 0), and what the reset left of |X1 - X2| + |Q1 - Q2| in
uV. The probability of a one against the input is fitted to a Gaussian's
cumulative curve, Phi((input - mu) / sigma), by maximum likelihood, and
sigma is the noise.

A decision whose latch had not fired when CLK rose has no outcome, so it is
left out of the fit and counted. Such a decision lies within microvolts of
the threshold, where either outcome is as likely, so leaving it out hardly
moves the fit.
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "characterise"))
from readings import finite_number  # noqa: E402

FILE = "noise_decisions.txt"

# A differential left by the reset under a tenth of the noise moves the next
# decision by less than that, since the pair's gain to X1 and X2 is above one
# by the time the latch acts.
LEFT_PART = 0.1

# More decisions than this share that never fired mean that the deck's
# evaluation phase is too short for the comparator
UNFIRED_PART = 0.01

ITERATIONS = 100
TOLERANCE = 1e-10


class Bad(Exception):
    pass


def read_decisions(path):
    """[(input_uv, one, fired, left_uv)] of the deck's file"""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as problem:
        raise Bad(f"{path}: {problem.strerror or problem}") from None
    except UnicodeDecodeError as problem:
        raise Bad(f"{path}: {problem}") from None

    decisions = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path} line {line_number}"
        if len(fields) != 4:
            raise Bad(f"{where}: '{line.strip()}' is not an input, an outcome, fired and the reset's residue")
        input_uv, one, fired, left_uv = (finite_number(field, where, Bad) for field in fields)
        if one not in (0, 1) or fired not in (0, 1):
            raise Bad(f"{where}: an outcome or fired of {fields[1]} {fields[2]} is neither 0 nor 1")
        if left_uv < 0:
            raise Bad(f"{where}: a residue of {fields[3]} uV is negative")
        decisions.append((input_uv, int(one), int(fired), left_uv))
    if not decisions:
        raise Bad(f"{path}: no decisions")
    return decisions


def normal_cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def normal_pdf(z):
    return math.exp(-z * z / 2) / math.sqrt(2 * math.pi)


def log_likelihood(decisions, mu, sigma):
    total = 0.0
    for x, one, _ in decisions:
        p = normal_cdf((x - mu) / sigma if one else (mu - x) / sigma)
        if p <= 0:
            return -math.inf
        total += math.log(p)
    return total


def scores(decisions, mu, sigma):
    """The gradient and the expected information in (mu, log sigma)"""
    gradient = [0.0, 0.0]
    information = [[0.0, 0.0], [0.0, 0.0]]
    for x, one, _ in decisions:
        z = (x - mu) / sigma
        p = min(max(normal_cdf(z), 1e-300), 1 - 1e-16)
        density = normal_pdf(z)
        residual = density * (one - p) / (p * (1 - p))
        weight = density * density / (p * (1 - p))
        slopes = (-1 / sigma, -z)
        for a in range(2):
            gradient[a] += residual * slopes[a]
            for b in range(2):
                information[a][b] += weight * slopes[a] * slopes[b]
    return gradient, information


def fit(decisions):
    """(mu, sigma, standard errors of mu and sigma) in the inputs' unit"""
    inputs = [x for x, _, _ in decisions]
    ones = sum(one for _, one, _ in decisions)
    if ones == 0 or ones == len(decisions):
        raise Bad(f"all {len(decisions)} decisions are {'ones' if ones else 'zeros'}, so there is nothing to fit")
    spread = max(inputs) - min(inputs)
    if spread <= 0:
        raise Bad(f"every decision has the input {inputs[0]:g} uV, so sigma can't be told from mu")

    # Perfectly separated decisions have their likelihood's top at sigma = 0
    highest_zero = max((x for x, one, _ in decisions if not one), default=-math.inf)
    lowest_one = min((x for x, one, _ in decisions if one), default=math.inf)
    if highest_zero <= lowest_one:
        raise Bad(f"every input up to {highest_zero:g} uV gave a zero and every one from {lowest_one:g} uV a one, "
                  "so the noise is below the levels' spacing and the fit does not converge")

    mu = sum(inputs) / len(inputs)
    log_sigma = math.log(spread / 4)
    current = log_likelihood(decisions, mu, math.exp(log_sigma))
    for _ in range(ITERATIONS):
        gradient, information = scores(decisions, mu, math.exp(log_sigma))
        determinant = information[0][0] * information[1][1] - information[0][1] ** 2
        if not determinant > 0:
            raise Bad("the fit's information matrix is singular, so it does not converge")
        step = ((information[1][1] * gradient[0] - information[0][1] * gradient[1]) / determinant,
                (information[0][0] * gradient[1] - information[0][1] * gradient[0]) / determinant)

        # Halve the step until the likelihood does not fall
        scale = 1.0
        while True:
            trial_mu = mu + scale * step[0]
            trial_log_sigma = log_sigma + scale * step[1]
            trial = log_likelihood(decisions, trial_mu, math.exp(trial_log_sigma))
            if trial >= current - 1e-12 or scale < 1e-6:
                break
            scale /= 2
        mu, log_sigma, current = trial_mu, trial_log_sigma, trial
        if abs(scale * step[0]) < TOLERANCE * spread and abs(scale * step[1]) < TOLERANCE:
            break
    else:
        raise Bad(f"the fit did not converge in {ITERATIONS} iterations")

    sigma = math.exp(log_sigma)
    if not (math.isfinite(mu) and math.isfinite(sigma) and sigma > 0):
        raise Bad(f"the fit ended at mu = {mu}, sigma = {sigma}")
    _, information = scores(decisions, mu, sigma)
    determinant = information[0][0] * information[1][1] - information[0][1] ** 2
    return mu, sigma, math.sqrt(information[1][1] / determinant), sigma * math.sqrt(information[0][0] / determinant)


def figures(path):
    read = read_decisions(path)
    unfired = len(read) - sum(fired for _, _, fired, _ in read)
    if unfired > UNFIRED_PART * len(read):
        raise Bad(f"{unfired} of {len(read)} decisions had not fired when CLK rose, over {UNFIRED_PART:.0%}")
    decisions = [(x, one, left_uv) for x, one, fired, left_uv in read if fired]
    mu, sigma, mu_error, sigma_error = fit(decisions)
    left = max(left_uv for _, _, _, left_uv in read)
    if left > LEFT_PART * sigma:
        raise Bad(f"the reset left {left:g} uV of X1 - X2 and Q1 - Q2, over a tenth of the noise, {sigma:.2f} uV")
    return [f"noise_uv = {sigma:.2f}", f"noise_error_uv = {sigma_error:.2f}", f"noise_mu_uv = {mu:.2f}",
            f"noise_mu_error_uv = {mu_error:.2f}", f"noise_decisions = {len(decisions)}",
            f"noise_unfired = {unfired}", f"noise_reset_left_uv = {left:.4f}"]


def main():
    if len(sys.argv) > 2:
        print("usage: sar8_comp_noise_fit.py [DECISIONS]", file=sys.stderr)
        return 2
    if len(sys.argv) == 2:
        path = sys.argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], FILE)
    else:
        print("sar8_comp_noise_fit: give the decisions' file, or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        lines = figures(path)
    except Bad as problem:
        print(f"sar8_comp_noise_fit: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

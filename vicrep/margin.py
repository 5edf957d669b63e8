"""Read race margin of path A against path B, after A Novel Dummy Bitline Driver for Read Margin Improvement in an eSRAM."""

import argparse
import dataclasses
import math
import re
import sys

# 3-sigma timing yield, the paper's Section 5
N_SIGMA = 3

# the correlation of two samples is always +1 or -1
MIN_SAMPLES = 3

COLUMNS = ("path_a_ps", "path_b_ps")


class MarginError(ValueError):
    pass


def _delays(values, name):
    delays = []
    for index, value in enumerate(values, 1):
        try:
            delay = float(value)
        except (TypeError, ValueError):
            raise MarginError(f"{name} sample {index} is {value!r}, not a number") from None
        if not math.isfinite(delay):
            raise MarginError(f"{name} sample {index} is {value!r}, not a finite number")
        delays.append(delay)
    return delays


@dataclasses.dataclass(frozen=True)
class Race:
    """Path A (CLK to the 10% split) against path B (CLK to SAE), delays in ps."""

    mu_a: float
    mu_b: float
    sigma_a: float
    sigma_b: float
    rho: float

    @classmethod
    def from_variability(cls, mu_a, v_a, mu_b, v_b, rho):
        """From the means and V = sigma / mu of each path (Appendix A, eq. A.3)."""
        return cls(mu_a, mu_b, v_a * mu_a, v_b * mu_b, rho)

    @classmethod
    def from_samples(cls, path_a, path_b):
        """Means, sample sigmas (n - 1 in the denominator) and Pearson correlation of paired delays."""
        path_a, path_b = _delays(path_a, "path A"), _delays(path_b, "path B")
        if len(path_a) != len(path_b):
            raise MarginError(f"{len(path_a)} path A delays against {len(path_b)} path B delays")
        if len(path_a) < MIN_SAMPLES:
            raise MarginError(f"{len(path_a)} samples, at least {MIN_SAMPLES} are needed")

        count = len(path_a)
        mu_a = sum(path_a) / count
        mu_b = sum(path_b) / count
        deviation_a = [value - mu_a for value in path_a]
        deviation_b = [value - mu_b for value in path_b]
        sigma_a = math.sqrt(sum(each * each for each in deviation_a) / (count - 1))
        sigma_b = math.sqrt(sum(each * each for each in deviation_b) / (count - 1))
        if sigma_a == 0 or sigma_b == 0:
            raise MarginError("a path with no spread over the samples leaves rho undefined")
        covariance = sum(a * b for a, b in zip(deviation_a, deviation_b)) / (count - 1)
        rho = max(-1.0, min(1.0, covariance / (sigma_a * sigma_b)))
        return cls(mu_a, mu_b, sigma_a, sigma_b, rho)

    @property
    def v_a(self):
        return self.sigma_a / self.mu_a

    @property
    def v_b(self):
        return self.sigma_b / self.mu_b

    # difference D = B - A, Section 2, eq. 1
    @property
    def mu_d(self):
        return self.mu_b - self.mu_a

    @property
    def sigma_d(self):
        variance = self.sigma_a ** 2 + self.sigma_b ** 2 - 2 * self.sigma_a * self.sigma_b * self.rho
        # rounding can leave a fully correlated pair a hair below zero
        return math.sqrt(max(0.0, variance))


def probability(race):
    """Galton approximation of the probability that path A wins the race, Section 2, eq. 2.

    The approximation is stated for mu_D > 0, and MarginError is raised otherwise.
    """
    mu_d, sigma_d = race.mu_d, race.sigma_d
    if not mu_d > 0:
        raise MarginError(f"mu_D = {mu_d:.1f} ps, and eq. 2 holds for mu_D > 0 only")
    if sigma_d == 0:
        return 1.0
    return 0.5 * (1 + math.sqrt(1 - math.exp(-2 * mu_d ** 2 / (math.pi * sigma_d ** 2))))


def margin_n_sigma(race, n=N_SIGMA):
    """The margin that a yield at n sigma asks for, n sigma_D (Appendix A, eq. A.1)."""
    return n * race.sigma_d


def required_margin(race, n=N_SIGMA):
    """mu_D^Yield of Section 2, eq. 3 (Appendix A, eq. A.4 and A.5).

    Here sigma_B scales with mu_B at a fixed V_B, so the answer differs from n sigma_D.
    """
    mu_a, sigma_a, v_b, rho = race.mu_a, race.sigma_a, race.v_b, race.rho
    a = n ** 2 * v_b * sigma_a * rho - mu_a
    b = 1 - n ** 2 * v_b ** 2
    c = mu_a ** 2 - n ** 2 * sigma_a ** 2
    if not b > 0:
        raise MarginError(f"V_B = {v_b:.3f}, and eq. 3 needs V_B below 1/{n}")
    if not a < 0 or 1 - b * c / a ** 2 < 0:
        raise MarginError(f"eq. 3 has no real mu_B above mu_A for a = {a:.4g}, b = {b:.4g}, c = {c:.4g}")
    mu_b = -a / b * (math.sqrt(1 - b * c / a ** 2) + 1)
    return mu_b - mu_a


def criterion(mu_a, mu_b):
    """mu_A mu_B / (mu_B - mu_A)^2, Section 4, eq. 4 (Appendix A, eq. A.8), largest at the critical point."""
    if not mu_b > mu_a:
        raise MarginError(f"mu_B = {mu_b:.1f} ps is not above mu_A = {mu_a:.1f} ps, so the race is lost in the mean")
    return mu_a * mu_b / (mu_b - mu_a) ** 2


def critical_point(points):
    """The (name, criterion) of largest criterion among (name, mu_A, mu_B) points, Section 4, Step 1."""
    scored = []
    for name, mu_a, mu_b in points:
        try:
            scored.append((criterion(mu_a, mu_b), name))
        except MarginError as error:
            raise MarginError(f"{name}: {error}") from None
    if not scored:
        raise MarginError("no point to choose from")
    value, name = max(scored, key=lambda each: each[0])
    return name, value


def figures(race, n=N_SIGMA):
    """(name, value) pairs in print order. Those of eq. 2 and eq. 4 come last, since mu_D <= 0 stops there."""
    yield "mu_a_ps", round(race.mu_a, 1)
    yield "mu_b_ps", round(race.mu_b, 1)
    yield "sigma_a_ps", round(race.sigma_a, 1)
    yield "sigma_b_ps", round(race.sigma_b, 1)
    yield "rho", round(race.rho, 4)
    yield "margin_mean_ps", round(race.mu_d, 1)
    yield "sigma_d_ps", round(race.sigma_d, 1)
    yield "margin_3sigma_ps", round(margin_n_sigma(race, n), 1)
    yield "margin_yield_ps", round(race.mu_d - margin_n_sigma(race, n), 1)
    yield "required_margin_ps", round(required_margin(race, n), 1)
    yield "probability", round(probability(race), 6)
    yield "criterion", round(criterion(race.mu_a, race.mu_b), 2)


def read_table(text, source="table"):
    """path_a_ps and path_b_ps from a table with a header row, fields split by commas or blanks, # comments."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if line:
            rows.append((number, re.split(r"\s*,\s*|\s+", line)))
    if not rows:
        raise MarginError(f"{source}: no header row")

    (_, header), *body = rows
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MarginError(f"{source}: no {' or '.join(missing)} column")
    if len(set(header)) != len(header):
        raise MarginError(f"{source}: a column name repeats in the header")

    columns = {name: [] for name in COLUMNS}
    for number, fields in body:
        if len(fields) != len(header):
            raise MarginError(f"{source}, line {number}: {len(fields)} fields under a header of {len(header)}")
        for name in COLUMNS:
            field = fields[header.index(name)]
            try:
                value = float(field)
            except ValueError:
                raise MarginError(f"{source}, line {number}: {name} = {field!r}") from None
            if not math.isfinite(value):
                raise MarginError(f"{source}, line {number}: {name} = {field!r}")
            columns[name].append(value)
    return columns["path_a_ps"], columns["path_b_ps"]


def report(race):
    """Print the figures as name = number, and raise MarginError where one is undefined."""
    for name, value in figures(race):
        print(f"{name} = {value}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vicrep.margin", description="Race margin from per-sample path A and B delays.")
    parser.add_argument("table", help="a table with path_a_ps and path_b_ps columns, one sample a row")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.table) as stream:
            path_a, path_b = read_table(stream.read(), arguments.table)
        report(Race.from_samples(path_a, path_b))
    except (OSError, MarginError) as error:
        print(f"vicrep.margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

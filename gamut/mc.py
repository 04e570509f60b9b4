"""Statistics of the mismatch bench from a `signoff sim ... mismatch --samples N` run (make mc).

For each sensor current the table gives the sample count, the mean and sigma of the signed gain
deviation, mean minus and plus 3 sigma, and the same with sigma replaced by its one-sided upper
95% confidence bound from the chi-square distribution, s sqrt((n - 1) / chi2(0.05, n - 1)).
"""
import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

from . import spice

ROOT = spice.ROOT
ROW = "gain_mismatch"
FIGURE = "gain_pct"
CONFIDENCE = 0.95


class MonteCarloError(RuntimeError):
    pass


def _gamma_series(a, x):
    term = total = 1.0 / a
    for count in range(1, 1000):
        term *= x / (a + count)
        total += term
        if abs(term) < abs(total) * 1e-15:
            return total * math.exp(-x + a * math.log(x) - math.lgamma(a))
    raise MonteCarloError(f"the gamma series did not converge at a={a}, x={x}")


def _gamma_fraction(a, x):
    # Lentz's continued fraction for the upper function Q(a, x)
    tiny = 1e-300
    b = x + 1.0 - a
    c = 1.0 / tiny
    d = 1.0 / b
    h = d
    for count in range(1, 1000):
        step = -count * (count - a)
        b += 2.0
        d = step * d + b
        d = tiny if abs(d) < tiny else d
        c = b + step / c
        c = tiny if abs(c) < tiny else c
        d = 1.0 / d
        delta = d * c
        h *= delta
        if abs(delta - 1.0) < 1e-15:
            return math.exp(-x + a * math.log(x) - math.lgamma(a)) * h
    raise MonteCarloError(f"the gamma fraction did not converge at a={a}, x={x}")


def chi2_cdf(x, dof):
    """P(X <= x) for X chi-square with `dof` degrees of freedom."""
    if dof <= 0:
        raise MonteCarloError(f"{dof} degrees of freedom")
    if x <= 0:
        return 0.0
    a, half = dof / 2.0, x / 2.0
    return _gamma_series(a, half) if half < a + 1.0 else 1.0 - _gamma_fraction(a, half)


def chi2_quantile(probability, dof):
    """The x at which chi2_cdf(x, dof) = probability, by bisection."""
    if not 0.0 < probability < 1.0:
        raise MonteCarloError(f"probability {probability} is not between 0 and 1")
    low, high = 0.0, max(1.0, 2.0 * dof)
    while chi2_cdf(high, dof) < probability:
        high *= 2.0
    for _ in range(200):
        middle = (low + high) / 2.0
        if chi2_cdf(middle, dof) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


def summarize(values, confidence=CONFIDENCE):
    """Mean, sigma and the 3 sigma bounds of the values, plain and with the upper confidence bound of sigma."""
    count = len(values)
    if count < 2:
        raise MonteCarloError(f"{count} samples; sigma needs two or more")
    if not all(math.isfinite(value) for value in values):
        raise MonteCarloError("a sample is not a finite number")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    sigma_upper = sigma * math.sqrt((count - 1) / chi2_quantile(1.0 - confidence, count - 1))
    return {"samples": count, "mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "sigma_upper": sigma_upper, "low_upper": mean - 3 * sigma_upper, "high_upper": mean + 3 * sigma_upper}


def row_limits(path=spice.LIMITS):
    """The bounds and the currents of the mismatch row of the locked limits."""
    try:
        rows = spice.spec_rows(path)
    except spice.SpiceError as error:
        raise MonteCarloError(str(error)) from None
    row = next((row for row in rows if row.get("name") == ROW), None)
    if row is None or "min" not in row or "max" not in row:
        raise MonteCarloError(f"{path} has no two-sided row {ROW}")
    currents = row.get("at", {}).get("isense")
    if not currents:
        raise MonteCarloError(f"row {ROW} in {path} names no sensor currents")
    return row["min"], row["max"], [str(current) for current in currents]


def samples(run, currents, count):
    """{current: [gain_pct of each sample]} from the run folder of `signoff sim`; exactly `count`
    samples of each current, each with one printed figure, must be there."""
    folder = Path(run) / "spec" / "mismatch"
    found = {}
    for current in currents:
        logs = sorted(folder.glob(f"*_isense_{current}_*_sample_*/run.log"))
        if len(logs) != count:
            raise MonteCarloError(f"{len(logs)} samples at {current} under {folder}, not {count}")
        values = []
        for log in logs:
            try:
                values.append(spice.printed(log.read_text(), [FIGURE])[FIGURE])
            except spice.SpiceError as error:
                raise MonteCarloError(f"{log}: {error}") from None
        found[current] = values
    return found


def signoff_bounds(run, current):
    """The sign-off's own mean minus and plus 3 sigma at a current, from its values.csv."""
    path = Path(run) / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(path.open()))
    except OSError as error:
        raise MonteCarloError(f"cannot read {path}: {error}") from None
    values = sorted(float(row["value"]) for row in rows
                    if row.get("row") == ROW and re.search(rf"(^|\s)isense={re.escape(current)}\b", row.get("where", "")))
    if len(values) != 2:
        raise MonteCarloError(f"{path} has {len(values)} values of {ROW} at {current}, not two")
    return values


def table(results, low_limit, high_limit, command):
    """The reStructuredText report of the statistics at each current."""
    head = ["current", "samples", "mean (%)", "sigma (%)", "mean - 3 sigma", "mean + 3 sigma",
            "upper sigma (%)", "mean - 3 upper sigma", "mean + 3 upper sigma", "within the row"]
    rows = []
    for current, stats in results.items():
        inside = low_limit <= stats["low_upper"] and stats["high_upper"] <= high_limit
        plain = low_limit <= stats["low"] and stats["high"] <= high_limit
        verdict = "yes" if inside else ("at the sample sigma only" if plain else "no")
        rows.append([current.replace("u", " uA"), str(stats["samples"])]
                    + [f"{stats[key]:.3f}" for key in ("mean", "sigma", "low", "high", "sigma_upper", "low_upper", "high_upper")]
                    + [verdict])
    widths = [max(len(line[index]) for line in [head] + rows) for index in range(len(head))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(cells):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"

    count = next(iter(results.values()))["samples"]
    out = ["Gain mismatch", "=============", "",
           f"Written by gamut.mc from ``{command}``; regenerate it by hand when the design changes.", "",
           f"The mismatch bench was run on the schematic at 2.7 V and the typical corner, {count} samples at each",
           "current, each with its own seed. The figure is the signed gain deviation 100 (I(iout) / I(sensor) - 1)",
           f"in percent, and the row holds the mean plus and minus 3 sigma within {low_limit:g} and {high_limit:g}.",
           "The upper sigma is the one-sided upper 95% confidence bound of sigma from the chi-square",
           "distribution. With 40 samples, as in CI, the sample sigma lies within 0.78 to 1.22 times the true",
           "one only 95% of the time. The last column reads yes where the bounds of the upper sigma lie",
           "within the row, and names the case where only those of the sample sigma do.", "",
           rule, line(head), rule.replace("-", "=")]
    for cells in rows:
        out += [line(cells), rule]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="statistics of a mismatch run of signoff sim")
    parser.add_argument("run", help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "mc" / "mismatch.rst"))
    parser.add_argument("--command", default="make mc")
    args = parser.parse_args()
    try:
        low_limit, high_limit, currents = row_limits()
        results = {}
        for current, values in samples(args.run, currents, args.samples).items():
            results[current] = stats = summarize(values)
            # the sign-off's own 3 sigma bounds of the same samples must be these
            theirs = signoff_bounds(args.run, current)
            if not all(math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-9) for a, b in zip(theirs, [stats["low"], stats["high"]])):
                raise MonteCarloError(f"at {current} the sign-off gives {theirs} and the samples {stats['low']}, {stats['high']}")
        text = table(results, low_limit, high_limit, args.command)
    except MonteCarloError as error:
        sys.exit(f"gamut.mc: {error}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text)


if __name__ == "__main__":
    main()

"""Distribution of sampled rows in a values.csv that signoff leaves, as a Markdown table."""

import csv
import math
import sys


class SummaryError(Exception):
    pass


def read_csv(path, columns):
    """The lines of a values.csv that signoff leaves, as dictionaries; the file must have the named columns."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not set(columns) <= set(reader.fieldnames):
                raise SummaryError(f"{path}: no {', '.join(columns)} columns")
            return list(reader)
    except OSError as error:
        raise SummaryError(f"{path}: {error}") from None


def read_values(path, rows):
    """Values of the named rows, grouped by row and corner (the first word of each place)."""
    table = read_csv(path, ("row", "where", "value"))
    groups = {}
    for entry in table:
        if entry["row"] not in rows:
            continue
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise SummaryError(f"{path}: row {entry['row']} at {entry['where']} has no number: {entry['value']!r}") from None
        if not math.isfinite(value):
            raise SummaryError(f"{path}: row {entry['row']} at {entry['where']} is {value}")
        groups.setdefault((entry["row"], entry["where"].split()[0]), []).append((value, entry["where"]))
    missing = [row for row in rows if not any(key[0] == row for key in groups)]
    if missing:
        raise SummaryError(f"{path}: no values for {', '.join(missing)}")
    return groups


def summary(values):
    """Count, mean, sample standard deviation, median and the worst (largest) value with its place."""
    numbers = sorted(value for value, _ in values)
    count = len(numbers)
    mean = sum(numbers) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (count - 1)) if count > 1 else 0.0
    middle = count // 2
    median = numbers[middle] if count % 2 else 0.5 * (numbers[middle - 1] + numbers[middle])
    worst = max(values)
    return {"count": count, "mean": mean, "sigma": sigma, "median": median, "worst": worst[0], "where": worst[1]}


def table(groups):
    lines = ["| row | corner | samples | mean | sigma | median | worst | worst sample |", "|---|---|---|---|---|---|---|---|"]
    for (row, corner), values in sorted(groups.items()):
        figures = summary(values)
        lines.append(f"| {row} | {corner} | {figures['count']} | {figures['mean']:.3f} | {figures['sigma']:.3f} | "
                     f"{figures['median']:.3f} | {figures['worst']:.3f} | {figures['where']} |")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        if len(sys.argv) < 3:
            raise SummaryError("usage: mc_summary.py VALUES.CSV ROW [ROW ...]")
        print(table(read_values(sys.argv[1], sys.argv[2:])))
    except SummaryError as error:
        print(f"mc_summary: {error}", file=sys.stderr)
        sys.exit(1)

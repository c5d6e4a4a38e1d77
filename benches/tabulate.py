#!/usr/bin/env python3
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_values  # noqa: E402


def read_rows(path):
    """{(row, where): [values]} of a signoff values.csv; a row that a bench prints more than once has several."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path} is not a values.csv of row, where and value")
        for line in reader:
            try:
                found.setdefault((line["row"], line["where"]), []).append(float(line["value"]))
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: row {line.get('row')} has no number: {line.get('value')!r}") from None
    if not found:
        raise MeasureError(f"{path} holds no rows")
    return found


def corner_table(columns, rows):
    """Lines of a plain table of the named rows (down) against the named runs (across).

    columns holds (heading, path of values.csv, where) for each run; every row must be in every run.
    """
    tables = [(heading, read_rows(path), where) for heading, path, where in columns]
    lines = ["row " + " ".join(heading for heading, _, _ in tables)]
    for row in rows:
        values = []
        for heading, found, where in tables:
            if (row, where) not in found:
                raise MeasureError(f"run {heading} has no value of {row} at {where}")
            low, high = min(found[(row, where)]), max(found[(row, where)])
            values.append(f"{low:.4g}" if low == high else f"{low:.4g}..{high:.4g}")
        lines.append(f"{row} " + " ".join(values))
    return lines


def sample_statistics(name, logs):
    """(count, mean, sigma, worst by magnitude) of one figure printed once in each sample's log."""
    values = [read_values(Path(log).read_text(errors="replace"), [name])[name] for log in logs]
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples of {name} are too few for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return len(values), mean, sigma, max(values, key=abs)


def main(argv):
    try:
        if len(argv) > 3 and argv[1] == "samples":
            count, mean, sigma, worst = sample_statistics(argv[2], argv[3:])
            print(f"{argv[2]}: {count} samples, mean {mean:.4g}, sigma {sigma:.4g}, worst {worst:.4g}")
            return 0
        if len(argv) > 3 and argv[1] == "corners" and "--" in argv:
            split = argv.index("--")
            rows, runs = argv[2:split], argv[split + 1:]
            if not rows or not runs or len(runs) % 3:
                raise MeasureError("corners takes ROW... -- HEADING VALUES.CSV WHERE ...")
            print("\n".join(corner_table([tuple(runs[at:at + 3]) for at in range(0, len(runs), 3)], rows)))
            return 0
    except (MeasureError, OSError) as error:
        print(f"tabulate.py: error: {error}", file=sys.stderr)
        return 1
    print("usage: tabulate.py samples FIGURE LOG...\n       tabulate.py corners ROW... -- HEADING VALUES.CSV WHERE ...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))

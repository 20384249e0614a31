import argparse
import sys

from agrrx import wires2x
from agrrx.wires2x import CONFIG, VALUES, ReportError, load_config, number, read_values, slack, worst


def limit_text(row):
    text = wires2x.limit_text(row) if (row.minimum, row.maximum) != (None, None) else "none"
    return f"{text} (stretch)" if row.stretch else text


def cell(row, corner, wirefactor, values):
    """The worst value of a row at a corner, with a mark where it misses its limit."""
    entries = values.get((row.name, corner, wirefactor))
    if not entries:
        return "missing" if corner in row.corners and wirefactor in row.wirefactors else ""
    value, _, _ = worst(entries, row) if (row.minimum, row.maximum) != (None, None) else entries[0]
    text = number(value)
    if (row.minimum, row.maximum) != (None, None) and slack(value, row) < 0:
        text += " (missed)"
    return text


def table(corners, rows, values):
    """Markdown table of every row at every corner, wirefactor 1 rows first."""
    head = "| Row | Limit | " + " | ".join(corners) + " |"
    lines = [head, "|" + "---|" * (len(corners) + 2)]
    for wirefactor in (1.0, 2.0):
        for name, row in rows.items():
            if wirefactor not in row.wirefactors:
                continue
            cells = [cell(row, corner, wirefactor, values) for corner in corners]
            if not any(cells):
                continue
            label = name if wirefactor == 1.0 else f"{name} (wirefactor {number(wirefactor)})"
            lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agrrx.results")
    parser.add_argument("--values", default=VALUES)
    parser.add_argument("--config", default=CONFIG)
    arguments = parser.parse_args(argv)
    corners, rows = load_config(arguments.config)
    values = read_values(arguments.values, corners)
    print(table(corners, rows, values))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)

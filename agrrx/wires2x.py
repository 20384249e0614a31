import argparse
import csv
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = "build/signoff/agrrx/spec/values.csv"
CONFIG = "signoff/agrrx.toml"
REPORT = "doc/wires2x.rst"
PLOT = "doc/plots/wires2x.png"
COLUMNS = ("row", "where", "value", "unit", "netlist")
WIREFACTORS = (1.0, 2.0)
CONTINUED = " \\"


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Margin:
    label: str
    nominal: tuple          # rows judged at wirefactor 1, together covering the corners
    doubled: tuple          # rows judged at wirefactor 2, mostly stretch rows
    corners: tuple = ()     # empty for every corner of the configuration


# MARGINS
# Each wirefactor-1 row and its wirefactor-2 stretch row, by row name.
MARGINS = (
    Margin("Inner eye height", ("inner_eye_height", "eye_height_wires1x"), ("eye_height_wires2x",)),
    Margin("Inner eye width", ("inner_eye_width", "eye_width_wires1x"), ("eye_width_wires2x",)),
    Margin("PRBS7 errors", ("prbs7_errors",), ("errors_wires2x",)),
    Margin("Latency", ("latency", "latency_wires1x"), ("latency_wires2x",)),
    Margin("Energy per bit", ("energy_per_bit",), ("energy_wires2x",), ("tt_0p700v_25c",)),
    Margin("Model eye agreement", ("model_eye_agreement",), ("model_agreement_wires2x",)),
    Margin("DFE loop margin", ("dfe_loop_margin",), ("dfe_loop_margin_wires2x",)),
    Margin("Retimed even hold", ("dfe_hold_even",), ("dfe_hold_even_wires2x",)),
    Margin("Retimed odd hold", ("dfe_hold_odd",), ("dfe_hold_odd_wires2x",)),
    Margin("Level-1 demux capture margin", ("demux_capture_margin",), ("demux_capture_margin_wires2x",)),
    Margin("Slicer clock duty", ("slicer_clock_duty",), ("duty_wires2x",)),
    Margin("Training time", ("training_time",), ("training_time_wires2x",)),
)

# Offset after trim is judged at wirefactor 1 only: the mismatch bench draws
# 16 seeds at every corner and is the longest bench after the lane.
NOMINAL_ONLY = (
    Margin("Slicer offset after trim", ("slicer_offset_trimmed",), ()),
)

# Rows that the sign-off configuration does not give values for yet. A row
# listed here is reported as not built instead of missing; once it has values
# the generator stops and asks for it to come off the list.
NOT_BUILT = frozenset()


# CONFIGURATION

@dataclass(frozen=True)
class Row:
    name: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    wirefactors: tuple              # from the row's at, (1.0,) when it has none
    corners: tuple


def read_config(path):
    """[[corner]] and [[spec]] tables of a sign-off configuration and its includes."""
    corners, rows = [], {}
    seen = set()

    def read(file):
        file = Path(file)
        if file in seen:
            raise ReportError(f"{file} is included twice")
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"cannot read {file}: {error}") from error
        if "include" in data:
            read(ROOT / data["include"])
        corners.extend(data.get("corner", []))
        for spec in data.get("spec", []):
            if spec["name"] in rows:
                raise ReportError(f"row {spec['name']} is defined twice")
            rows[spec["name"]] = spec

    read(path)
    if not corners:
        raise ReportError(f"{path} names no corner")
    return corners, rows


def load_config(path):
    """Corner names and the [[spec]] rows, as Row, of a sign-off configuration."""
    corner_tables, rows = read_config(path)
    corners = [corner["name"] for corner in corner_tables]
    table = {}
    for name, spec in rows.items():
        factors = spec.get("at", {}).get("wirefactor", 1.0)
        factors = factors if isinstance(factors, list) else [factors]
        table[name] = Row(name, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                          bool(spec.get("stretch", False)), tuple(float(factor) for factor in factors),
                          tuple(spec.get("corners", corners)))
    return tuple(corners), table


def check_table(margins, rows, not_built):
    """Every row the table names is in the configuration or on the not-built list."""
    for margin in margins:
        for wirefactor, names in ((1.0, margin.nominal), (2.0, margin.doubled)):
            for name in names:
                if name in rows:
                    if wirefactor not in rows[name].wirefactors:
                        raise ReportError(f"row {name} is not judged at wirefactor {wirefactor:g}, "
                                          "where the table lists it")
                elif name not in not_built:
                    raise ReportError(f"row {name} is neither in the configuration nor listed as not built")


# VALUES

def parse_where(where, corners):
    """Corner name and wirefactor of a values.csv 'where' field."""
    words = where.split()
    if not words or words[0] not in corners:
        raise ReportError(f"'{where}' does not start with a corner of the configuration")
    wirefactor = 1.0
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if key != "wirefactor" or not equals:
            raise ReportError(f"'{where}' sets {word}; a sign-off run varies only wirefactor")
        try:
            wirefactor = float(value)
        except ValueError:
            raise ReportError(f"'{where}' has a garbled wirefactor") from None
    return words[0], wirefactor


def read_values(path, corners, values=None):
    """{(row, corner, wirefactor): [(value, unit, netlist), ...]} from a values.csv, added to values."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run `signoff run {CONFIG}` first")
    values = {} if values is None else values
    count = len(values)
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != COLUMNS:
            raise ReportError(f"{path}: the header is not {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise ReportError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise ReportError(f"{path}:{number}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}:{number}: value '{text}' is not finite")
            corner, wirefactor = parse_where(where, corners)
            values.setdefault((row, corner, wirefactor), []).append((value, unit, netlist))
    if len(values) == count:
        raise ReportError(f"{path} holds no value")
    return values


def slack(value, row):
    """Distance of value inside the row's limits, negative outside."""
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    if not sides:
        raise ReportError(f"row {row.name} has no limit, so no value of it is the worst")
    return min(sides)


def worst(entries, row):
    """The entry nearest to or furthest beyond the row's limits."""
    if len({value for value, _, _ in entries}) == 1:
        return entries[0]
    return min(entries, key=lambda entry: slack(entry[0], row))


def verdict(value, row):
    return "met" if slack(value, row) >= 0 else "missed"


# TABLE

@dataclass
class Cell:
    status: str                 # value, missing, not built, not run
    value: float | None = None
    unit: str = ""
    netlist: str = ""
    row: str = ""


@dataclass
class Line:
    margin: Margin
    corner: str
    nominal: Cell
    doubled: Cell

    @property
    def move(self):
        if self.nominal.value is None or self.doubled.value is None:
            return None
        return self.doubled.value - self.nominal.value


def lookup(names, corner, wirefactor, values, rows, not_built):
    found = []
    for name in names:
        for value, unit, netlist in values.get((name, corner, wirefactor), []):
            if name in not_built:
                raise ReportError(f"row {name} has values in the run; take it off the not-built list")
            found.append((name, value, unit, netlist))
    if not found:
        judged = [name for name in names if name in rows and corner in rows[name].corners]
        if any(name not in not_built for name in judged):
            return Cell("missing")
        if any(name in not_built for name in names):
            return Cell("not built")
        return Cell("missing")
    name = found[0][0]
    for other in {other for other, *_ in found} - {name}:
        # The same figure under two row names, as `signoff sim` prints every row at every variant
        if sorted(entry[1] for entry in found if entry[0] == other) != \
                sorted(entry[1] for entry in found if entry[0] == name):
            raise ReportError(f"rows {name} and {other} differ at {corner}, wirefactor {wirefactor:g}")
    found = [entry for entry in found if entry[0] == name]
    if len({unit for _, _, unit, _ in found}) > 1:
        raise ReportError(f"row {name} has two units at {corner}")
    value, unit, netlist = worst([entry[1:] for entry in found], rows[name])
    return Cell("value", value, unit, netlist, name)


def build_table(margins, corners, values, rows, not_built):
    lines = []
    for margin in margins:
        for corner in margin.corners or corners:
            nominal = lookup(margin.nominal, corner, 1.0, values, rows, not_built)
            if margin.doubled:
                doubled = lookup(margin.doubled, corner, 2.0, values, rows, not_built)
            else:
                doubled = Cell("not run")
            if nominal.unit and doubled.unit and nominal.unit != doubled.unit:
                raise ReportError(f"{margin.label} at {corner}: units {nominal.unit} and {doubled.unit}")
            lines.append(Line(margin, corner, nominal, doubled))
    return lines


def missing_cells(lines):
    return [(line, factor) for line in lines
            for factor, cell in ((1.0, line.nominal), (2.0, line.doubled)) if cell.status == "missing"]


# REPORT

def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def cell_text(cell):
    if cell.status == "value":
        return f"{number(cell.value)} {cell.unit}".strip()
    return cell.status


def doubled_verdict(line, rows):
    cell = line.doubled
    if cell.status != "value":
        return ""
    row = rows[cell.row]
    if row.minimum is None and row.maximum is None:
        return "no limit"
    text = verdict(cell.value, row)
    return f"{text} ({cell.row}{', stretch' if row.stretch else ''})"


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {number(row.minimum)}")
    if row.maximum is not None:
        parts.append(f"at most {number(row.maximum)}")
    return ", ".join(parts) + (f" {row.unit}" if row.unit else "")


def render(lines, rows, sources, config, plot_name):
    arguments = [f"--values {path}" for path, _ in sources] + [f"--config {config}"]
    netlists = sorted({cell.netlist for line in lines for cell in (line.nominal, line.doubled) if cell.netlist})
    out = [
        "..",
        "   Generated by the command below; `make wires2x` runs it on the values of `make signoff`.",
        "",
        "   python3 -m agrrx.wires2x \\",
        *[f"       {argument}" + (CONTINUED if number < len(arguments) - 1 else "")
          for number, argument in enumerate(arguments)],
        "",
        *[f"   It read {path}, last written at {stamp}." for path, stamp in sources],
        "   Edit agrrx/wires2x.py, not this file.",
        "",
        "Doubled-wire report",
        "===================",
        "",
        "Nothing analog is drawn on ASAP7, so the layout step of this design is a study",
        "of every margin with every wire load doubled (wirefactor = 2). That doubles the",
        "0.15 fF on every local net and the clock wire's capacitance per micron, while",
        "the wire's resistance stays as it is. We compare each margin at wirefactor 1",
        "with the same figure at wirefactor 2, at every corner.",
        "",
        f"Every figure below is {' and '.join(netlists) if netlists else 'absent'} and comes from",
        "the values named in the comment at the head of this file. Each value at",
        "wirefactor 2 gets a verdict against the limit of its row. Most of these rows",
        "are stretch rows, marked as such, and a miss there gates nothing. When a row",
        "gives several values at one corner (both clock phases, for example), the one",
        "nearest its limit is shown.",
        "",
        "Energy per bit is shown at the typical corner, where the specification binds",
        "it. Offset after trim is judged at wirefactor 1 only, to spare the mismatch",
        "bench's time. It draws 16 seeds at every corner and is the longest bench after",
        "the lane, and a wirefactor-2 run would add about 28 CPU-minutes a corner to CI.",
        "",
        "Margins",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Margin",
        "     - Corner",
        "     - Wirefactor 1",
        "     - Wirefactor 2",
        "     - Move",
        "     - Verdict at wirefactor 2",
    ]
    for line in lines:
        move = line.move
        unit = line.nominal.unit or line.doubled.unit
        out += [
            f"   * - {line.margin.label}",
            f"     - {line.corner}",
            f"     - {cell_text(line.nominal)}",
            f"     - {cell_text(line.doubled)}",
            f"     - {'' if move is None else f'{move:+.4g} {unit}'.strip()}",
            f"     - {doubled_verdict(line, rows)}",
        ]
    out += ["", "Limits of the rows at wirefactor 2", "----------------------------------", ""]
    names = sorted({name for line in lines for name in line.margin.doubled})
    for name in names:
        if name in rows:
            out.append(f"- {name}: {limit_text(rows[name])}")
        else:
            out.append(f"- {name}: not built yet")
    gaps = [(line, factor) for line in lines
            for factor, cell in ((1.0, line.nominal), (2.0, line.doubled))
            if cell.status in ("missing", "not built")]
    out += ["", "Gaps", "----", ""]
    if gaps:
        out += ["These places have no value in the run. A missing one is an error of the run,",
                "and one not built yet belongs to a row that the configuration does not give yet.", ""]
        for line, factor in gaps:
            cell = line.nominal if factor == 1.0 else line.doubled
            names = line.margin.nominal if factor == 1.0 else line.margin.doubled
            out.append(f"- {line.margin.label}, {line.corner}, wirefactor {factor:g}: {cell.status} "
                       f"(rows {', '.join(names)})")
    else:
        out.append("Every margin has a value at every place in the table.")
    out += ["", "Plot", "----", "",
            "Each panel shows one margin against wirefactor, with one line a corner.", "",
            f".. image:: plots/{plot_name}", "   :width: 100%", ""]
    return "\n".join(line.rstrip() for line in out)


def plot(lines, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    margins = []
    for line in lines:
        if line.margin.doubled and line.margin not in margins:
            margins.append(line.margin)
    columns = 4
    rows = max(1, math.ceil(len(margins) / columns))
    figure, axes = plt.subplots(rows, columns, figsize=(10, 2.3 * rows), squeeze=False)
    for axis, margin in zip(axes.flat, margins):
        unit = ""
        for index, corner in enumerate(corners):
            for line in lines:
                if line.margin == margin and line.corner == corner:
                    points = [(factor, cell.value) for factor, cell in ((1.0, line.nominal), (2.0, line.doubled))
                              if cell.value is not None]
                    unit = unit or line.nominal.unit or line.doubled.unit
                    if points:
                        axis.plot(*zip(*points), marker="o", color=f"C{index}", label=corner)
        axis.set_title(f"{margin.label} ({unit})" if unit else margin.label, fontsize=8)
        axis.set_xticks(WIREFACTORS, [f"wirefactor {factor:g}" for factor in WIREFACTORS])
        axis.set_xlim(0.8, 2.2)
        axis.tick_params(labelsize=7)
    for axis in list(axes.flat)[len(margins):]:
        axis.axis("off")
    handles, labels = [], []
    for axis in axes.flat:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            if label not in labels:
                handles.append(handle)
                labels.append(label)
    if handles:
        figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def generate(values_paths, config_path, report_path, plot_path,
             margins=MARGINS + NOMINAL_ONLY, not_built=NOT_BUILT):
    """Write the report and plot; returns the places where a value is missing."""
    corners, rows = load_config(config_path)
    check_table(margins, rows, not_built)
    values = {}
    sources = []
    for path in values_paths:
        read_values(path, corners, values)
        stamp = datetime.fromtimestamp(os.path.getmtime(path), timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        sources.append((relative(path), stamp))
    lines = build_table(margins, corners, values, rows, not_built)
    report_path = Path(report_path)
    plot_path = Path(plot_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(render(lines, rows, sources, relative(config_path), plot_path.name))
    plot(lines, corners, plot_path)
    return missing_cells(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agrrx.wires2x")
    parser.add_argument("--values", action="append",
                        help=f"a values.csv of signoff run or signoff sim, repeatable (default {VALUES})")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--plot", default=PLOT)
    arguments = parser.parse_args(argv)
    try:
        missing = generate(arguments.values or [VALUES], arguments.config, arguments.report, arguments.plot)
    except ReportError as error:
        print(f"wires2x: {error}", file=sys.stderr)
        return 1
    for line, factor in missing:
        names = line.margin.nominal if factor == 1.0 else line.margin.doubled
        print(f"wires2x: {line.margin.label} at {line.corner}, wirefactor {factor:g}: no value "
              f"(rows {', '.join(names)})", file=sys.stderr)
    print(f"wires2x: wrote {arguments.report} and {arguments.plot}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())

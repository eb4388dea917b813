"""Rows of the datasheet from a sign-off run: python3 doc/datasheet_table.py RUN_FOLDER RUN_NAME [options]"""

import argparse
import csv
import fnmatch
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")

# Rows that parts still in progress add to the 1 Gb/s receiver's configuration; until then they stand as not
# built. A configuration with no specification's rows (the 2 Gb/s variant) expects none of them.
EXPECTED_ROWS = {
    "model_bandwidth": ("model", "model: -3 dB bandwidth of the receiver"),
    "gbw_advantage": ("gbw_advantage", "gain cell against the best resistively loaded pair"),
}
MODEL_BENCH = "model"
LOGIC_SOURCES = {"controller": "RTL in Icarus", "controller_flow": "routed controller, OpenROAD on sky130hd"}
NOT_BUILT = "not built"


class TableError(Exception):
    pass


class Row:
    def __init__(self, spec):
        self.name = spec["name"]
        self.figure = spec.get("figure", "")
        self.bench = self.figure.split(".")[0] if self.figure else spec.get("bench", "")
        self.minimum = spec.get("min")
        self.maximum = spec.get("max")
        self.unit = spec.get("unit", "")
        self.samples = spec.get("samples")
        self.statistic = spec.get("statistic")
        self.stretch = bool(spec.get("stretch", False))
        self.label = spec.get("about", self.name)
        self.values = []
        self.status = None
        self.pending = False
        self.extracted = []

    def margin(self, value):
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        if not margins:
            raise TableError(f"row {self.name} has values but no limit")
        return min(margins)


# Configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: file missing") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_layers(path, root, seen=()):
    # included files first, as signoff adds them up
    if path in seen:
        raise TableError(f"{path}: included twice")
    config = read_toml(path)
    included = config.get("include", [])
    layers = []
    for name in [included] if isinstance(included, str) else included:
        layers += read_layers(root / name, root, (*seen, path))
    return layers + [(path, config)]


def read_config(path, root):
    layers = read_layers(Path(path), root)
    corners, specification, project = [], [], []
    for layer, config in layers:
        corners += [corner["name"] for corner in config.get("corner", [])]
        # the locked limits file holds the specification's rows, every other file the project's own
        rows = specification if layer.name.endswith(".limits.toml") else project
        rows.extend(Row(spec) for spec in config.get("spec", []))
    if not corners:
        raise TableError(f"{path}: no corners in the configuration or its includes")
    names = [row.name for row in specification + project]
    duplicates = {name for name in names if names.count(name) > 1}
    if duplicates:
        raise TableError(f"{path}: rows defined twice: {', '.join(sorted(duplicates))}")
    for name, (bench, about) in EXPECTED_ROWS.items() if specification else ():
        if name not in names:
            project.append(Row({"name": name, "bench": bench, "about": about}))
    return layers[-1][1].get("name", Path(path).stem), corners, specification, project


def read_pending(path, config_name):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: file missing") from None
    patterns = []
    prefix = f"{config_name}:spec:"
    for line in lines:
        words = line.split()
        if words and not line.startswith("#") and words[0].startswith(prefix):
            patterns.append(words[0][len(prefix):])
    return patterns


# Run

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: file missing") from None
    lines = text.splitlines()
    if not lines:
        raise TableError(f"{path}: empty file")
    reader = csv.reader(lines)
    header = next(reader)
    if tuple(header) != VALUES_COLUMNS:
        raise TableError(f"{path}: columns {','.join(header)}, expected {','.join(VALUES_COLUMNS)}")
    values = []
    for line_number, fields in enumerate(reader, 2):
        where = f"{path}, line {line_number}"
        if len(fields) != len(VALUES_COLUMNS):
            raise TableError(f"{where}: {len(fields)} fields, expected {len(VALUES_COLUMNS)}")
        entry = dict(zip(VALUES_COLUMNS, fields))
        for column in ("row", "where", "netlist"):
            if not entry[column].strip():
                raise TableError(f"{where}: the {column} column is empty")
        entry["value"] = number(entry["value"], where)
        values.append(entry)
    return values


def read_status(path):
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise TableError(f"{path}: file missing") from None
    if len(lines) < 2:
        raise TableError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if tuple(header) != TABLE_COLUMNS:
        raise TableError(f"{path}: columns {header}, expected {list(TABLE_COLUMNS)}")
    entries = []
    for line_number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_COLUMNS):
            raise TableError(f"{path}, line {line_number}: not a row of {len(TABLE_COLUMNS)} cells")
        entries.append(dict(zip(TABLE_COLUMNS, cells)))
    return entries


def split_where(text, corners, row):
    head = text.split(",")[0].split()[0]
    if head not in corners:
        raise TableError(f"row {row}: {text!r} names no corner of the configuration ({', '.join(corners)})")
    return head


def attach(rows, corners, values, statuses, pending, spec):
    by_name = {row.name: row for row in rows}
    for entry in values:
        row = by_name.get(entry["row"])
        if row is None:
            raise TableError(f"values.csv holds the row {entry['row']!r}, which the configuration does not define")
        if entry["unit"] != row.unit:
            raise TableError(f"row {row.name}: unit {entry['unit']!r} in values.csv, {row.unit!r} in the configuration")
        row.values.append((split_where(entry["where"], corners, row.name), entry["where"], entry["value"],
                           entry["netlist"]))

    # table.md names a row by its about text, which two rows may share, so rows take its entries in order
    unused = list(statuses)
    for row in rows:
        for index, entry in enumerate(unused):
            if entry["Row"] == row.label:
                row.status = entry["Status"]
                del unused[index]
                break
        row.pending = any(fnmatch.fnmatchcase(row.name, pattern) for pattern in pending)
        if row.values:
            row.extracted = extracted_cells(spec, row.bench)
        if row.values and row.status is None:
            raise TableError(f"row {row.name} has values in values.csv but no line in table.md")
    if unused:
        raise TableError(f"table.md holds rows that the configuration does not define: "
                         f"{', '.join(entry['Row'] for entry in unused)}")


def extracted_cells(spec, bench):
    # Every run folder of a bench holds the cells that it simulated, each headed "* NAME" or
    # "* NAME, extracted by Magic". values.csv says schematic as soon as one block is, so this tells
    # which drawn blocks were extracted.
    found = {}
    for cells in sorted(Path(spec).glob(f"{bench}/*/cells.spice")):
        names = frozenset(line[2:].split(",")[0] for line in cells.read_text().splitlines()
                          if line.startswith("* ") and line.rstrip().endswith(", extracted by Magic"))
        found[cells.parent.name] = names
    if len(set(found.values())) > 1:
        raise TableError(f"runs of the bench {bench} extracted different cells: "
                         + "; ".join(f"{run} {', '.join(sorted(names)) or 'none'}" for run, names in found.items()))
    return sorted(next(iter(found.values()))) if found else []


# Figures

def format_value(value, signed=False):
    if value == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    if abs(value) < 1e-3:
        text = f"{value:.2g}"
    elif "." in text:
        text = text.rstrip("0").rstrip(".")
    return f"+{text}" if signed and value > 0 else text


def format_limit(value, signed=False):
    text = f"{value:g}"
    return f"+{text}" if signed and value > 0 else text


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{format_limit(row.minimum, True)} to {format_limit(row.maximum, True)} {row.unit}"
    if row.minimum is not None:
        return f"at least {format_limit(row.minimum)} {row.unit}"
    if row.maximum is not None:
        return f"at most {format_limit(row.maximum)} {row.unit}"
    return ""


def seed_count(row):
    counts = {int(where.split(" of ")[1].split()[0]) for _, where, _, _ in row.values if " samples" in where}
    counts |= {len({where for _, where, _, _ in row.values if " sample " in where})} - {0}
    if len(counts) > 1:
        raise TableError(f"row {row.name}: runs of {sorted(counts)} seeds")
    return counts.pop() if counts else row.samples


def row_title(row):
    notes = []
    if row.samples:
        notes.append(f"{seed_count(row)} seeds")
    if row.statistic:
        notes.append(row.statistic.replace("3sigma", "3 sigma"))
    if row.stretch:
        notes.append("stretch")
    return f"{row.name} ({', '.join(notes)})" if notes else row.name


def corner_cell(row, corner):
    values = [value for name, _, value, _ in row.values if name == corner]
    if not values:
        return ""
    signed = row.minimum is not None and row.maximum is not None
    if row.statistic == "3sigma":
        return f"{format_value(min(values), signed)} to {format_value(max(values), signed)}"
    worst = min(values, key=row.margin)
    return format_value(worst, signed)


def worst_cell(row, corners):
    if not row.values:
        return NOT_BUILT
    order = {corner: index for index, corner in enumerate(corners)}
    candidates = sorted(row.values, key=lambda entry: order[entry[0]])
    corner, _, value, _ = min(candidates, key=lambda entry: row.margin(entry[2]))
    signed = row.minimum is not None and row.maximum is not None
    return f"{format_value(value, signed)} at {corner}"


def source_cell(row):
    if not row.values:
        return ""
    if row.bench == MODEL_BENCH:
        return "model"
    if row.bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[row.bench]
    netlists = []
    for _, _, _, netlist in row.values:
        if netlist not in netlists:
            netlists.append(netlist)
    source = " and ".join(netlists)
    # signoff says configured for a deck that instances its cells beside its own devices
    if source == "configured":
        source = "schematic"
    if source == "schematic" and row.extracted:
        source += f" with {' and '.join(row.extracted)} extracted"
    return source


def status_cell(row):
    if not row.values:
        return "pending" if row.pending else NOT_BUILT
    status = row.status.split(" on the ")[0]
    if row.pending:
        status += ", pending"
    return status


# reStructuredText

def simple_table(header, rows):
    widths = [max(len(line[column]) for line in [header, *rows]) for column in range(len(header))]
    border = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([border, line(header), border, *(line(cells) for cells in rows), border])


def table(rows, corners):
    header = ["Row", "Limit", *corners, "Worst", "Source", "Bench", "Status"]
    lines = []
    for row in rows:
        lines.append([row_title(row), limit_text(row),
                      *(corner_cell(row, corner) for corner in corners),
                      worst_cell(row, corners), source_cell(row), row.bench, status_cell(row)])
    return simple_table(header, lines)


def render(run_folder, run_name, config_path, pending_path, root):
    config_name, corners, specification, project = read_config(config_path, root)
    spec = Path(run_folder) / "spec"
    values = read_values(spec / "values.csv")
    statuses = read_status(spec / "table.md")
    attach(specification + project, corners, values, statuses, read_pending(pending_path, config_name), spec)
    shown = Path(run_folder).resolve()
    if shown.is_relative_to(Path(root).resolve()):
        shown = shown.relative_to(Path(root).resolve())
    lines = [
        f".. Generated by doc/datasheet_table.py from {run_name} ({shown}); do not edit.",
        "",
        f"Every value below comes from {run_name}. The value of each corner is the worst of its seeds "
        "where a row has them, and a 3 sigma row gives mean minus and plus 3 sigma.",
        "",
    ]
    if specification:
        lines += ["Rows of the specification:", "", table(specification, corners), "",
                  "The project's own rows:", ""]
    else:
        lines += ["Every row is the project's own:", ""]
    return "\n".join(lines + [table(project, corners), ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path, help="folder of the run, holding spec/values.csv and spec/table.md")
    parser.add_argument("run_name", help="the run's name, for example the commit and the command")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "receiver.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--root", type=Path, default=ROOT, help="folder that the configuration's paths start from")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet_rows.rst")
    arguments = parser.parse_args(argv)
    try:
        text = render(arguments.run_folder, arguments.run_name, arguments.config, arguments.pending, arguments.root)
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
    arguments.output.write_text(text)


if __name__ == "__main__":
    main()

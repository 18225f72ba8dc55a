# ----------------------------------------------------------------------------
# table.py  row figures at each crossing, from signoff sim
# ----------------------------------------------------------------------------

import csv
import math
import sys
import tomllib
from pathlib import Path

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


# ============================================================================
# Configuration
# ============================================================================

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}")


def own_corners(config):
    """Names of the corners that the configuration itself defines, in order."""
    names = [corner.get("name") for corner in read_toml(config).get("corner", [])]
    if not names:
        raise TableError(f"{config} defines no corner")
    if not all(isinstance(name, str) and name for name in names):
        raise TableError(f"{config} has a corner without a name")
    if len(set(names)) != len(names):
        raise TableError(f"{config} names a corner twice")
    return names


def rows(config, root=Path(".")):
    """Every [[spec]] row of the configuration and its includes, in order."""
    found = []
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            raise TableError(f"{path} is included twice")
        seen.add(path)
        data = read_toml(path)
        found.extend(data.get("spec", []))
        included = data.get("include", [])
        if isinstance(included, str):
            included = [included]
        pending.extend(root / name for name in included)
    return found


def crossing_rows(config, root=Path(".")):
    """Rows that hold at every corner: no corner list of their own, no samples."""
    return [row for row in rows(config, root) if "corners" not in row and "samples" not in row]


# ============================================================================
# Results of one corner
# ============================================================================

def read_status(path):
    """{row label: (limit, unit, status)} from signoff's table.md."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    table = [line for line in lines if line.startswith("|")]
    if len(table) < 2:
        raise TableError(f"{path} holds no table")
    header = [cell.strip() for cell in table[0].strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise TableError(f"{path} has columns {header}")
    found = {}
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise TableError(f"{path} has a row of {len(cells)} cells: {line}")
        entry = dict(zip(TABLE_COLUMNS, cells))
        if not entry["Status"]:
            raise TableError(f"{path} gives no status for {entry['Row']}")
        found[entry["Row"]] = (entry["Limit"], entry["Unit"], entry["Status"])
    return found


def read_values(path, corner):
    """{row name: value} from signoff's values.csv of one corner."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != VALUE_COLUMNS:
                raise TableError(f"{path} has columns {reader.fieldnames}")
            entries = list(reader)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    found = {}
    for entry in entries:
        if entry["where"] != corner:
            raise TableError(f"{path} holds a value at {entry['where']}, not at {corner}")
        if entry["row"] in found:
            raise TableError(f"{path} holds two values of {entry['row']}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise TableError(f"{path} gives {entry['row']} as {entry['value']!r}")
        if not math.isfinite(value):
            raise TableError(f"{path} gives {entry['row']} as {value}")
        found[entry["row"]] = value
    return found


# ============================================================================
# Table
# ============================================================================

def label(row):
    return row.get("about", row["name"])


def number(value):
    """Four significant digits with their trailing zeros, and counts as integers."""
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    return f"{value:#.4g}"


def cell(value, status):
    """A value as printed, in bold where signoff did not find the row met."""
    text = "none" if value is None else number(value)
    return text if status.split()[0] == "met" else f"**{text}**"


def table(config, folder, root=Path(".")):
    """Markdown table of each crossing row at each corner, and the count of misses."""
    corners = own_corners(config)
    candidates = crossing_rows(config, root)
    results = {}
    for corner in corners:
        spec = Path(folder) / corner / "spec"
        results[corner] = (read_status(spec / "table.md"), read_values(spec / "values.csv", corner))

    chosen = []
    for row in candidates:
        present = [label(row) in results[corner][0] for corner in corners]
        if any(present) and not all(present):
            raise TableError(f"row {row['name']} is missing at some corners")
        if all(present):
            chosen.append(row)
    if not chosen:
        raise TableError("no row of the configuration was simulated")

    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    misses = 0
    for row in chosen:
        limit, unit, _ = results[corners[0]][0][label(row)]
        cells = []
        for corner in corners:
            statuses, values = results[corner]
            status = statuses[label(row)][2]
            if status.split()[0] != "met":
                misses += 1
            cells.append(cell(values.get(row["name"]), status))
        lines.append(f"| {row['name']} | {limit} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", misses


# ============================================================================
# Command line
# ============================================================================

def main(arguments):
    if len(arguments) == 2 and arguments[0] == "corners":
        print("\n".join(own_corners(arguments[1])))
        return 0
    if len(arguments) == 3 and arguments[0] == "table":
        text, misses = table(arguments[1], arguments[2])
        print(text, end="")
        if misses:
            print(f"figures not met: {misses}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m crossings.table corners CONFIG | table CONFIG FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except TableError as error:
        print(f"crossings table failed: {error}", file=sys.stderr)
        sys.exit(2)

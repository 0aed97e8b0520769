import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNERS = ("typ", "slow", "fast", "slow_cold")
START = ".. electrical table start"
END = ".. electrical table end"
# benches that run no transistors, with what their figures come from
SOURCES = {"model": "model", "logic": "RTL", "flow": "routed netlist"}


class TableError(Exception):
    pass


# CONFIGURATION

def load_config(path):
    """The configuration's rows as (name, row, own), own False for rows from included files, and its benches."""
    path = ROOT / path if not Path(path).is_absolute() else Path(path)
    try:
        settings = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    rows, benches = [], {bench["name"]: bench for bench in settings.get("bench", [])}
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner_rows, inner_benches = load_config(name)
        rows += [(row, False) for row, _ in inner_rows]
        benches |= inner_benches
    rows += [(row, True) for row in settings.get("spec", [])]
    return rows, benches


def netlist_of(row, benches, written):
    """What a row's figures were simulated on. signoff says "schematic" while any cell of the bench has
    no layout, so a bench that holds the gyrator is named as extracted there and schematic elsewhere."""
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if written in ("layout", "configured"):
        return "extracted"
    if written != "schematic":
        raise TableError(f"row {row['name']}: unknown netlist {written!r}")
    settings = benches.get(bench, {})
    if "deck" in settings:
        holds = re.search(r"(?mi)^x.*\b(gyrator|filter|almpi)\b", (ROOT / settings["deck"]).read_text())
    else:
        cells = settings.get("cell", [])
        holds = "gyrator" in ([cells] if isinstance(cells, str) else cells)
    return "gyrator extracted, rest schematic" if holds else "schematic"


# VALUES

def read_values(path):
    """Lines of signoff's values.csv as dicts with a float value. Any line that does not parse is an error."""
    try:
        stream = open(path, newline="")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    with stream:
        table = csv.reader(stream)
        header = next(table, None)
        if header is None or [field.strip() for field in header] != list(COLUMNS):
            raise TableError(f"{path}: header {header} is not {','.join(COLUMNS)}")
        lines = []
        for number, fields in enumerate(table, start=2):
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            line = dict(zip(COLUMNS, (field.strip() for field in fields)))
            try:
                line["value"] = float(line["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(line["value"]):
                raise TableError(f"{path}:{number}: value is not finite")
            corner = re.split(r"[ ,]", line["where"])[0]
            if corner not in CORNERS:
                raise TableError(f"{path}:{number}: {line['where']!r} names no corner")
            line["corner"] = corner
            lines.append(line)
    if not lines:
        raise TableError(f"{path}: no values")
    return lines


# TABLE

def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "none"


def placed(line):
    condition = line["where"][len(line["corner"]):].strip(" ,")
    return f"{number(line['value'])} ({line['corner']}{', ' + condition if condition else ''})"


def cells_of(row, lines, benches):
    found = [line for line in lines if line["row"] == row["name"]]
    parameter = row.get("about", row["name"]) + (" (stretch)" * bool(row.get("stretch")))
    first = [f"``{row['name']}``", parameter, limit(row)]
    if not found:
        return first + ["not measured", "", "", row.get("unit", ""), ""]
    least = min(found, key=lambda line: line["value"])
    most = max(found, key=lambda line: line["value"])
    typical = [line for line in found if line["corner"] == "typ"]
    if not typical:
        middle = "not run at typ"
    elif len(typical) == 1:
        middle = number(typical[0]["value"])
    else:
        middle = ", ".join(placed(line) for line in typical)
    kinds = sorted({netlist_of(row, benches, line["netlist"]) for line in found})
    return first + [placed(least), middle, placed(most), found[0]["unit"] or row.get("unit", ""), ", ".join(kinds)]


def list_table(title, rows):
    text = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 14 30 10 12 10 12 6 12", ""]
    for cells in [["Row", "Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Netlist"], *rows]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return text


def tables(lines, run_label, config):
    rows, benches = load_config(config)
    names = {row["name"] for row, _ in rows}
    if unknown := sorted({line["row"] for line in lines} - names):
        raise TableError(f"rows not in {config}: {', '.join(unknown)}")
    specification = [cells_of(row, lines, benches) for row, own in rows if not own]
    project = [cells_of(row, lines, benches) for row, own in rows if own]
    text = [f"The tables below are generated by ``doc/electrical.py`` from ``spec/values.csv`` of one signoff",
            f"run, labelled \"{run_label}\". Min and max name their corner.", ""]
    text += list_table("Specification", specification)
    if project:
        text += [""] + list_table("Project rows", project)
    return "\n".join(text)


def rewrite(datasheet, body, start=START, end=END, error=TableError):
    """Replace what lies between the two marker comments of the datasheet."""
    text = Path(datasheet).read_text()
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise error(f"{datasheet} needs exactly one '{start}' line before one '{end}' line")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    Path(datasheet).write_text(f"{head}{start}\n\n{body}\n\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rewrite the electrical tables of the datasheet from signoff's values.csv.")
    parser.add_argument("values")
    parser.add_argument("run_label")
    parser.add_argument("--config", default="signoff/almpi.toml")
    parser.add_argument("--datasheet", default=str(ROOT / "doc/datasheet.rst"))
    args = parser.parse_args(argv)
    try:
        rewrite(args.datasheet, tables(read_values(args.values), args.run_label, args.config))
    except TableError as error:
        print(f"electrical.py: {error}", file=sys.stderr)
        return 1
    print(f"{args.datasheet}: electrical tables from {args.values} ({args.run_label})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

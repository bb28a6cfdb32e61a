"""Crossing table for the design notes, from the signoff sim tables of benches/crossings.toml."""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "crossings.toml"

BLOCKS = {
    "ota": "OTA (ota)",
    "comparator": "comparator (comparator)",
    "input_mux": "input mux (input_mux)",
    "level_up": "level shifter (level_up)",
    "clock_gen": "clock generator with two level shifters (clock_gen)",
    "model": "integrator with OTA, clock_gen, level_up and comparator (model)",
    "startup": "PTAT generator with the core (startup)",
    "dvbe": "sensing core, extracted, with the generator (dvbe)",
}

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class CrossingError(Exception):
    pass


def read_table(folder):
    """Rows of one corner's spec/table.md as {row: fields}, and the corner's name."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise CrossingError(f"missing {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CrossingError(f"{path} holds no rows")
    if split_line(lines[0]) != HEADER:
        raise CrossingError(f"{path} does not start with the signoff table header")

    rows, corners = {}, set()
    for line in lines[2:]:
        cells = split_line(line)
        if len(cells) != len(HEADER):
            raise CrossingError(f"unparsed line in {path}: {line}")
        fields = dict(zip(HEADER, cells))
        for name in ("Worst", "Least", "Greatest"):
            try:
                fields[name] = float(fields[name])
            except ValueError:
                raise CrossingError(f"{path}: {fields['Row']} has no figure ({fields[name]!r})") from None
        rows[fields["Row"]] = fields
        corners.add(fields["Where"])
    if len(corners) != 1:
        raise CrossingError(f"{path} holds {len(corners)} corners, expected one")
    return corners.pop(), rows


def split_line(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def verdict(status):
    for word in ("met", "missed", "measured"):
        if status.startswith(word + " "):
            return word
    raise CrossingError(f"unknown status {status!r}")


def number(value):
    return f"{value:.4g}"


def cell(fields):
    word = verdict(fields["Status"])
    if word == "measured":
        if fields["Least"] == fields["Greatest"]:
            return number(fields["Least"])
        return f"{number(fields['Least'])} to {number(fields['Greatest'])}"
    return f"{number(fields['Worst'])} {word}"


def groups(config=CONFIG):
    """Rows of the configuration by bench, in the order of its benches."""
    data = tomllib.loads(Path(config).read_text())
    order = [bench["name"] for bench in data["bench"]]
    found = {name: [] for name in order}
    for spec in data["spec"]:
        bench = spec["figure"].split(".")[0]
        if bench not in found:
            raise CrossingError(f"row {spec['name']} judges {spec['figure']}, which no bench prints")
        found[bench].append(spec["name"])
    return [(name, found[name]) for name in order if found[name]]


def table(folders, config=CONFIG):
    tables = [read_table(folder) for folder in folders]
    corners = [corner for corner, _ in tables]
    if len(set(corners)) != len(corners):
        raise CrossingError(f"a corner appears twice: {', '.join(corners)}")

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Block (bench)", "     - Row",
             "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    for bench, names in groups(config):
        for position, name in enumerate(names):
            first = tables[0][1].get(name)
            if first is None:
                raise CrossingError(f"row {name} is missing at {corners[0]}")
            unit = f" ({first['Unit']})" if first["Unit"] else ""
            lines.append(f"   * - {BLOCKS.get(bench, bench) if position == 0 else ''}".rstrip())
            lines.append(f"     - {name}{unit}")
            lines.append(f"     - {first['Limit']}")
            for corner, rows in tables:
                if name not in rows:
                    raise CrossingError(f"row {name} is missing at {corner}")
                lines.append(f"     - {cell(rows[name])}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff sim --out folder of each crossing, in column order")
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)
    try:
        print(table(args.folders, args.config), end="")
    except CrossingError as error:
        print(f"crossing table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

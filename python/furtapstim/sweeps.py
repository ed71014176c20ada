import csv
import sys
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class SweepError(RuntimeError):
    pass


def corner_of(where):
    """'tt sample 12' -> 'tt'; 'slow' -> 'slow'."""
    corner, _, sample = where.partition(" sample ")
    if not corner or " " in corner or (sample and not sample.isdigit()):
        raise SweepError(f"cannot read the corner of {where!r}")
    return corner


def summarise(path):
    """Least, greatest and count of each row at each corner, with its unit and netlist."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    if not lines or tuple(lines[0]) != COLUMNS:
        raise SweepError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(lines) < 2:
        raise SweepError(f"{path}: no values")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise SweepError(f"{path}:{number}: {len(line)} fields")
        row, where, value, unit, netlist = line
        try:
            value = float(value)
        except ValueError:
            raise SweepError(f"{path}:{number}: {value!r} is not a number") from None
        key = (row, corner_of(where))
        least, greatest, count, _, _ = table.get(key, (value, value, 0, unit, netlist))
        table[key] = (min(least, value), max(greatest, value), count + 1, unit, netlist)
    return table


def markdown(table):
    corners = list(dict.fromkeys(corner for _, corner in table))
    rows = list(dict.fromkeys(row for row, _ in table))
    lines = ["| Row | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row in rows:
        unit = next(table[row, corner][3] for corner in corners if (row, corner) in table)
        cells = []
        for corner in corners:
            if (row, corner) not in table:
                cells.append("")
                continue
            least, greatest, count, _, _ = table[row, corner]
            cells.append(f"{least:.4g}" if count == 1 else f"{least:.4g} to {greatest:.4g} ({count})")
        lines.append(f"| {row} | {unit} | " + " | ".join(cells) + " |")
    netlists = sorted({entry[4] for entry in table.values()})
    lines.append("")
    lines.append(f"Netlist: {', '.join(netlists)}. A cell with a count gives the least and greatest of that many samples.")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python -m furtapstim.sweeps VALUES.csv")
    try:
        print(markdown(summarise(Path(sys.argv[1]))), end="")
    except SweepError as error:
        raise SystemExit(f"error: {error}")

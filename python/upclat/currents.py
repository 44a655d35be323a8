# Bench currents of a signoff run

import csv
from pathlib import Path


def greatest_currents(path, rows, error):
    """{row: its greatest value in uA over the corners} of the named rows of a run's spec/values.csv; a missing file,
    header or row, a value that is no number or a unit other than uA raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    greatest = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise error(f"{path}: the header must name row, where, value and unit")
        for number, line in enumerate(reader, start=2):
            if line["row"] not in rows:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise error(f"{path} line {number}: {line['row']} has no number but {line['value']!r}") from None
            if line["unit"] != "uA":
                raise error(f"{path} line {number}: {line['row']} is in {line['unit']!r}, not uA")
            greatest[line["row"]] = max(value, greatest.get(line["row"], value))
    return greatest

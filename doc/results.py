#!/usr/bin/env python3
# ==============================================================================
# results.py    Results table of the datasheet from a sign-off run
# ==============================================================================
"""Usage: python3 doc/results.py VALUES_CSV RUN [CONFIG]

VALUES_CSV is the spec/values.csv that `signoff run` leaves in
build/signoff/NAME/, RUN the name under which the datasheet lists that run,
and CONFIG the configuration whose rows are tabled (default
signoff/pll.toml, with the files it includes). The RST table goes to
standard output.
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")

# Source of a bench's figures. signoff names the netlist schematic even where
# the drawn cml_div2 and cml_to_cmos are taken from their extracted layout,
# which happens in the dco, duty and loop decks. A drawn block's own
# configuration runs its layout alone.
SOURCES = {"model": "model", "logic": "RTL", "reset": "RTL", "flow": "flow",
           "dco": "mixed", "duty": "mixed", "loop": "mixed"}
NO_CORNER = ("logic", "reset", "flow")


def rows_of(config):
    """The [[spec]] rows of a configuration and of every file it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(included)
    return rows + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" not in row and "max" not in row:
        return f"stated, {row['unit']}" if row.get("unit") else "stated"
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = f"at least {row['min']:g}{unit}"
    return text


def meets(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def read_values(path):
    """Figures by row and corner, each a list (a mismatch row or a swept row
    holds several), and the netlists of each row."""
    values = {}
    netlists = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path} lacks the columns {', '.join(sorted(missing))}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: row {line['row']} at {line['where']} holds {line['value']!r}") from None
            corner = line["where"].split()[0].rstrip(",")
            if corner not in CORNERS:
                raise ValueError(f"{path}: row {line['row']} is at {line['where']!r}, no corner of {CORNERS}")
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
            netlists.setdefault(line["row"], set()).add(line["netlist"])
    if not values:
        raise ValueError(f"{path} holds no figures")
    return values, netlists


def cell(row, found):
    if not found:
        return "not run"
    low, high = min(found), max(found)
    text = f"{low:.5g}" if f"{low:.5g}" == f"{high:.5g}" else f"{low:.5g} to {high:.5g}"
    return text if meets(row, low) and meets(row, high) else f"{text} missed"


def bench_of(row):
    return str(row.get("figure", "")).split(".")[0]


def table(rows, values, netlists, run):
    lines = []
    for row in rows:
        figures = values.get(row["name"], {})
        name = row["name"] + (", stretch" if row.get("stretch") else "")
        corners = row.get("corners", ["tt"] if "samples" in row else CORNERS)
        if bench_of(row) in NO_CORNER:
            shown = [cell(row, figures.get("tt")), "none", "none"]
        else:
            shown = [cell(row, figures.get(corner)) if corner in corners else f"{corners[0]} only"
                     for corner in CORNERS]
        source = SOURCES.get(bench_of(row), "schematic") if figures else "none"
        if netlists.get(row["name"]) == {"layout"} and bench_of(row) not in SOURCES:
            source = "extracted"
        lines.append([name, limit_text(row), *shown, source, run])

    header = ["row", "limit", "tt", "slow", "fast", "source", "run"]
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return "\n".join(out)


def main():
    if len(sys.argv) not in (3, 4):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    config = sys.argv[3] if len(sys.argv) == 4 else "signoff/pll.toml"
    try:
        print(table(rows_of(config), *read_values(sys.argv[1]), sys.argv[2]))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Corners, cells and rows of a signoff configuration for the datasheet, as JSON"""
import json
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "characterise"))
import spec_rows  # noqa: E402

TEXT_KEYS = ("about", "statistic")


def bench_decks(parts):
    """Each bench's deck and the deck's title line, by bench name; a bench run
    by a command has none"""
    decks = {}
    for part in parts:
        for bench in part.get("bench", []):
            if "deck" not in bench:
                continue
            deck = bench["deck"]
            if not isinstance(deck, str) or not isinstance(bench.get("name"), str):
                raise ValueError(f"a bench's name or deck is no text: {bench!r}")
            with open(deck, encoding="utf-8") as source:
                title = source.readline().strip()
            if not title or title.startswith("*"):
                raise ValueError(f"{deck} has no title line")
            decks[bench["name"]] = {"deck": deck, "title": title}
    return decks


def datasheet_rows(path):
    checked = spec_rows.spec_rows(path)
    parts = spec_rows.merged(path, set())
    decks = bench_decks(parts)

    # The included parts hold the specification's corners and rows, the
    # configuration its own, which follow them
    ordered = [("specification", part) for part in parts[:-1]] + [("own", parts[-1])]

    corners = []
    for source, part in ordered:
        for corner in part.get("corner", []):
            corners.append({key: corner[key] for key in ("name", "process", "vdd", "temp", "cap") if key in corner})

    cells = []
    for part in parts:
        for cell in part.get("cell", []):
            if not isinstance(cell.get("name"), str) or not isinstance(cell.get("ports"), str):
                raise ValueError(f"{path}: a cell has no name or ports")
            cells.append({"name": cell["name"], "ports": cell["ports"].split()})

    rows = []
    for source, part in ordered:
        for row in part.get("spec", []):
            entry = dict(checked["rows"][row["name"]], name=row["name"], source=source)
            for key in TEXT_KEYS:
                if key in row:
                    if not isinstance(row[key], str):
                        raise ValueError(f"{path}: {key} of row {row['name']} is no text")
                    entry[key] = row[key]
            at = row.get("at", {})
            if not isinstance(at, dict):
                raise ValueError(f"{path}: at of row {row['name']} is no table")
            entry["at"] = at
            bench = entry["figure"].split(".")[0]
            if bench in decks:
                entry["deck"] = decks[bench]["deck"]
                entry["method"] = decks[bench]["title"]
            rows.append(entry)

    return {"corners": corners, "cells": cells, "rows": rows}


def main(arguments):
    if len(arguments) != 1:
        print("usage: datasheet_rows.py CONFIGURATION", file=sys.stderr)
        return 2
    try:
        found = datasheet_rows(arguments[0])
    except (OSError, ValueError, KeyError, AttributeError, tomllib.TOMLDecodeError) as problem:
        print(f"datasheet_rows: {problem}", file=sys.stderr)
        return 1
    print(json.dumps(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

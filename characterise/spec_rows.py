"""Corners and row bounds of a signoff configuration and its includes, as JSON"""
import json
import sys
import tomllib


def read(path, seen):
    """A configuration and the paths that it includes"""
    if path in seen:
        raise ValueError(f"{path} is included twice")
    seen.add(path)
    with open(path, "rb") as source:
        config = tomllib.load(source)
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(item, str) for item in included):
        raise ValueError(f"{path}: 'include' is neither a path nor a list of paths")
    return config, included


def load(path, seen):
    config, included = read(path, seen)
    parts = [config]
    for item in included:
        parts.extend(load(item, seen))
    return parts


# signoff merges each file's includes before the file's own entries
def merged(path, seen):
    config, included = read(path, seen)
    parts = []
    for item in included:
        parts.extend(merged(item, seen))
    parts.append(config)
    return parts


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def spec_rows(path):
    corners = []
    rows = {}
    for part in load(path, set()):
        for corner in part.get("corner", []):
            name = corner.get("name")
            if not isinstance(name, str) or name in corners:
                raise ValueError(f"{path}: corner {name!r} is unnamed or named twice")
            corners.append(name)
        for row in part.get("spec", []):
            name = row.get("name")
            if not isinstance(name, str) or name in rows:
                raise ValueError(f"{path}: row {name!r} is unnamed or named twice")
            bounds = {key: row[key] for key in ("min", "max") if key in row}
            if not bounds or not all(number(value) for value in bounds.values()):
                raise ValueError(f"{path}: row {name} has no numeric min or max")
            figure = row.get("figure")
            if not isinstance(figure, str) or figure == "":
                raise ValueError(f"{path}: row {name} has no figure")
            rows[name] = dict(bounds, figure=figure, unit=str(row.get("unit", "")),
                              stretch=bool(row.get("stretch", False)),
                              samples=int(row.get("samples", 0)))
            if "corners" in row:
                rows[name]["corners"] = row["corners"]
    if not corners:
        raise ValueError(f"{path} names no corner")
    return {"corners": corners, "rows": rows}


def main(arguments):
    if len(arguments) != 1:
        print("usage: spec_rows.py CONFIGURATION", file=sys.stderr)
        return 2
    try:
        found = spec_rows(arguments[0])
    except (OSError, ValueError, AttributeError, tomllib.TOMLDecodeError) as problem:
        print(f"spec_rows: {problem}", file=sys.stderr)
        return 1
    print(json.dumps(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

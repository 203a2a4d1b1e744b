"""Lower limits of specification rows, as JSON, from a signoff limits file"""
import json
import sys
import tomllib


def lower_limits(path, names):
    with open(path, "rb") as source:
        spec = tomllib.load(source)

    rows = spec.get("spec", [])
    if not isinstance(rows, list):
        raise ValueError(f"{path}: 'spec' is not a list of rows")

    limits = {}
    for name in names:
        found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
        if not found:
            raise ValueError(f"{path} has no row {name}")
        if len(found) > 1:
            raise ValueError(f"{path} has {len(found)} rows named {name}")
        row = found[0]
        # The yield counter judges lower limits only
        if "max" in row:
            raise ValueError(f"row {name} of {path} has a max, and only lower limits are judged")
        low = row.get("min")
        if isinstance(low, bool) or not isinstance(low, (int, float)):
            raise ValueError(f"row {name} of {path} has no numeric min")
        figure = row.get("figure")
        if not isinstance(figure, str) or figure == "":
            raise ValueError(f"row {name} of {path} has no figure")
        limits[name] = {"figure": figure, "unit": str(row.get("unit", "")), "min": low}
    return limits


def main(arguments):
    if len(arguments) < 2:
        print("usage: spec_limits.py LIMITS ROW [ROW ...]", file=sys.stderr)
        return 2
    try:
        limits = lower_limits(arguments[0], arguments[1:])
    except (OSError, ValueError, tomllib.TOMLDecodeError) as problem:
        print(f"spec_limits: {problem}", file=sys.stderr)
        return 1
    print(json.dumps(limits))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Corners of a signoff configuration and its includes, in signoff's order, as JSON"""
import json
import sys
import tomllib

# Parts of a corner that the deck's header takes, with their defaults
DEFAULTS = {"res": "typ", "cap": "typ", "hbt": "typ"}
KNOWN = {"name", "process", "vdd", "temp", "params", *DEFAULTS}


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# signoff merges an included file's corners before the including file's own,
# and the order settles ties between corners
def corners(path, seen):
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
    found = []
    for item in included:
        found.extend(corners(item, seen))
    for entry in config.get("corner", []):
        unknown = set(entry) - KNOWN
        if unknown:
            raise ValueError(f"{path}: corner {entry.get('name')!r} sets {', '.join(sorted(unknown))}, "
                             "which the model check does not put in its decks")
        name = entry.get("name")
        if not isinstance(name, str) or name == "":
            raise ValueError(f"{path}: a corner has no name")
        if not isinstance(entry.get("process"), str) or not number(entry.get("vdd")) \
                or not number(entry.get("temp")):
            raise ValueError(f"{path}: corner {name} needs a process, vdd and temp")
        params = entry.get("params", {})
        if not all(number(value) for value in params.values()):
            raise ValueError(f"{path}: corner {name} has a parameter that is no number")
        found.append(dict(DEFAULTS, **entry, params=params))
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: model_corners.py CONFIGURATION", file=sys.stderr)
        return 2
    try:
        found = corners(arguments[0], set())
        names = [entry["name"] for entry in found]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise ValueError(f"{arguments[0]}: corner {twice[0]} is named twice")
        if not found:
            raise ValueError(f"{arguments[0]} names no corner")
    except (OSError, ValueError, TypeError, AttributeError, tomllib.TOMLDecodeError) as problem:
        print(f"model_corners: {problem}", file=sys.stderr)
        return 1
    print(json.dumps(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
